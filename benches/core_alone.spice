BUTRO core alone, VR fed by a bench current, phases taken through the rotating mux select
.include benches/mux_load.spice
.param sel_start=3n sel_window=1.7n
.param supply={vdd}
vdd vdd 0 {vdd}

* RING SUPPLY
* A PMOS mirror of ten stands in for the bank, about 3 mA at typical, so VR stays below VDD and
* the source has the bank's kind of output resistance.
iset gset 0 dc 320u
xset gset gset vdd vdd sg13_lv_pmos w=11.5u l=0.18u ng=8
xsource vr gset vdd vdd sg13_lv_pmos w=115u l=0.18u ng=80

* FOOTER
* about the on-resistance of the enable block's footer
rvrn vrn 0 10

* PARK AND BUFFER ENABLE
* The operating point is taken with the park asserted, and the release comes 0.3 ns later through
* the park drivers' output resistance.
vpark park_s 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0)
rpark park_s park 500
vparkb parkb_s 0 pwl(0 0 0.3n 0 0.33n {vdd})
rparkb parkb_s parkb 500
venb enb_s 0 0
renb enb_s enb 500

xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vr vrn park parkb enb vdd 0 core
.include benches/phase_mux.spice

* RING STARTING STATE
* The ring nodes are held at the parked pattern while the operating point is found, because a
* running ring has no stable one and at ss and 0 C Newton's method finds none for the extracted core.
.ic v(xdut.p0)=0 v(xdut.n1)=0 v(xdut.p2)=0 v(xdut.n3)=0
.ic v(xdut.n0)={vdd} v(xdut.p1)={vdd} v(xdut.n2)={vdd} v(xdut.p3)={vdd}

* BUFFER STARTING STATE
* The buffer gates are held near their trip point too, because Newton's method also fails on the
* buffers' self-biased inverters there. The names are the extracted core's, and ngspice ignores
* them with a warning on a schematic core.
.param gate_start={0.4*vdd}
.ic v(xdut.xb0_gp)={gate_start} v(xdut.xb0_gn)={gate_start}
.ic v(xdut.xb1_gp)={gate_start} v(xdut.xb1_gn)={gate_start}
.ic v(xdut.xb2_gp)={gate_start} v(xdut.xb2_gn)={gate_start}
.ic v(xdut.xb3_gp)={gate_start} v(xdut.xb3_gn)={gate_start}
.ic v(xdut.xb4_gp)={gate_start} v(xdut.xb4_gn)={gate_start}
.ic v(xdut.xb5_gp)={gate_start} v(xdut.xb5_gn)={gate_start}
.ic v(xdut.xb6_gp)={gate_start} v(xdut.xb6_gn)={gate_start}
.ic v(xdut.xb7_gp)={gate_start} v(xdut.xb7_gn)={gate_start}

.control
option reltol=1e-4 klu
set wr_singlescale
set wr_vecnames
save xdut.p0 vdd vr ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
tran 1p 16.5n 0 3.5p
let ref = v(xdut.p0)
wrdata core_alone.txt ref vdd vr ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
meas tran vr_mean avg v(vr) from=3n to=16.5n
.endc
.end
