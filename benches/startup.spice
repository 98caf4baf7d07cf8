BUTRO start-up from a long idle with EN low
.include circuit/ring.spice
.include circuit/core.spice
.include circuit/butro.spice
.include benches/mux_load.spice
.include benches/trim_codes.spice
.param sel_start=0 sel_window=1
.param supply={vdd}
.include benches/harness.spice

vdd vdd 0 {vdd}

* ENABLE
* The operating point is taken with EN low, which is the parked macro after a long idle.
ven en_s 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_s en 500

.control
option gear reltol=1e-4
set wr_singlescale
set wr_vecnames
save vdd en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 i(vdd)
tran 1p 24n 0 4p
let ivdd = -i(vdd)
wrdata startup.txt vdd en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ivdd
.endc
.end
