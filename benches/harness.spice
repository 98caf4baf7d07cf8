* TRIM PINS
* Static CMOS levels from the code parameters, each through its pad's driver resistance.
vpvt0 pvt0_s 0 {supply*(pvt_code - 2*floor(pvt_code/2))}
vpvt1 pvt1_s 0 {supply*(floor(pvt_code/2) - 2*floor(pvt_code/4))}
vpvt2 pvt2_s 0 {supply*(floor(pvt_code/4) - 2*floor(pvt_code/8))}
vpvt3 pvt3_s 0 {supply*(floor(pvt_code/8) - 2*floor(pvt_code/16))}
vpvt4 pvt4_s 0 {supply*(floor(pvt_code/16) - 2*floor(pvt_code/32))}
vacq0 acq0_s 0 {supply*(acq_code - 2*floor(acq_code/2))}
vacq1 acq1_s 0 {supply*(floor(acq_code/2) - 2*floor(acq_code/4))}
vacq2 acq2_s 0 {supply*(floor(acq_code/4) - 2*floor(acq_code/8))}
vacq3 acq3_s 0 {supply*(floor(acq_code/8) - 2*floor(acq_code/16))}
vacq4 acq4_s 0 {supply*(floor(acq_code/16) - 2*floor(acq_code/32))}
vacq5 acq5_s 0 {supply*(floor(acq_code/32) - 2*floor(acq_code/64))}
rpvt0 pvt0_s pvt0 1k
rpvt1 pvt1_s pvt1 1k
rpvt2 pvt2_s pvt2 1k
rpvt3 pvt3_s pvt3 1k
rpvt4 pvt4_s pvt4 1k
racq0 acq0_s acq0 1k
racq1 acq1_s acq1 1k
racq2 acq2_s acq2 1k
racq3 acq3_s acq3 1k
racq4 acq4_s acq4 1k
racq5 acq5_s acq5 1k

* REFERENCE CURRENT
* 100 uA drawn out of the pin by a source of 200 kOhm output resistance
iiref iref 0 dc 100u
riref iref 0 200k

* MACRO
xdut vdd 0 iref en pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3 acq4 acq5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 butro

* PHASE MUX
* Select k is high for window k, starting at sel_start. A huge sel_window keeps PH0 selected.
vsel0 sel0 0 pulse(0 {supply} {sel_start} 30p 30p {sel_window - 30p} {8*sel_window})
vsel1 sel1 0 pulse(0 {supply} {sel_start + sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vsel2 sel2 0 pulse(0 {supply} {sel_start + 2*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vsel3 sel3 0 pulse(0 {supply} {sel_start + 3*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vsel4 sel4 0 pulse(0 {supply} {sel_start + 4*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vsel5 sel5 0 pulse(0 {supply} {sel_start + 5*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vsel6 sel6 0 pulse(0 {supply} {sel_start + 6*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vsel7 sel7 0 pulse(0 {supply} {sel_start + 7*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb0 selb0 0 pulse({supply} 0 {sel_start} 30p 30p {sel_window - 30p} {8*sel_window})
vselb1 selb1 0 pulse({supply} 0 {sel_start + sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb2 selb2 0 pulse({supply} 0 {sel_start + 2*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb3 selb3 0 pulse({supply} 0 {sel_start + 3*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb4 selb4 0 pulse({supply} 0 {sel_start + 4*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb5 selb5 0 pulse({supply} 0 {sel_start + 5*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb6 selb6 0 pulse({supply} 0 {sel_start + 6*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb7 selb7 0 pulse({supply} 0 {sel_start + 7*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
xmux0 ph0 sel0 selb0 mux_out vdd 0 mux_input
xmux1 ph1 sel1 selb1 mux_out vdd 0 mux_input
xmux2 ph2 sel2 selb2 mux_out vdd 0 mux_input
xmux3 ph3 sel3 selb3 mux_out vdd 0 mux_input
xmux4 ph4 sel4 selb4 mux_out vdd 0 mux_input
xmux5 ph5 sel5 selb5 mux_out vdd 0 mux_input
xmux6 ph6 sel6 selb6 mux_out vdd 0 mux_input
xmux7 ph7 sel7 selb7 mux_out vdd 0 mux_input
xsink mux_out vdd 0 mux_sink
