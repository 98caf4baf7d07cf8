* PHASE MUX
* Select k is high for window k, starting at sel_start. A huge sel_window keeps PH0 selected.
* The sources have 30 ps edges.
vsel0 sel0_s 0 pulse(0 {supply} {sel_start} 30p 30p {sel_window - 30p} {8*sel_window})
vsel1 sel1_s 0 pulse(0 {supply} {sel_start + sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vsel2 sel2_s 0 pulse(0 {supply} {sel_start + 2*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vsel3 sel3_s 0 pulse(0 {supply} {sel_start + 3*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vsel4 sel4_s 0 pulse(0 {supply} {sel_start + 4*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vsel5 sel5_s 0 pulse(0 {supply} {sel_start + 5*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vsel6 sel6_s 0 pulse(0 {supply} {sel_start + 6*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vsel7 sel7_s 0 pulse(0 {supply} {sel_start + 7*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb0 selb0_s 0 pulse({supply} 0 {sel_start} 30p 30p {sel_window - 30p} {8*sel_window})
vselb1 selb1_s 0 pulse({supply} 0 {sel_start + sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb2 selb2_s 0 pulse({supply} 0 {sel_start + 2*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb3 selb3_s 0 pulse({supply} 0 {sel_start + 3*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb4 selb4_s 0 pulse({supply} 0 {sel_start + 4*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb5 selb5_s 0 pulse({supply} 0 {sel_start + 5*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb6 selb6_s 0 pulse({supply} 0 {sel_start + 6*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
vselb7 selb7_s 0 pulse({supply} 0 {sel_start + 7*sel_window} 30p 30p {sel_window - 30p} {8*sel_window})
* Each select reaches its TG gates through the 500 ohm output resistance of a driver, as EN does.
rsel0 sel0_s sel0 500
rsel1 sel1_s sel1 500
rsel2 sel2_s sel2 500
rsel3 sel3_s sel3 500
rsel4 sel4_s sel4 500
rsel5 sel5_s sel5 500
rsel6 sel6_s sel6 500
rsel7 sel7_s sel7 500
rselb0 selb0_s selb0 500
rselb1 selb1_s selb1 500
rselb2 selb2_s selb2 500
rselb3 selb3_s selb3 500
rselb4 selb4_s selb4 500
rselb5 selb5_s selb5 500
rselb6 selb6_s selb6 500
rselb7 selb7_s selb7 500
xmux0 ph0 sel0 selb0 mux_out vdd 0 mux_input
xmux1 ph1 sel1 selb1 mux_out vdd 0 mux_input
xmux2 ph2 sel2 selb2 mux_out vdd 0 mux_input
xmux3 ph3 sel3 selb3 mux_out vdd 0 mux_input
xmux4 ph4 sel4 selb4 mux_out vdd 0 mux_input
xmux5 ph5 sel5 selb5 mux_out vdd 0 mux_input
xmux6 ph6 sel6 selb6 mux_out vdd 0 mux_input
xmux7 ph7 sel7 selb7 mux_out vdd 0 mux_input
xsink mux_out vdd 0 mux_sink
