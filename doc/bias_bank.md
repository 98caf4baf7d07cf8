# Bias and current bank

## Design

The bank feeds the ring supply node VR from VDD through PMOS current-source units with no series switch. Every unit is built from one slice, an 11.5u/0.18u PMOS (8 fingers) that carries 20 uA at the reference bias, a density of 1.7 uA/um (gm/ID near 15, `sizing/tables/gmid_pmos.csv`, row L=0.18, VDS=0.15, VGS=0.47).

The channel length is set by the VBP time constant rather than by matching. At a fixed gm/ID the gate load grows roughly with L squared. The first cut used L = 0.25 um, which put about 7 pF on VBP, and the frequency after an enable was still 0.5 % off at 10 ns at slow_hot. At L = 0.18 um the load is about 3.5 pF. The price is output conductance: at the mid code and 1.08 V the bank current falls by 20 % as VR rises from 0.70 V to 0.96 V.

| Group | Devices | Current at typical, VR 1.04 V |
|---|---|---|
| Base I_0 | 80 slices, one line with m=80 | 1.68 mA |
| PVT unit I_p | 57.5u/0.18u (five slices), 31 lines | 105.2 uA |
| ACQ unit I_a | 2.6u/0.18u (0.225 slice), 63 lines | 4.72 uA |

The currents are the model bench's unit steps from the bank's own terms (sign-off run of the committed tree). At this VR the bank is out of saturation, so they fall below the slice's 20 uA ratio. The ACQ span, 63 I_a, is 2.78 to 2.83 PVT steps at tt, ss and ff (row acq_span), so ACQ 32 to 63 covers more than one PVT step, which the search needs because it places PVT with ACQ at 32.

Each PVT and ACQ unit has its own instance line so that it draws its own mismatch. The base group is one line with m=80, so it carries one length and width draw of the kit, which does not shrink with m. That part is small: over 32 seeds of the bank's DC bench at typical (`sizing/mismatch_split.py`, run with the earlier 3.1 kohm clamp resistor) the base group's current spreads by 2.40 % with every draw, 0.31 % with the length and width draws alone and 1.90 % with the threshold and mobility draws alone, most of it from the bias chain's threshold mismatch. The base group alone gives about 0.12 % for one 2 nm length draw (operating point at VR 1.0 V). The trim at wafer test takes out all of it, so the group stays one line. The units of one bit share a gate node. When the bit is high, a transmission gate ties the node to VBP, and when it is low a PMOS pulls the node to VDD. The complement comes from a local inverter on VDD. The transmission gates are scaled with the group load, so that a group gate recovers from the enable edge as fast as VBP does.

The PVT unit was three slices and the ACQ unit 0.15 slice until the core was drawn. With the drawn core's node load the slow process needs more current at the top code than three-slice units give with the bank in triode, so the PVT unit is now five slices. With five slices and the old ACQ unit, ACQ 32 to 63 no longer covered one PVT step at ss, and the search stopped at PVT 18 with ACQ pinned at 63, 0.015 % below 4.00 GHz. The ACQ unit went to 0.225 slice (`doc/failures.md`, trimmed_frequency).

## Bias

IREF is pulled out of the input diode, five slices behind a PMOS cascode, so the pin sits near VDD - 0.45 V. A cascoded copy of the input feeds an NMOS mirror (L = 2 um) with a gain of four into the VBP reference, twenty slices behind two cascodes. The reference therefore runs at 400 uA, and 1/gm at VBP is about 170 ohm. Both NMOS drains are cascoded from a replica branch so that they sit at the same voltage near 0.2 V.

The reference drain (node ar) is held near the VR of the running ring rather than at a fixed drop below VDD. At the trimmed code VR is close to 1.0 V at every supply, so the bank slices run at VDS = VDD - VR, about 0.1 V at 1.08 V. A reference whose drain sits at the same level sees the same VDS, and the copy ratio holds with both close to triode. With the drain at VDD - 0.24 V, as in the first circuit, the mid code at VR = 0.96 V carried 2.50 mA at 1.08 V and 2.97 mA at 1.32 V (same testbench, typical).

Two 400 um cascodes share the reference current between ar and VBP, and ar settles one VSG above the lower of their gates:

- The level cascode has its gate at vcr, a 20 uA copy of IREF in a 28 kohm rppd. This puts ar at 1.00 V at typical, and no path from VDD reaches it.
- The clamp cascode has its gate one replica VSG below VDD - 0.02 V, so ar comes no closer to VDD than that.

The clamp is there for the ss corners at 1.08 V. The level rises by 60 to 90 mV at ss with the worst-case rppd, and without the clamp the reference runs out of VDS there. In a DC run at slow_cold with no clamp, VBP falls to 0.11 V with the NMOS sink in triode. The handover between the two cascodes is soft, a few nVt wide, so at typical and 1.08 V the clamp already pulls ar from 0.995 V to 0.977 V. The clamp offset therefore trades supply pushing against the lowest code at slow_cold:

| Clamp resistor | Supply pushing, typical | Lowest code, slow_cold |
|---|---|---|
| none | 0.94 % | 3.66 GHz |
| 3.1 kohm | 2.17 % | 3.39 GHz |
| 3.6 kohm | 2.44 % | 3.31 GHz |

These figures are from schematic runs of the supply and range testbenches, with the first ring. The supply runs used PVT = 11, ACQ = 45 at typical, which gives 4.04 to 4.05 GHz at 1.2 V. The row without the clamp had a VBP floor follower in its place.

On the drawn core with the wider input pair the resistor went to 1.3 kohm, which gave 3.55 % against 4.19 % at 3.1 kohm, with the lowest code at slow_cold at 3.31 GHz (supply_pushing in `doc/failures.md`).

Both cascodes sit in one n-well tied to ar. With the body on VDD their threshold would follow VDD - ar, and ar would move with the supply.

One resistor-biased branch makes both VDD-referred gates. About 20 uA flows from VDD through 1.3 kohm, a diode-connected replica of the reference cascodes and 9.3 kohm into 25 kohm, so the branch has no zero-current state. The clamp gate vcq is taken above the 9.3 kohm and the input cascode gate vcb below it, which holds the input slices at a VDS of about 0.24 V. The level branch is a cascoded copy of IREF, so it conducts whenever IREF does. No feedback loop is added to the bias. The bias draws about 0.69 mA whether the ring runs or not, with IREF included.

VBP is decoupled to VDD with a 0.6 pF cap_cmim. The bank gates already dominate the VBP capacitance, and a larger cap would only lengthen the recovery after enable. Every cascode gate is decoupled to the rail that it is referred to (1.4 pF each), and ngc has 0.6 pF, so the enable kick that reaches them through Cgd stays small. This matters most for vcr, which hangs on 28 kohm.

| Pin | Direction | Notes |
|---|---|---|
| vdd, vss | supply | 1.2 V core |
| iref | input | 100 uA drawn out of the pin |
| vbp | output | gate bias for the bank |

| Bank pin | Direction | Notes |
|---|---|---|
| vr | output | ring supply node |
| vbp | input | from the bias |
| pvt0..pvt4, acq0..acq5 | input | CMOS trim bits on VDD, bit high turns units on |

## Results

All figures are from schematic runs of `benches/bank_dc.spice` made by `sizing/bank_dc.py`, which writes `sizing/tables/bank_dc.csv`. The testbench draws IREF as 100 uA in parallel with 200 kohm and holds VR at 0.96 V. VDD is the corner supply unless a column says otherwise. Note that the 200 kohm adds 3 to 5 uA to the reference, so the currents at typical and at the fast corners are about 4 % above the nominal ratios.

At the slow corners the clamp holds ar at 1.02 to 1.04 V, so the reference runs at a VDS of 40 to 65 mV while the bank at VR = 0.96 V has 0.12 V. The bank then carries 1.3 to 1.7 times its nominal ratio. In the running macro VR rises until the two VDS are close, so these columns overstate the running current.

| Quantity | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Lowest code (mA) | 1.736 | 2.883 | 2.209 | 1.688 | 1.745 |
| Highest code (mA) | 3.960 | 6.577 | 5.038 | 3.850 | 3.976 |
| PVT=16, ACQ=32 (mA) | 2.883 | 4.787 | 3.667 | 2.802 | 2.895 |
| Mean PVT step (uA) | 65.1 | 108.1 | 82.8 | 63.3 | 65.4 |
| Mean ACQ step (uA) | 3.26 | 5.42 | 4.15 | 3.16 | 3.25 |
| ACQ span (I_p) | 3.15 | 3.16 | 3.16 | 3.15 | 3.13 |
| DNL, PVT 15 to 16 (LSB) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| DNL, ACQ 31 to 32 (LSB) | 0.000 | 0.000 | -0.002 | -0.003 | -0.009 |
| VBP (V) | 0.728 | 0.490 | 0.557 | 0.894 | 0.949 |
| Reference drain ar (V) | 1.001 | 1.037 | 1.015 | 0.946 | 0.976 |
| VBP recovery to 0.5 % (ns) | 1.48 | 5.32 | 4.01 | 1.84 | 2.39 |

The DNL figures contain no mismatch, because the corner models carry none. They only show that VBP does not move with the code. Mismatch DNL needs a Monte Carlo run, which has not been made.

The recovery is measured from the end of a 100 ps VR step from VDD to 0.96 V at PVT=16, ACQ=32 to the last time the bank current is outside 0.5 % of its final value. The displacement current through the unit drain capacitance is part of the early error, and the peak deviation after the edge is 30 to 96 %. The recovery is longer at the slow corners because the reference runs near triode there. The start-up testbench still settles within 0.08 % from 10 ns after EN at every corner.

Current against VDD at PVT=16, ACQ=32 and fixed VR (mA):

| VR | VDD | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| 0.96 V | 1.08 V | 2.896 | 4.787 | 3.667 | 2.560 | 2.489 |
| 0.96 V | 1.20 V | 2.883 | 3.344 | 3.107 | 2.717 | 2.739 |
| 0.96 V | 1.32 V | 2.895 | 3.126 | 3.010 | 2.802 | 2.895 |
| 0.98 V | 1.08 V | 2.736 | 4.474 | 3.423 | 2.432 | 2.347 |
| 0.98 V | 1.20 V | 2.838 | 3.289 | 3.060 | 2.675 | 2.700 |
| 0.98 V | 1.32 V | 2.864 | 3.089 | 2.980 | 2.771 | 2.867 |

At typical the current moves by 0.5 % over the supply range at VR = 0.96 V and by 4.5 % at 0.98 V, where the clamp already pulls ar down at 1.08 V. The same testbench with the first bias, which held ar at VDD - 0.24 V, gives 2.502, 2.810 and 2.968 mA at 0.96 V and 2.372, 2.767 and 2.935 mA at 0.98 V. Only the typical column matters for supply pushing. The slow columns show the clamp at work and the fast ones a reference in saturation.

Current against VR at PVT=16, ACQ=32 (mA):

| VR | VDD | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| 0.70 V | 1.08 V | 3.645 | 6.199 | 4.682 | 3.209 | 3.095 |
| 0.96 V | 1.08 V | 2.896 | 4.787 | 3.667 | 2.560 | 2.489 |
| 0.70 V | 1.20 V | 3.319 | 3.893 | 3.536 | 3.145 | 3.100 |
| 0.96 V | 1.20 V | 2.884 | 3.345 | 3.108 | 2.718 | 2.740 |
| 1.10 V | 1.20 V | 2.372 | 2.729 | 2.516 | 2.254 | 2.244 |

The full sweeps are written to `build/sizing/bank_dc_<corner>/bank_vr_vdd108` and `bank_vr_vdd120`.

## Sizing tables

`make tables` regenerates every table in `sizing/tables/`:

- `gmid_nmos.csv` and `gmid_pmos.csv` hold ID/W, gm/ID, gm/gds, 2/(gm/ID) and fT against VGS at tt, 27 C, for L = 0.13 to 2 um, at |VDS| = 0.6 V and, for PMOS, also 0.15 V. The fT column uses cgg plus both overlap capacitances.
- `inverter_delay.csv` holds rise, fall and mean delay of an inverter chain (NMOS 1u, PMOS 2u) at FO1 and FO4 for L = 0.13 to 0.25 um, at typical and slow_hot. At L = 0.13 um the FO4 mean delay is 78.7 ps at typical and 122.4 ps at slow_hot.
- `bank_dc.csv` holds the bank results above.
