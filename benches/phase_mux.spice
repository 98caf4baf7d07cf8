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
