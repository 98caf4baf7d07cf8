# Bias and current bank

## Design

The bank feeds the ring supply node VR from VDD through PMOS current-source units with no series switch. Every unit is built from one slice, an 11.5u/0.18u PMOS (8 fingers) that carries 20 uA at the reference bias, a density of 1.7 uA/um (gm/ID near 15, `sizing/tables/gmid_pmos.csv`, row L=0.18, VDS=0.15, VGS=0.47).

The channel length is set by the VBP time constant rather than by matching. At a fixed gm/ID the gate load grows roughly with L squared. The first cut used L = 0.25 um, which put about 7 pF on VBP, and the frequency after an enable was still 0.5 % off at 10 ns at slow_hot. At L = 0.18 um the load is about 3.5 pF. The price is output conductance: at the mid code and 1.08 V the bank current falls by 20 % as VR rises from 0.70 V to 0.96 V.

| Group | Devices | Current at typical |
|---|---|---|
| Base I_0 | 80 slices, one line with m=80 | 1.69 mA |
| PVT unit I_p | 34.5u/0.18u (three slices), 31 lines | 63.5 uA |
| ACQ unit I_a | 1.73u/0.18u (0.15 slice), 63 lines | 3.18 uA |

Each PVT and ACQ unit has its own instance line so that it draws its own mismatch. The units of one bit share a gate node. When the bit is high, a transmission gate ties the node to VBP, and when it is low a PMOS pulls the node to VDD. The complement comes from a local inverter on VDD. The transmission gates are scaled with the group load.

## Bias

IREF is pulled out of the input diode, five slices behind a PMOS cascode, so the pin sits near VDD - 0.45 V. A cascoded copy of the input feeds an NMOS mirror (L = 2 um) with a gain of four into the VBP reference, twenty slices behind its own cascode. The reference therefore runs at 400 uA, and 1/gm at VBP is about 170 ohm. Both NMOS drains are cascoded from a replica branch so that they sit at the same voltage near 0.2 V.

All PMOS cascode gates come from one replica branch. A 12 kohm rppd drops 0.24 V at 20 uA above a diode-connected replica of the cascodes at the same density, so the reference drains sit at VDD - 0.24 V, which is the bank headroom at VR = 0.96 V. The branch is self-biased through a 25 kohm resistor, so it has no zero-current state. The bias draws about 0.66 mA whether the ring runs or not, with IREF included. Both cascode gate nodes are decoupled (1.4 pF and 0.6 pF), so the enable kick that reaches them through the cascodes' Cgd stays small.

VBP is decoupled to VDD with a 0.6 pF cap_cmim. The bank gates already dominate the VBP capacitance, and a larger cap would only lengthen the recovery after enable.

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

All figures are from schematic runs of `benches/bank_dc.spice` made by `sizing/bank_dc.py`, which writes `sizing/tables/bank_dc.csv`. The testbench draws IREF as 100 uA in parallel with 200 kohm and holds VR at 0.96 V. VDD is the corner supply unless a column says otherwise. Note that the 200 kohm adds 3 to 5 uA to the reference, so the currents are about 4 % above the nominal ratios.

| Quantity | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Lowest code (mA) | 1.693 | 1.530 | 1.507 | 1.784 | 1.802 |
| Highest code (mA) | 3.861 | 3.489 | 3.437 | 4.068 | 4.106 |
| PVT=16, ACQ=32 (mA) | 2.810 | 2.540 | 2.501 | 2.961 | 2.989 |
| Mean PVT step (uA) | 63.5 | 57.4 | 56.5 | 66.9 | 67.5 |
| Mean ACQ step (uA) | 3.18 | 2.88 | 2.83 | 3.33 | 3.36 |
| ACQ span (I_p) | 3.16 | 3.16 | 3.16 | 3.14 | 3.14 |
| DNL, PVT 15 to 16 (LSB) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| DNL, ACQ 31 to 32 (LSB) | 0.000 | 0.000 | 0.000 | 0.000 | -0.009 |
| VBP (V) | 0.729 | 0.536 | 0.588 | 0.891 | 0.947 |
| VBP recovery to 0.5 % (ns) | 1.78 | 1.75 | 1.91 | 1.68 | 2.01 |

The DNL figures contain no mismatch, because the corner models carry none. They only show that VBP does not move with the code. Mismatch DNL needs a Monte Carlo run, which has not been made.

The recovery is measured from the end of a 100 ps VR step from VDD to 0.96 V at PVT=16, ACQ=32 to the last time the bank current is outside 0.5 % of its final value. The displacement current through the unit drain capacitance is part of the early error, and the deviation 0.1 ns after the edge is 50 to 140 %.

Current against VR at PVT=16, ACQ=32 (mA):

| VR | VDD | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| 0.70 V | 1.08 V | 3.135 | 3.217 | 3.133 | 3.119 | 3.091 |
| 0.96 V | 1.08 V | 2.502 | 2.540 | 2.501 | 2.490 | 2.486 |
| 0.70 V | 1.20 V | 3.236 | 3.316 | 3.213 | 3.234 | 3.197 |
| 0.96 V | 1.20 V | 2.811 | 2.843 | 2.823 | 2.795 | 2.825 |
| 1.10 V | 1.20 V | 2.315 | 2.338 | 2.299 | 2.315 | 2.310 |

The full sweeps are written to `build/sizing/bank_dc_<corner>/bank_vr_vdd108` and `bank_vr_vdd120`.

## Sizing tables

`make tables` regenerates every table in `sizing/tables/`:

- `gmid_nmos.csv` and `gmid_pmos.csv` hold ID/W, gm/ID, gm/gds, 2/(gm/ID) and fT against VGS at tt, 27 C, for L = 0.13 to 2 um, at |VDS| = 0.6 V and, for PMOS, also 0.15 V. The fT column uses cgg plus both overlap capacitances.
- `inverter_delay.csv` holds rise, fall and mean delay of an inverter chain (NMOS 1u, PMOS 2u) at FO1 and FO4 for L = 0.13 to 0.25 um, at typical and slow_hot. At L = 0.13 um the FO4 mean delay is 78.7 ps at typical and 122.4 ps at slow_hot.
- `bank_dc.csv` holds the bank results above.
