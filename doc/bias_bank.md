# Bias and current bank

## Design

The bank feeds the ring supply node VR from VDD through PMOS current-source units with no series switch. Every unit is built from one slice, a 16u/0.25u PMOS (8 fingers of 2 um) that carries 20 uA at the reference bias. We picked L = 0.25 um and a density of 1.25 uA/um (gm/ID near 15, `sizing/tables/gmid_pmos.csv`, row L=0.25, VDS=0.15, VGS=0.46). At that point the slice keeps 82 % of its 0.6 V current at |VDS| = 0.15 V, so it stays in saturation down to the 0.12 V headroom of the slow corners.

Longer channels were rejected because of the VBP time constant. At a fixed gm/ID the gate load grows roughly with L squared, and the bank at L = 0.5 um would put about 20 pF on VBP against 5 to 7 pF at L = 0.25 um. The price is output conductance: at the mid code the bank current falls by about 16 % as VR rises from 0.70 V to 0.96 V.

| Group | Devices | Current at typical |
|---|---|---|
| Base I_0 | 100 slices, one line with m=100 | 2.11 mA |
| PVT unit I_p | 48u/0.25u (three slices), 31 lines | 63.4 uA |
| ACQ unit I_a | 2.4u/0.25u (0.15 slice), 63 lines | 3.15 uA |

Each PVT and ACQ unit has its own instance line so that it draws its own mismatch. The units of one bit share a gate node. When the bit is high, a transmission gate ties the node to VBP, and when it is low a PMOS pulls the node to VDD. The complement comes from a local inverter on VDD. The transmission gates are scaled with the group load.

## Bias

IREF is pulled out of the input diode, five slices behind a PMOS cascode, so the pin sits near VDD - 0.45 V. A cascoded copy of the input feeds an NMOS mirror (L = 2 um) with a gain of three into the VBP reference, fifteen slices behind its own cascode. The reference therefore runs at 300 uA, and 1/gm at VBP is about 220 ohm. Both NMOS drains are cascoded from a replica branch so that they sit at the same voltage near 0.2 V.

All PMOS cascode gates come from one replica branch. A 12 kohm rppd drops 0.24 V at 20 uA above a diode-connected replica of the cascodes at the same density, so the reference drains sit at VDD - 0.24 V, which is the bank headroom at VR = 0.96 V. The branch is self-biased through a 25 kohm resistor, so it has no zero-current state. The bias draws about 0.56 mA whether the ring runs or not.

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
| Lowest code (mA) | 2.114 | 1.947 | 1.921 | 2.202 | 2.240 |
| Highest code (mA) | 4.279 | 3.940 | 3.889 | 4.455 | 4.531 |
| PVT=16, ACQ=32 (mA) | 3.230 | 2.974 | 2.935 | 3.363 | 3.421 |
| Mean PVT step (uA) | 63.4 | 58.4 | 57.7 | 66.1 | 67.2 |
| Mean ACQ step (uA) | 3.15 | 2.90 | 2.86 | 3.26 | 3.32 |
| ACQ span (I_p) | 3.13 | 3.13 | 3.13 | 3.11 | 3.12 |
| DNL, PVT 15 to 16 (LSB) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| DNL, ACQ 31 to 32 (LSB) | 0.000 | 0.003 | 0.003 | 0.000 | -0.012 |
| VBP (V) | 0.746 | 0.561 | 0.610 | 0.903 | 0.955 |
| VBP recovery to 0.5 % (ns) | 4.35 | 4.19 | 4.71 | 4.24 | 4.86 |

The DNL figures contain no mismatch, because the corner models carry none. They only show that VBP does not move with the code. Mismatch DNL needs a Monte Carlo run, which has not been made.

The recovery is measured from the end of a 100 ps VR step from VDD to 0.96 V at PVT=16, ACQ=32 to the last time the bank current is outside 0.5 % of its final value. The displacement current through the unit drain capacitance is part of the early error, and the deviation 0.1 ns after the edge is 50 to 140 %.

Current against VR at PVT=16, ACQ=32 (mA):

| VR | VDD | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| 0.70 V | 1.08 V | 3.487 | 3.551 | 3.485 | 3.480 | 3.476 |
| 0.96 V | 1.08 V | 2.943 | 2.974 | 2.935 | 2.936 | 2.943 |
| 0.70 V | 1.20 V | 3.562 | 3.619 | 3.541 | 3.567 | 3.563 |
| 0.96 V | 1.20 V | 3.231 | 3.253 | 3.244 | 3.220 | 3.275 |
| 1.10 V | 1.20 V | 2.765 | 2.786 | 2.736 | 2.771 | 2.771 |

The full sweeps are written to `build/sizing/bank_dc_<corner>/bank_vr_vdd108` and `bank_vr_vdd120`.

## Sizing tables

`make -f sizing/Makefile tables` regenerates every table in `sizing/tables/`:

- `gmid_nmos.csv` and `gmid_pmos.csv` hold ID/W, gm/ID, gm/gds, 2/(gm/ID) and fT against VGS at tt, 27 C, for L = 0.13 to 2 um, at |VDS| = 0.6 V and, for PMOS, also 0.15 V. The fT column uses cgg plus both overlap capacitances.
- `inverter_delay.csv` holds rise, fall and mean delay of an inverter chain (NMOS 1u, PMOS 2u) at FO1 and FO4 for L = 0.13 to 0.25 um, at typical and slow_hot. At L = 0.13 um the FO4 mean delay is 78.7 ps at typical and 122.4 ps at slow_hot.
- `bank_dc.csv` holds the bank results above.
