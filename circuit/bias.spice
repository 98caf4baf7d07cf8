.subckt bias vdd iref vbp vss

* INPUT DIODE
xmin ain iref vdd vdd sg13_lv_pmos w=11.5u l=0.18u ng=8 m=5   ; five 20 uA slices, same device as the bank slice
xmcin iref vcb ain vdd sg13_lv_pmos w=100u l=0.25u ng=20   ; cascode at 1 uA/um, holds ain at vdd-0.24
* The pin is the diode node, so IREF sees about vdd-0.45 V and never the fast VBP node.

* INPUT COPY
xmk ak iref vdd vdd sg13_lv_pmos w=11.5u l=0.18u ng=8 m=5
xmck nd vcb ak vdd sg13_lv_pmos w=100u l=0.25u ng=20

* NMOS MIRROR
* Both sides are cascoded so the two drains sit at the same voltage near 0.2 V.
xmnd dd nd vss vss sg13_lv_nmos w=6u l=2u m=5        ; 20 uA unit, L=2u for matching
xmncd nd ngc dd vss sg13_lv_nmos w=20u l=0.25u ng=4  ; cascode at 5 uA/um
xmnr sr nd vss vss sg13_lv_nmos w=6u l=2u m=20       ; 4x gain into the VBP diode
xmncr vbp ngc sr vss sg13_lv_nmos w=80u l=0.25u ng=16

* NMOS CASCODE GATE
xmkg ngc iref vdd vdd sg13_lv_pmos w=11.5u l=0.18u ng=8  ; one slice, 20 uA
xmng ngc ngc rg vss sg13_lv_nmos w=4u l=0.25u          ; cascode replica at 5 uA/um
xrg rg vss vss rppd w=1u l=37u                         ; 10 kohm, puts the mirror drains at 0.2 V

* VBP REFERENCE
* Runs 400 uA so that 1/gm at VBP is about 170 ohm against the 3.5 pF of bank gates. The enable
* kick must settle to 0.5 % of the bank current within 10 ns of EN.
xmr ar vbp vdd vdd sg13_lv_pmos w=11.5u l=0.18u ng=8 m=20  ; twenty slices
xmcr vbp vcb ar vdd sg13_lv_pmos w=400u l=0.25u ng=80    ; cascode, same density as the replica

* CASCODE GATE
* The resistor drop sets the reference drain-source voltage to the bank headroom at VR = 0.96 V.
* The branch is self-biased by resistors, so it has no zero-current state.
xrb vdd rb vss rppd w=1u l=44u                          ; 12 kohm, 0.24 V at 20 uA
xmb vcb vcb rb vdd sg13_lv_pmos w=20u l=0.25u ng=4      ; cascode replica at 1 uA/um
xrc vcb vss vss rppd w=1u l=92u                         ; 25 kohm, sets 20 uA from vcb near 0.5 V

* DECOUPLING
* Kept small because the bank gates already dominate the VBP capacitance and a larger cap
* only stretches the recovery after enable. It filters trim-switching charge.
xcd vbp vdd cap_cmim w=20u l=20u                       ; 0.6 pF
* The cascode gates hang on resistors of 10 to 25 kohm, so the enable kick coupled through the
* cascodes' Cgd would take tens of ns to leave them. These caps keep it out.
xccb vcb vdd cap_cmim w=30u l=30u                      ; 1.4 pF, against 0.1 pF of cascode Cgd
xcng ngc vss cap_cmim w=20u l=20u                      ; 0.6 pF
.ends
