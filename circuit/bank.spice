.subckt bank vdd vr vbp pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3 acq4 acq5 vss

* BASE GROUP
xbase vr vbp vdd vdd sg13_lv_pmos w=11.5u l=0.18u ng=8 m=80  ; 80 slices of 20 uA
* The slice is 11.5u/0.18u at 1.7 uA/um, gm/ID near 15 (gmid_pmos.csv, L=0.18, VDS=0.15, VGS=0.47),
* so Vdsat is about 0.13 V. L=0.18 halves the bank gate load on VBP against L=0.25, so the enable
* kick settles fast enough for the 0.5 % settling row (start-up bench, 0.15 % at slow_hot).

* PVT BANK
* Each unit is five slices drawn as one device. The gate switch scales with the group load, or the
* group gate recovers too slowly from the kick of the enable edge.
xinvpvt0_p pvt0b pvt0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvpvt0_n pvt0b pvt0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgpvt0_p gp0 pvt0b vbp vdd sg13_lv_pmos w=1.67u l=0.13u  ; PMOS side carries the pass, VBP is near 0.75 V
xtgpvt0_n gp0 pvt0 vbp vss sg13_lv_nmos w=0.833u l=0.13u
xoffpvt0 gp0 pvt0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; parks the group gate at VDD
xp0_0 vr gp0 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40  ; 100 uA, five slices: the top code must lift VR to the ring's 4.1 GHz at ss

xinvpvt1_p pvt1b pvt1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvpvt1_n pvt1b pvt1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgpvt1_p gp1 pvt1b vbp vdd sg13_lv_pmos w=1.67u l=0.13u
xtgpvt1_n gp1 pvt1 vbp vss sg13_lv_nmos w=0.833u l=0.13u
xoffpvt1 gp1 pvt1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp1_0 vr gp1 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp1_1 vr gp1 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40

xinvpvt2_p pvt2b pvt2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvpvt2_n pvt2b pvt2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgpvt2_p gp2 pvt2b vbp vdd sg13_lv_pmos w=3.33u l=0.13u
xtgpvt2_n gp2 pvt2 vbp vss sg13_lv_nmos w=1.67u l=0.13u
xoffpvt2 gp2 pvt2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp2_0 vr gp2 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp2_1 vr gp2 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp2_2 vr gp2 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp2_3 vr gp2 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40

xinvpvt3_p pvt3b pvt3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvpvt3_n pvt3b pvt3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgpvt3_p gp3 pvt3b vbp vdd sg13_lv_pmos w=6.67u l=0.13u
xtgpvt3_n gp3 pvt3 vbp vss sg13_lv_nmos w=3.33u l=0.13u
xoffpvt3 gp3 pvt3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xp3_0 vr gp3 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp3_1 vr gp3 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp3_2 vr gp3 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp3_3 vr gp3 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp3_4 vr gp3 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp3_5 vr gp3 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp3_6 vr gp3 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp3_7 vr gp3 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40

xinvpvt4_p pvt4b pvt4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvpvt4_n pvt4b pvt4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgpvt4_p gp4 pvt4b vbp vdd sg13_lv_pmos w=13.3u l=0.13u
xtgpvt4_n gp4 pvt4 vbp vss sg13_lv_nmos w=6.67u l=0.13u
xoffpvt4 gp4 pvt4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp4_0 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_1 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_2 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_3 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_4 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_5 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_6 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_7 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_8 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_9 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_10 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_11 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_12 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_13 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_14 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40
xp4_15 vr gp4 vdd vdd sg13_lv_pmos w=57.5u l=0.18u ng=40

* ACQ BANK
xinvacq0_p acq0b acq0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvacq0_n acq0b acq0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgacq0_p ga0 acq0b vbp vdd sg13_lv_pmos w=1u l=0.13u
xtgacq0_n ga0 acq0 vbp vss sg13_lv_nmos w=0.5u l=0.13u
xoffacq0 ga0 acq0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xa0_0 vr ga0 vdd vdd sg13_lv_pmos w=2.6u l=0.18u  ; 4.5 uA, 0.225 slice, so that ACQ 32 to 63 spans more than one PVT step at ss

xinvacq1_p acq1b acq1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvacq1_n acq1b acq1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgacq1_p ga1 acq1b vbp vdd sg13_lv_pmos w=1u l=0.13u
xtgacq1_n ga1 acq1 vbp vss sg13_lv_nmos w=0.5u l=0.13u
xoffacq1 ga1 acq1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xa1_0 vr ga1 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa1_1 vr ga1 vdd vdd sg13_lv_pmos w=2.6u l=0.18u

xinvacq2_p acq2b acq2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvacq2_n acq2b acq2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgacq2_p ga2 acq2b vbp vdd sg13_lv_pmos w=1u l=0.13u
xtgacq2_n ga2 acq2 vbp vss sg13_lv_nmos w=0.5u l=0.13u
xoffacq2 ga2 acq2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xa2_0 vr ga2 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa2_1 vr ga2 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa2_2 vr ga2 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa2_3 vr ga2 vdd vdd sg13_lv_pmos w=2.6u l=0.18u

xinvacq3_p acq3b acq3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvacq3_n acq3b acq3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgacq3_p ga3 acq3b vbp vdd sg13_lv_pmos w=1u l=0.13u
xtgacq3_n ga3 acq3 vbp vss sg13_lv_nmos w=0.5u l=0.13u
xoffacq3 ga3 acq3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xa3_0 vr ga3 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa3_1 vr ga3 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa3_2 vr ga3 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa3_3 vr ga3 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa3_4 vr ga3 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa3_5 vr ga3 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa3_6 vr ga3 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa3_7 vr ga3 vdd vdd sg13_lv_pmos w=2.6u l=0.18u

xinvacq4_p acq4b acq4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvacq4_n acq4b acq4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgacq4_p ga4 acq4b vbp vdd sg13_lv_pmos w=1.2u l=0.13u
xtgacq4_n ga4 acq4 vbp vss sg13_lv_nmos w=0.6u l=0.13u
xoffacq4 ga4 acq4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xa4_0 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_1 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_2 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_3 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_4 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_5 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_6 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_7 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_8 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_9 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_10 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_11 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_12 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_13 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_14 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa4_15 vr ga4 vdd vdd sg13_lv_pmos w=2.6u l=0.18u

xinvacq5_p acq5b acq5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvacq5_n acq5b acq5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgacq5_p ga5 acq5b vbp vdd sg13_lv_pmos w=2.4u l=0.13u
xtgacq5_n ga5 acq5 vbp vss sg13_lv_nmos w=1.2u l=0.13u
xoffacq5 ga5 acq5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xa5_0 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_1 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_2 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_3 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_4 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_5 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_6 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_7 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_8 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_9 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_10 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_11 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_12 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_13 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_14 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_15 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_16 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_17 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_18 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_19 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_20 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_21 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_22 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_23 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_24 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_25 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_26 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_27 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_28 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_29 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_30 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u
xa5_31 vr ga5 vdd vdd sg13_lv_pmos w=2.6u l=0.18u

.ends
