.subckt enable en vr vrn park parkb enb vdd vss

* EN BUFFER
xi1n en_n en vss vss sg13_lv_nmos w=1u l=0.13u
xi1p en_n en vdd vdd sg13_lv_pmos w=2u l=0.13u
xi2n en_on en_n vss vss sg13_lv_nmos w=6u l=0.13u ng=3   ; drives the footer gate, about 240 fF
xi2p en_on en_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xi3n enb en_on vss vss sg13_lv_nmos w=3u l=0.13u ng=2   ; eight buffer headers
xi3p enb en_on vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3

* FOOTER
* Wide to keep VRN within 20 mV of ground at the highest code, where every millivolt is ring speed.
xfoot vrn en_on vss vss sg13_lv_nmos w=120u l=0.13u ng=60
* While parked VRN is pulled up to VR, so the ring has no path to ground and every node rests at VR.
xvrnup vrn en_on vr vr sg13_lv_pmos w=1u l=0.13u

* RELEASE DELAY
* Long-channel inverters with MIM loads on VDD give about 0.3 ns from EN to release.
xd1n d1 en_on vss vss sg13_lv_nmos w=0.5u l=0.3u
xd1p d1 en_on vdd vdd sg13_lv_pmos w=1u l=0.3u
xc1 d1 vss cap_cmim w=2.5u l=2.5u
xd2n d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.3u
xd2p d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.3u
xc2 d2 vss cap_cmim w=2.5u l=2.5u
xd3n d3 d2 vss vss sg13_lv_nmos w=0.5u l=0.3u
xd3p d3 d2 vdd vdd sg13_lv_pmos w=1u l=0.3u
xc3 d3 vss cap_cmim w=2.5u l=2.5u
xd4n en_late d3 vss vss sg13_lv_nmos w=0.5u l=0.3u
xd4p en_late d3 vdd vdd sg13_lv_pmos w=1u l=0.3u

* PARK DRIVERS
xp1n park en_late vss vss sg13_lv_nmos w=1u l=0.13u
xp1p park en_late vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2n parkb park vss vss sg13_lv_nmos w=1u l=0.13u
xp2p parkb park vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
