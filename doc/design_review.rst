Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan,
and a second review of the plan added three cases (13 to 15). The first circuit on transistors was
then read at a review of its netlists and sign-off waveforms (16 to 21). The change of the VBP
reference was reviewed before it was built by a reviewer who saw only the specification and the
changed plan, and who worked its cases on an own bench of the kit's devices (22 to 25). The buffer
without a latch was reviewed the same way, but only after it had been built and signed off (26 to
30); its reviewer drove one buffer pair from pulse sources on its own bench. The drawn core was
read at a review of its extracted netlist, its layout and the waveforms of one CI run on a clean
clone, and one reviewer checked the revised plan (31 to 39). The changes that answered 31 and 32
(wider input pair, five-slice PVT units, wider ACQ units, smaller clamp offset) were reviewed the
same way after they had been built, by a reviewer who saw only the specification, the plan and a
summary of the changes and ran its own decks of the kit's devices (40 to 43). The landed tree was
then read at a review of one clean-clone CI run, and the plan's revision after it was checked by one
reviewer (44 to 50). A buffer that responds to inp minus inn, with the first-stage nets of buffers k
and k + 4 joined, was reviewed before it was signed off by a reviewer who saw only the specification
and that plan, and who built the buffer pair on its own decks of the kit's devices (51 to 59). Each finding
is kept here with its failing case, its severity, the fix that the circuit carries and the run or
test that covers it. Figures quoted as results come from the runs named in the last column. Up to
finding 25 those runs simulate the schematic, and later findings say where the core was extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Highest code at slow_hot (ss, 85 C, 1.08 V) cannot reach 4.4 GHz: 32 to 48 ps a stage against
       28.4 ps.
     - serious
     - No series header, bank allowed into triode, ring sized first at slow_hot
       (``doc/ring_sizing.md``). The row stays unmet and pending with its best figure.
     - ``range`` bench at slow_hot and slow_cold; ring sizing sweep
   * - 2
     - Buffer inverters on VDD never cross VDD/2 from a 0 to VR ring swing at ff, and give about 60 %
       duty at tt.
     - serious
     - AC coupling through cap_cmim into inverters self-biased by rhigh, weak latch, driver with a
       dummy. The duty at the slow corners is still outside the row and pending.
     - ``duty_cycle`` and ``function_corners`` at every corner; ``make buffer`` at VR 0.6 and 1.0 V
   * - 3
     - Only the selected mux input sees the mux output node, which moves PHk by 5 to 16 ps.
     - serious
     - Every bench loads PHk with a transistor TG and its wire. The macro bench rotates the select and
       takes each PHk while it is selected.
     - ``phase_error``; ``test_only_selected_windows_count``
   * - 4
     - The enable kicks VBP, so short runs measure a settling oscillator.
     - serious
     - Steady-state benches start from the operating point with EN high and pulse EN. The bank
       slices are 0.18 um long to halve the VBP load, the VBP reference runs at 400 uA and the
       cascode gates are decoupled. Phases are taken against a ring node, so residual drift does
       not enter them.
     - ``startup`` bench (``enable_settling`` row); ``test_phases_hold_through_frequency_drift``
   * - 5
     - A park release timed from VR has no threshold of its own.
     - serious
     - NMOS footer; the release delay runs on VDD.
     - ``startup`` at every corner, from a long-idle operating point
   * - 6
     - With EN low every buffer latch fights its inverters and the self-biased inverters sit at
       their trip point.
     - serious
     - A PMOS header per buffer, driven from EN, cuts the input stage and latch.
     - ``idle_current`` row at every corner
   * - 7
     - A model held only to 2 % chooses the trim codes, and the committed codes were compared with
       nothing.
     - serious
     - The trim bench searches on transistor frequency and reports the committed code.
     - ``trimmed_frequency`` and ``committed_trim`` at tt, ss and ff
   * - 8
     - Park devices on stage 0 alone load P0 and N0 more than the other nodes.
     - serious
     - An NMOS and a PMOS park device on every node, only P0's NMOS and N0's PMOS driven.
     - ``phase_error`` at every corner
   * - 9
     - The power budget did not close.
     - serious
     - Budget rebuilt from node charge. The buffers' dummy drivers are a quarter of the output
       driver. 7.66 mW on the schematic, so extraction has 4 % left.
     - ``power`` at typical
   * - 10
     - Supply pushing is large if VR at the trimmed code nears VDD.
     - serious
     - VR is printed by the supply bench. The ring needs about 1.0 V on VR at 4 GHz in this kit
       (``doc/ring_sizing.md``), so the 0.88 V budget is not met. The row gives 7.6 % and is
       pending.
     - ``supply_pushing`` at typical
   * - 11
     - phase_sigma includes the systematic error.
     - serious
     - Budget split as a root sum of squares. The schematic gives 3.82 degrees, 1.35 from the ring
       and 4.78 from the buffers in split runs, so the row is pending on the buffer.
     - ``phase_sigma``, 30 samples at typical
   * - 12
     - Run times assumed 30 s for extracted runs.
     - minor
     - CPU table redone.
     - CI wall time in the README
   * - 13
     - The park device on P0 returns to VSS and bypasses the footer, so the parked ring would draw
       about 0.1 mA through N0, N1, VRN and P0.
     - serious
     - P0's park device returns to VRN, and a PMOS pulls VRN up to VR while EN is low, so nothing
       conducts while parked. The idle current is 653 to 695 uA, which is the bias alone.
     - ``idle_current`` row, taken from the start-up transient before EN rises
   * - 14
     - Rows that must hold on the extracted core are judged only in a schematic configuration.
     - serious
     - The core is drawn by ``layout/core.py`` and judged by ``signoff/core.toml`` (kind analog,
       DRC, LVS and core_alone on the extracted netlist). ``signoff/butro.toml`` takes the core
       from its layout, so every macro row runs on the extracted core.
     - ``signoff run signoff/core.toml``; every row of ``signoff/butro.toml``
   * - 15
     - No bench sees the carrier error after a real enable, because the start-up bench stopped at
       8 ns.
     - serious
     - The start-up bench runs 23 ns after EN and prints the largest period error from 10 ns on,
       against the settled period of a second run in the same deck (finding 20).
     - ``enable_settling`` row at every corner
   * - 16
     - At 1.08 V the slow corners are capped by the ring, and the buffer was sized for the 3.3 GHz
       found there. The selected output peaks only 12 mV above the full-swing level at slow_hot,
       so any gain in ring speed can fail function_corners.
     - serious
     - Not fixed. Nineteen buffer redesigns (``doc/buffer.md``, attempts 27 to 46) either failed
       the 4 GHz slow cases or failed the macro. The extracted ring stays below the slow-corner
       frequency at which the buffer loses swing, which ``function_corners`` shows at every corner.
       The buffer at 4 GHz at ss is listed in ``signoff/pending``.
     - ``core_alone`` and ``macro`` at every corner; ``make buffer`` cases slow_hot_4g and
       slow_cold_4g
   * - 17
     - The bank current follows VDD, because the reference drain sits 0.24 V below VDD while the
       bank's sits at VR (2.50 mA at 1.08 V and 2.81 mA at 1.2 V for the mid code at VR 0.96 V).
     - serious
     - The reference drain is held at a VSS-referred level near the VR of 4 GHz, with a clamp
       cascode that keeps it 50 mV under VDD at the slow corners. No loop was added. The mid code
       now spans 0.5 % over the supply range at VR 0.96 V (``doc/bias_bank.md``).
     - ``supply`` at typical; bank DC bench against VDD at fixed VR
   * - 18
     - The range bench did not save VR, so the miss of the highest code could not be split between
       the bank and the ring.
     - serious
     - The range bench prints VR and VRN at both codes. VR stays within 50 mV of VDD at the
       highest code at the slow corners, so the ring sets that figure.
     - ``range`` at every corner; ``test_range_command``, ``test_range_needs_vrn``
   * - 19
     - The buffer bench drives trapezoids and gave 49.0 to 50.4 % duty where the macro gave 47.2
       to 55.3 %.
     - serious
     - ``core_alone`` drives the buffers from the ring itself and prints duty and phase error.
       Its duty agrees with the macro's at typical (47.2 % in both, schematic).
     - ``core_alone`` at every corner
   * - 20
     - The settling reference of the start-up bench was the mean of its own last five cycles,
       which were still creeping at slow_cold.
     - minor
     - A second transient in the same deck starts from the running operating point, and its
       settled period is the reference.
     - ``enable_settling`` at every corner; ``test_startup_against_settled_reference``
   * - 21
     - ``make`` on a fresh clone ends in ``make: *** Error 1`` because duty_cycle misses at
       typical.
     - minor
     - The README says what the exit status of ``make`` means and which rows are still open at
       typical.
     - a fresh clone
   * - 22
     - The planned reference whose drain follows VR through a replica and a filter is a slow
       positive loop. Its gain is 0.34 to 0.49, and the enable edge leaves 1.1 to 4.9 % of current
       error 10 ns after EN at every corner, against 0.5 % of period.
     - serious
     - Not built. The reference drain is held at a VSS-referred level instead (finding 17), which
       adds no loop.
     - ``startup`` at every corner
   * - 23
     - The 20 mV drop of the replica's filter resistor is trimmed out only at 1.2 V, so it grows
       at 1.08 V.
     - minor
     - Not applicable to the built circuit, which has no filter in the reference path.
     - ``supply`` at typical
   * - 24
     - At ff, 1.32 V and the lowest code the VR-following cascode leaves saturation, because VR
       falls below VBP.
     - minor
     - Not applicable to the built circuit. The level cascode's gate is referred to VSS, and the
       DC bench shows the reference current at every corner.
     - bank DC bench at fast_cold and fast_hot
   * - 25
     - The order of footer and park/run gates after EN decides the settling, and nothing enforced
       it.
     - minor
     - Not applicable to the built circuit, which has no park/run gates in the bias.
     - ``startup`` at every corner
   * - 26
     - Without a latch the self-bias pins each first-stage output's mean to its own trip point, so
       the duty follows the trip point over VDD. On the reviewer's bench PHk gives 45.5 to 49.8 %
       over the five corners, a spread wider than the 3 % window of the duty row.
     - serious
     - None. The duty row stays unmet with 47.7 to 53.7 % in the macro on the extracted core, and
       the previous buffer with its latch missed it too (``doc/failures.md``).
     - ``macro`` at every corner
   * - 27
     - After EN every first stage starts far below its trip point, so all eight outputs go high
       together for about 1 ns before the ring drives them, and the phase spacing settles 2 to 3 ns
       after EN on the reviewer's bench.
     - minor
     - None in the circuit. The start-up measurement takes only the trailing run of cycles in which
       every output swings full, so the false pulse cannot pass it. No row judges the phase spacing
       that early.
     - ``startup`` at every corner
   * - 28
     - On a stopped ring with EN high every PHk rests a few tens of millivolts under VDD and the
       predrivers sit at mid-supply, drawing up to 0.88 mA for a pair at ff and 85 C.
     - minor
     - None. A stopped ring with EN high is not an operating state. buffer_quiet shows the quiet
       high output (at most 4.0 mV of swing).
     - ``buffer_quiet`` at every corner
   * - 29
     - A 50 mV step on VDD moves the slicing level of every buffer, and the duty jumps by 2.4 %
       for about 1 ns at typical on the reviewer's bench.
     - minor
     - None. The shift is common to all eight outputs, so the phase rows do not see it, and no
       binding row covers supply ripple.
     - not covered
   * - 30
     - PHk now follows the crossing of one ring node alone, so a difference between the edges of
       complementary nodes enters the spacing of PHk and PHk+4 in full (argued, not simulated).
     - minor
     - None. The macro on the extracted core gives 0.95 to 1.32 degrees of worst adjacent-phase
       error, and phase_sigma stays unmet at 2.88 degrees.
     - ``macro`` at every corner, ``phase_sigma``
   * - 31
     - Each ring node of the drawn core carries 20.1 to 21.4 fF of wiring against 5 fF estimated,
       and each buffer gate about 4 fF that its 30 fF capacitor passes on. The highest code at ss,
       1.2 V and 27 C gave 3.84 GHz, so trimmed_frequency and committed_trim missed by 4.0 % at ss.
     - serious
     - A node-load table (``doc/layout.md``, Node load) puts 57 % of the 78.7 fF node load in
       devices. The input pair went from 5 to 7.5 um and the PVT unit from three to five slices
       (``doc/failures.md``, trimmed_frequency, attempts 1 to 4), and the ACQ unit from 0.15 to
       0.225 slice. The trim is met at 0.035 % (tt), 0.016 % (ss) and 0.007 % (ff), and the highest
       code gives 4.93 GHz at typical (sign-off run, extracted core).
     - ``trim`` at tt, ss and ff; ``range`` at every corner
   * - 32
     - At the trimmed code at typical VR was 1.041 V at 1.2 V and 1.009 V at 1.08 V, so the bank
       had 71 mV at the low supply and supply pushing was 7.80 %.
     - serious
     - The wider input pair brought VR at 4.00 GHz to about 1.005 V, and a smaller clamp offset in
       the bias (1.3 kohm) keeps the reference drain nearer VR at 1.08 V. Supply pushing is 2.98 %,
       with VR 1.000 V at 1.2 V and 0.992 V at 1.08 V (sign-off run). VR stays above the 0.98 V
       of the revised plan, listed as core_wiring in ``signoff/pending``.
     - ``supply`` at typical; ``range`` at every corner
   * - 33
     - The buffer follows one node crossing its own mean, so the duty follows each node's
       asymmetry. A single-input buffer a node was proposed and rejected by its reviewer.
     - serious
     - Every buffer keeps its two inputs. Making the first stage follow the differential crossing
       is not built, so duty_cycle stays unmet with its figure in ``signoff/pending``.
     - ``core_alone`` and ``macro`` at every corner; ``buffer_quiet`` at the crossings
   * - 34
     - The kit draws a device's length and width mismatch once an instance, whatever m or ng, so
       the base group (m=80) carries one length draw.
     - minor
     - No device was split. Over 32 seeds the once-an-instance draw is about 44 % of the
       variance of the buffer's delay (1.04 of 1.45 ps) and 0.31 of 2.40 % of the base group's
       current, which the trim takes out (``sizing/mismatch_split.py``; ``doc/failures.md``,
       phase_sigma; ``doc/bias_bank.md``).
     - the 30-sample runs; the trim over bank mismatch samples (``make records``)
   * - 35
     - The phase mux's select lines were ideal pulse sources straight on the TG gates.
     - minor
     - Each select now reaches its TG gates through a 500 ohm source resistance, with 30 ps source
       edges, as EN does (``benches/phase_mux.spice``).
     - ``macro`` at every corner
   * - 36
     - The kit notes advised Gear integration, but a bare ``option gear`` leaves ngspice on the
       trapezoidal rule.
     - minor
     - The kit notes now say ``method=gear``, and the listed item is gone. The benches keep the
       trapezoidal rule with steps chosen by their error (``doc/failures.md``, Integration method).
     - kit notes
   * - 37
     - ``.ci/run`` on a clean clone took 30.6 minutes where the README gave 25.1, before the model
       and the faults were in.
     - minor
     - The README gives the measured time of a ``.ci/run`` of the committed tree on a clean clone:
       19.8 minutes for commit 3104945.
     - the CI run time itself
   * - 38
     - signoff's table and values.csv label every macro row "schematic", although each run's
       netlist holds the core as extracted by Magic.
     - minor
     - The README and the datasheet name the source of each figure from the netlist that each
       run simulated (its cells.spice), and the row ``netlist_label`` in ``signoff/pending``,
       whose reason starts with 'tool:', records signoff's label.
     - the run's cells.spice
   * - 39
     - The corner crossings were not rerun for core_alone, the start-up bench and the range bench
       with the committed buffer, and at ss, 1.32 V and 0 C the core's operating point was not
       found.
     - minor
     - Rerun with the committed core (``doc/crossings.md``). core_alone, the range bench and
       buffer_quiet give figures at all four crossings, including ss at 1.32 V and 0 C, and
       core_function is met at all four. The start-up bench's idle operating point is still not
       found at slow_cold_high, and the highest code misses at slow_fast_passives as it does at the
       slow corners. Both are listed under corner_crossings in ``signoff/pending``.
     - ``make crossings``
   * - 40
     - At slow_cold all eleven bits move the frequency by only 5 to 7 %, because the ring and not
       the code sets it there. A later cut of the layout load that makes the ring about 20 %
       faster would lift the lowest code from 3.31 GHz to about 4.0 GHz, over the 3.6 GHz row. The
       smaller clamp offset lets the bank carry more current whenever the clamp acts.
     - serious (once the load cut lands)
     - None now: the lowest code at slow_cold is met at 3.31 GHz (sign-off run). The range bench runs the lowest
       code at slow_cold in every sign-off, so a faster ring that breaks it fails CI. The base
       group must shrink with any load cut, as the revised plan already says.
     - ``range`` at slow_cold
   * - 41
     - Supply pushing has little margin: at typical the ring needs VR about 1.005 V at 4.00 GHz,
       25 mV above the plan's 0.98 V, and on the reviewer's ring deck every further millivolt of VR
       lost at 1.08 V costs about 0.24 % of frequency.
     - minor
     - None beyond the smaller clamp offset. The sign-off run gives 2.98 % at the retrimmed code,
       and VR at both supplies is recorded with the row in ``doc/failures.md``.
     - ``supply`` at typical
   * - 42
     - The steady-state benches park the ring for only 0.2 ns, so the two kicks of VR on VBP
       cancel. After a long idle only one is left, and the larger PVT units carry 17 % more kick
       charge at the typical code.
     - minor
     - The enable_settling row is measured in the start-up bench, whose first run enables the
       macro from a long-idle operating point, and gives 0.02 to 0.12 % with the larger units
       (sign-off run).
     - ``startup`` at every corner
   * - 43
     - The ACQ span quoted in the summary (2.8 PVT steps) rested on a nominal unit current. On the
       reviewer's deck 31 units above ACQ 32 cover 1.29 to 1.45 PVT steps.
     - minor
     - The span is the model bench's figure from the bank's own terms at each trim process:
       2.78 to 2.83 PVT steps (sign-off run).
     - ``model`` at tt, ss and ff (row acq_span)
   * - 44
     - A DC-coupled differential first stage sees the ring's common mode at about 0.27 V (ff, lowest
       code) to 0.53 V (ss): below the NMOS threshold at ff, and a complementary stack needs about
       1.18 V at ss.
     - serious
     - The candidates keep the inputs AC-coupled through their cap_cmim. A PMOS pair on a tail with
       both gates at one replica level (attempt 61 of ``doc/buffer.md``) runs at tt and ff but gives
       no edges at ss; the inverter pairs biased from one level or from the common mode of their
       outputs (62 to 66) switch at every corner. None of them is in the product.
     - ``make buffer CIRCUIT=...`` at fast_cold and slow_cold
   * - 45
     - The duty budget counted only the stages after the first and left out the selected mux load; a
       duty loop that averages eight outputs senses seven unselected ones.
     - serious
     - The buffer bench on ring-shaped nodes reports the selected and unselected outputs, their
       rise and fall delays and the worst of eight, and holds a buffer to 50 +- 1.0 %, 0.5 % and
       2.5 ps. The committed buffer misses it (48.48 to 52.86 %, up to 8.0 ps of skew), and so does
       the paired candidate (48.26 to 52.22 %, up to 5.5 ps). No duty loop was built.
     - ``make buffer``
   * - 46
     - The power budget did not close at 8.01 mW once a class-A first stage was added.
     - serious
     - Power by block at typical from the macro on the extracted core: bias 0.84 mW, bank and ring
       3.88 mW, enable under 0.01 mW, core supply (the eight buffers) 2.99 mW, 7.70 mW for the four
       blocks and 7.76 mW with the bench's mux sink. The paired
       candidate takes 2.48 mW for eight in the buffer bench against 2.83 mW for the committed one.
     - ``make power``; ``make buffer``
   * - 47
     - The buffer delay sigma was budgeted without a split by stage; the length and width draw alone
       gives 1.04 ps on the committed buffer.
     - serious
     - ``sizing/mismatch_split.py`` drives the buffers from the ring bench and splits the spread by
       draw and by device group. The paired candidate gives 1.82 ps of rising-delay sigma over 32 seeds (1.72 ps from the first stage alone, 0.45 ps from the driver alone) against
       0.75 ps, and was not kept.
     - ``sizing/mismatch_split.py --circuit sizing/candidates/buffer_paired.spice``
   * - 48
     - A sleep mode that turns the bias off breaks enable settling if EN rises before the bias has
       settled.
     - minor
     - Not answered yet: the macro has no sleep mode.
     - none yet
   * - 49
     - The highest code at the slow corners needs about 64 % of the node's wiring and buffer-gate
       parasitics gone; the lock marks the row out of reach.
     - minor
     - The pending row says out of reach, with the lock's records and the best figure. The bound was
       not recomputed, because no new buffer was landed; the drawn paired candidate ran the ring
       slower (3.888 GHz at the trimmed code at typical against 3.994 GHz), so it would not raise it.
     - ``range`` at every corner
   * - 50
     - PH3 runs early by about 1.2 degrees at every corner, a systematic of the drawing.
     - minor
     - Not removed: the buffers were not drawn again in the product. A core_alone run with the
       ring nodes saved places it: buffer 3 follows p3, which crosses 0.7 degrees ahead of the
       mean of the eight nodes and carries the least coupling to the other ring nodes, and buffer 3
       is 0.5 ps faster than the mean (``doc/layout.md``, Node load). The drawn paired candidate
       showed a different pattern, spacings alternating by 2.5 degrees from buffer to buffer at
       typical.
     - ``macro`` at every corner; ``sizing/node_load.py``
   * - 51
     - On ring nodes whose own-mean duty is 54, 46 or 50 % around a P minus N crossing at 50.0 %,
       the paired candidate's PHk gives 53.7 % at tt and 58.1 to 58.5 % at ss on the reviewer's
       deck: its first stage still follows each node's own shape.
     - serious
     - Candidate not kept. A first stage that compares P with N directly, or a duty loop, remains
       open.
     - reviewer's deck; ``make buffer CIRCUIT=sizing/candidates/buffer_paired.spice``
   * - 52
     - The two stages have different delays and input slopes, so the NMOS and PMOS shares do not
       cancel: 5.4 to 23.8 ps of rise-fall difference on the reviewer's deck.
     - serious
     - Candidate not kept. The ring bench gave up to 5.5 ps on the same candidate.
     - ``make buffer``
   * - 53
     - The rising-delay sigma of the candidate is 1.6 to 2.6 ps over 32 copies, most of it from the
       first stage, against 0.75 ps.
     - serious
     - Candidate not kept.
     - reviewer's deck; ``sizing/mismatch_split.py``
   * - 54
     - The plan converted 2 degrees at 4.00 GHz to 2.08 ps; it is 1.39 ps, and 2.08 ps is 3 degrees.
     - minor
     - The budget in the notes is given in degrees as the row states it.
     - arithmetic
   * - 55
     - On a stopped ring the AC-coupled gates settle to the common-mode level and the latch's loop
       gain falls below one, so PHk and PHk + 4 drift to mid-rail and a pair draws up to 412 uA.
       A 20 ns bench passes at tt only because the drift is slow.
     - serious
     - Candidate not kept. The committed buffer's stopped-ring row (buffer_stability) holds it
       within 4 mV.
     - ``buffer_quiet`` at every corner
   * - 56
     - Parking pulls bp low, so the candidate's PHk sits high while parked, not low as its plan said.
     - minor
     - Candidate not kept.
     - reviewer's deck
   * - 57
     - After a long idle the candidate's gates and common-mode node start at 0 V, and full swing
       comes 3.0 to 3.75 ns after the release at tt and never at ss.
     - serious
     - Candidate not kept.
     - reviewer's deck
   * - 58
     - At ss and 1.08 V the selected PHk falls only to 0.16 to 0.29 V.
     - serious
     - Candidate not kept. The extracted macro of the drawn candidate lost full swing at both slow
       corners as well (13 % low level at slow_cold).
     - ``macro`` at slow_cold and slow_hot
   * - 59
     - Two 3 um inputs, each behind its own 30 fF capacitor, load a ring node 54 % more than one
       5.6 um inverter behind 30 fF (8.71 against 5.66 fF at 4 GHz, tt).
     - serious
     - Candidate not kept. The ring bench needed 12 mV more VR for 4.0 GHz at typical, and the drawn
       candidate ran the ring 2.7 % slower at the trimmed code.
     - ``make buffer``; ``macro`` at typical
   * - 60
     - The README and datasheet left unstated the IREF behind every figure, what supply pushing and
       full swing measure, and that EN rises after the bias settles.
     - minor
     - Stated in the Ports table and Electrical characteristics.
     - no run
