* Estimated transmitter load on one PHk output
* 100 um of Metal3, 0.4 um wide: 250 squares at 88 mohm and about 8 fF with fringe,
* split into three RC sections. The TG sizes are the transmitter's.
.subckt mux_input ph sel selb mux_out vdd vss
rw1 ph w1 7.3
cw0 ph vss 1.3f
cw1 w1 vss 2.7f
rw2 w1 w2 7.3
cw2 w2 vss 2.7f
rw3 w2 tg 7.3
cw3 tg vss 1.3f
xtgn tg sel mux_out vss sg13_lv_nmos w=1u l=0.13u
xtgp tg selb mux_out vdd sg13_lv_pmos w=2u l=0.13u
.ends

* MUX OUTPUT
* the mux drives a 10 fF inverter input and its own output wire
.subckt mux_sink mux_out vdd vss
xmn out mux_out vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp out mux_out vdd vdd sg13_lv_pmos w=3u l=0.13u
cout out vss 5f
.ends
