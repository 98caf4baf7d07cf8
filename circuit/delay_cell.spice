.subckt delay_cell inp inn skp skn outp outn vr vrn vss

* INPUT PAIR
xmnp outp inp vrn vss sg13_lv_nmos w=7.5u l=0.13u ng=3   ; minimum L; 1.5x the slow_hot sweep's 5u against the drawn wiring load
xmnn outn inn vrn vss sg13_lv_nmos w=7.5u l=0.13u ng=3

* SKEWED PULL-UP
* Gates come from the stage two places earlier, so each PMOS turns on 45 degrees ahead of its NMOS turning off.
xmpp outp skp vr vr sg13_lv_pmos w=20u l=0.13u ng=10   ; 4x the NMOS, best P/N ratio at slow_hot
xmpn outn skn vr vr sg13_lv_pmos w=20u l=0.13u ng=10

* CROSS-COUPLED PAIRS
xmxnp outp outn vrn vss sg13_lv_nmos w=2.4u l=0.13u   ; a third of the input pair, sets the differential mode
xmxnn outn outp vrn vss sg13_lv_nmos w=2.4u l=0.13u
* The PMOS latch is kept at a twentieth of the pull-up. At a third it fought the skewed PMOS and cost 15 % of the top frequency at slow_hot.
xmxpp outp outn vr vr sg13_lv_pmos w=1u l=0.13u
xmxpn outn outp vr vr sg13_lv_pmos w=1u l=0.13u
.ends
