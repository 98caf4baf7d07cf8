.subckt ring p0 n0 p1 n1 p2 n2 p3 n3 vr vrn park parkb vdd vss

* STAGES
* Phase order is P0 N1 P2 N3 N0 P1 N2 P3. The wrap-around from stage 3 and the skew pairs into
* stages 0 and 1 are crossed, and every crossed wire is routed as long as the straight ones.
x0 n3 p3 p2 n2 p0 n0 vr vrn vss delay_cell
x1 p0 n0 p3 n3 p1 n1 vr vrn vss delay_cell
x2 p1 n1 n0 p0 p2 n2 vr vrn vss delay_cell
x3 p2 n2 n1 p1 p3 n3 vr vrn vss delay_cell

* PARK DEVICES
* Every node carries the same NMOS and PMOS so that all eight see one load. Only P0's NMOS and
* N0's PMOS are driven; the rest are held off.
xpn0 p0 park vrn vss sg13_lv_nmos w=0.5u l=0.13u   ; only seeds the start, so kept small for the node load
xpp0 n0 parkb vr vr sg13_lv_pmos w=1u l=0.13u
xpn1 n0 vss vrn vss sg13_lv_nmos w=0.5u l=0.13u
xpp1 p0 vdd vr vr sg13_lv_pmos w=1u l=0.13u
xpn2 p1 vss vrn vss sg13_lv_nmos w=0.5u l=0.13u
xpp2 p1 vdd vr vr sg13_lv_pmos w=1u l=0.13u
xpn3 n1 vss vrn vss sg13_lv_nmos w=0.5u l=0.13u
xpp3 n1 vdd vr vr sg13_lv_pmos w=1u l=0.13u
xpn4 p2 vss vrn vss sg13_lv_nmos w=0.5u l=0.13u
xpp4 p2 vdd vr vr sg13_lv_pmos w=1u l=0.13u
xpn5 n2 vss vrn vss sg13_lv_nmos w=0.5u l=0.13u
xpp5 n2 vdd vr vr sg13_lv_pmos w=1u l=0.13u
xpn6 p3 vss vrn vss sg13_lv_nmos w=0.5u l=0.13u
xpp6 p3 vdd vr vr sg13_lv_pmos w=1u l=0.13u
xpn7 n3 vss vrn vss sg13_lv_nmos w=0.5u l=0.13u
xpp7 n3 vdd vr vr sg13_lv_pmos w=1u l=0.13u

* SUPPLY DECOUPLING
* VR is fed by current sources, so its ripple at eight times the carrier is set by this capacitor.
xcvr vr vss cap_cmim w=25u l=25u   ; about 1 pF
.ends
