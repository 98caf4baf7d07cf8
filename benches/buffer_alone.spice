buffer_alone: one output buffer pair into the phase mux, selected and unselected
.param vr=0.96 freq=4g
.param tper={1/freq} tedge=60p ten=0.5n

.include ../../../circuit/buffer.spice
.include ../../../benches/mux_load.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddu vddu 0 {vdd}
venb enb 0 pwl(0 {vdd} {ten} {vdd} {ten+40p} 0)

* RING NODES
* Trapezoids of 0 to VR with 48 ps 10-90 % edges through 1 kohm stand in for the ring outputs.
vringp srcp 0 pulse(0 {vr} 0 {tedge} {tedge} {tper/2-tedge} {tper})
vringn srcn 0 pulse(0 {vr} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
rsrcp srcp ringp 1k
rsrcn srcn ringn 1k
vip ringp inps 0

* BUFFERS
* Each ring node carries two buffer inputs, as in the macro.
xsel inps ringn phs enb vdds 0 buffer
xuns ringp ringn phu enb vddu 0 buffer

* SELECTED MUX INPUT
xlds phs vdd 0 muxs vdd 0 mux_input
xsks muxs vdd 0 mux_sink
xos1 0 0 vdd muxs vdd 0 mux_input
xos2 0 0 vdd muxs vdd 0 mux_input
xos3 0 0 vdd muxs vdd 0 mux_input
xos4 0 0 vdd muxs vdd 0 mux_input
xos5 0 0 vdd muxs vdd 0 mux_input
xos6 0 0 vdd muxs vdd 0 mux_input
xos7 0 0 vdd muxs vdd 0 mux_input

* UNSELECTED MUX INPUT
* Another input holds the mux output at a quiet low.
xldu phu 0 vdd muxu vdd 0 mux_input
xsku muxu vdd 0 mux_sink
xou1 0 vdd 0 muxu vdd 0 mux_input
xou2 0 0 vdd muxu vdd 0 mux_input
xou3 0 0 vdd muxu vdd 0 mux_input
xou4 0 0 vdd muxu vdd 0 mux_input
xou5 0 0 vdd muxu vdd 0 mux_input
xou6 0 0 vdd muxu vdd 0 mux_input
xou7 0 0 vdd muxu vdd 0 mux_input

.control
tran 0.5p 5n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ringp) v(ringn) v(phs) v(phu) v(muxs) v(enb) v(xsel.gp) v(xsel.bp) v(xsel.bn) i(vdds) i(vddu) i(vip) v(xsel.vddi) v(xsel.cp) v(xsel.cn)
.endc
.end
