.subckt buffer inp inn out enb vdd vss

* INPUT COUPLING
* The top plate (PLUS) faces the ring because the bottom plate carries the larger substrate parasitic.
xccp inp gp cap_cmim w=4.4u l=4.4u  ; about 30 fF, six times the gate so the ring swing reaches it
xccn inn gn cap_cmim w=4.4u l=4.4u  ; matches xccp

* SELF-BIASED INVERTERS
* The inp side only steers the latch, so it is drawn at a quarter of the inn side. Every ring node
* carries one input of each kind, so all eight still see the same load.
xm1pp bp gp vddi vdd sg13_lv_pmos w=0.75u l=0.13u  ; a quarter of the inn side, which alone drives out
xm1pn bp gp vss vss sg13_lv_nmos w=0.375u l=0.13u  ; 2:1 ratio puts the trip point near mid supply
xm1np bn gn vddi vdd sg13_lv_pmos w=3u l=0.13u  ; gate sized for a ring load under 5 fF
xm1nn bn gn vss vss sg13_lv_nmos w=1.5u l=0.13u  ; same ratio as xm1pp and xm1pn
xrbp bp gp vss rhigh w=0.5u l=3.5u  ; about 10 kohm, tau near 0.35 ns with the coupling cap
xrbn bn gn vss rhigh w=0.5u l=3.5u  ; matches xrbp

* LATCH
xmlpp bp bn vddi vdd sg13_lv_pmos w=0.3u l=0.13u  ; weak, restores the rail without fighting the edge
xmlpn bp bn vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum width
xmlnp bn bp vddi vdd sg13_lv_pmos w=0.3u l=0.13u  ; matches xmlpp
xmlnn bn bp vss vss sg13_lv_nmos w=0.15u l=0.13u  ; matches xmlpn

* ENABLE
xmhead vddi enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; keeps the droop on vddi near 50 mV
xmparkp bp enb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; holds bp low while parked, so out sits low
xmparkn bn enb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; matches xmparkp

* PREDRIVERS
xm2pp cp bp vdd vdd sg13_lv_pmos w=1u l=0.13u  ; half of xm2np, the narrowest that the drawn row holds
xm2pn cp bp vss vss sg13_lv_nmos w=0.75u l=0.13u  ; half of xm2nn
xm2np cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u  ; fanout under one on the input stage
xm2nn cn bn vss vss sg13_lv_nmos w=1.5u l=0.13u  ; 1.33:1 centres the duty at typical

* DRIVER AND DUMMY
* out is taken from the inn side because three inversions follow each input.
xm3p out cn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; fanout near two from the predriver
xm3n out cn vss vss sg13_lv_nmos w=3u l=0.13u ng=2  ; same ratio as the predriver
xm3dp dum cp vdd vdd sg13_lv_pmos w=1u l=0.13u  ; a quarter of xm3p, the narrowest that the drawn row holds
xm3dn dum cp vss vss sg13_lv_nmos w=0.75u l=0.13u  ; a quarter of xm3n
xcdum dum vss cap_cmim w=1.3u l=1.3u  ; about 2.5 fF, a quarter of the wire and TG seen by out
.ends
