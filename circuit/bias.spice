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
* Two cascodes share the reference current, so ar sits one VSG above the lower of their gates.
* Both are in one n-well tied to ar. With the body on VDD the threshold would follow VDD - ar.
xmcr vbp vcr ar ar sg13_lv_pmos w=400u l=0.25u ng=80     ; level, 1 uA/um
xmcq vbp vcq ar ar sg13_lv_pmos w=400u l=0.25u ng=80     ; clamp, 1 uA/um

* REFERENCE DRAIN LEVEL
* From 1.2 V up the level holds ar near 1.0 V, the VR of the ring at 4 GHz, so the reference and
* the bank slices see the same VDS and the copy ratio holds with both near triode. The level is
* referred to VSS and fed from IREF, so VDD does not reach it.
xml al iref vdd vdd sg13_lv_pmos w=11.5u l=0.18u ng=8    ; one slice, 20 uA
xmcl vcr vcb al vdd sg13_lv_pmos w=20u l=0.25u ng=4
xrl vcr vss vss rppd w=1u l=105u                         ; 28 kohm, 0.56 V

* CASCODE GATES
* The clamp gate vcq keeps ar about 0.02 V below VDD. At 1.08 V and the ss corners it takes over
* from the level, which rises there by 60 to 90 mV and would leave the reference with no VDS.
* The branch is self-biased by resistors, so it has no zero-current state.
xrq vdd rq vss rppd w=1u l=4u                           ; 1.3 kohm, 0.02 V at 17 uA
xmb vcq vcq rq rq sg13_lv_pmos w=20u l=0.25u ng=4       ; replica of the reference cascodes at 1 uA/um
xrb vcq vcb vss rppd w=1u l=34u                         ; 9.3 kohm, 0.24 V together with xrq at 20 uA
xrc vcb vss vss rppd w=1u l=92u                         ; 25 kohm, sets 20 uA from vcb near 0.5 V

* DECOUPLING
* Kept small because the bank gates already dominate the VBP capacitance and a larger cap
* only stretches the recovery after enable. It filters trim-switching charge.
xcd vbp vdd cap_cmim w=20u l=20u                       ; 0.6 pF
* The cascode gates see the enable kick through Cgd. vcr hangs on 28 kohm and would hold it for
* tens of ns, so every cascode gate is decoupled to the rail that it is referred to.
xccb vcb vdd cap_cmim w=30u l=30u                      ; 1.4 pF, against 0.1 pF of cascode Cgd
xccq vcq vdd cap_cmim w=30u l=30u                      ; 1.4 pF
xccr vcr vss cap_cmim w=30u l=30u                      ; 1.4 pF
xcng ngc vss cap_cmim w=20u l=20u                      ; 0.6 pF
.ends
