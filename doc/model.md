# Frequency and phase model

The model (`butro/model.py`) predicts the carrier, the adjacent-phase error and the period jitter at any trim code from three block benches that run at the same corner. `butro/characterise.py` runs those benches through the sign-off header and netlist, so each corner's model uses that corner's process, supply, temperature and the extracted core. The model bench (`butro/model_bench.py`, bench `model`) builds it and prints its figures. In the sign-off run it runs at each process at 1.2 V and 27 C, where wafer test trims and where the rows acq_span and acq_lsb are judged, and `make records` runs the same command at each of the five corners, at its own supply and temperature, as the bench corner_model of `signoff/records/records.toml`. The trim bench builds the model again at the same conditions beside its transistor search.

## Bank

The bias and the bank run alone with VR forced by a source and swept from 0.3 V to VDD in 5 mV steps, once with every trim bit low and once with each of the eleven bits high alone. Each bit's current is its sweep less the base sweep, so the bank reads

I(code, VR) = I_0(VR) + sum_k PVT_k I_pk(VR) + sum_j ACQ_j I_aj(VR)

with I_pk near 2^k I_p and I_aj near 2^j I_a. The terms add because every unit's gate hangs on VBP, which the bias holds whatever the code. Each term keeps its own dependence on VR, so a code that drives the bank into triode near VDD loses current in the model as it does on transistors. The unit steps I_p and I_a are the whole bank's current over 31 and 63. Mismatch enters the same way, because the twelve sweeps of one sample share its seed.

## Ring

The core and its enable block run from a bench current into VR, a Norton source of 10 kohm, one run for each current. Two first runs, at 0.8 times the base group's saturated current and 0.6 times the whole bank's, give a rough VR against current, and the bank's sweeps against it give the currents of the lowest and the highest code. Five runs then span 0.92 times the one to 1.06 times the other. The first two runs are needed because the bank sits deep in triode at the slow corners and in saturation at the fast ones, so the bank alone cannot tell where the codes' currents lie (`doc/failures.md`, Model staircase placed from the bank alone). The runs are independent, and the model bench runs them side by side.

Each run settles for 3 ns after the enable and is measured over 1.6 ns of whole P0 cycles. Every PHk loads its own mux input with the select low, so the eight buffers see the same load. A run gives the carrier f, the mean current I and the mean VR, the P0 slew at mid-swing, the rising crossing of each ring node as a fraction of the period, and each buffer's delay from its node to PHk at VDD/2. A run whose outputs do not swing full keeps its carrier and gives no phases.

VR(I) and ln f(I) are fitted by cubics in ln I through the runs. On the typical corner such a fit left under 0.05 % in frequency and 0.4 mV in VR at the points of a six-current run. The node crossings and buffer delays are joined linearly in ln I.

## Operating point and figures

At a code the ring current is the one that the bank delivers at the ring's own VR, I = I_bank(code, VR(I)), found by bisection, and the carrier is f(I). The adjacent-phase error of output k is 360 f (t_k+1 - t_k) - 45 degrees, with t_k the crossing of node k plus its buffer's delay. So the ring's spacing scales with the period and the buffers' differences stay fixed in picoseconds.

The jitter is an estimate. The delay cell's `.noise` and `.ac` at its own trip point, at the VR of the committed code, give the short-circuit noise current density S_i and the node capacitance C. The noise acts over one transition VR/slew, so each crossing moves by v_n/slew with v_n = sqrt(S_i t_tr / 2) / C, and a period holds eight crossings. The white period jitter gives the 1/f^2 skirt L(df) = f^3 sigma_T^2 / df^2. Flicker noise, supply noise and the bank's own noise are left out. The stretch row phase_noise uses the same equations with the slew and VR of a macro run (bench `noise`).

## What the model bench prints

| Figure | Meaning |
|---|---|
| f_lowest_ghz, f_highest_ghz, f_committed_ghz | frequency at code 0/0, 31/63 and the committed code |
| vr_committed_v | VR at the committed code |
| i0_ua, ip_ua, ia_ua | I_0 and the unit steps at that VR |
| acq_span_pvt | 63 I_a / I_p, judged by the project row acq_span (at least 1.5) |
| acq_lsb_pct | largest frequency step between adjacent ACQ codes at the committed PVT, judged by acq_lsb (at most 0.3 %) |
| carry_overlap_pct | narrowest overlap of ACQ 63 of one PVT code over ACQ 0 of the next |
| phase_error_deg | worst adjacent-phase error at the committed code |
| period_jitter_fs, pn_10mhz_dbc | jitter estimate and phase noise at 10 MHz |

## Agreement with transistors

The trim bench (`butro/trim_bench.py`) runs the production search with macro transistor runs as its frequency measurement, and evaluates the model at every code that the search visits. Its figure model_error_pct, the largest difference over those codes, is held by the row model_agreement to 2 %. It also prints the code that the search chooses on the model alone (model_pvt, model_acq) and the transistor error at that code (model_code_error_pct). The results are in the README and the datasheet.

The model reads nothing that another bench wrote. Each bench leaves its `model.json` in its own run folder, and `make records` and `make datasheet` read those files after the run.
