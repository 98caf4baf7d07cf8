Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan,
and a second review of the plan added three cases. Each finding is kept here with its failing case,
its severity, the fix that the circuit carries and the run or test that covers it. Figures quoted
as results come from the schematic runs named in the last column.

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
     - Not built yet: the core layout and its kind analog configuration are listed in
       ``signoff/pending``.
     - pending
   * - 15
     - No bench sees the carrier error after a real enable, because the start-up bench stopped at
       8 ns.
     - serious
     - The start-up bench runs 23 ns after EN and prints the largest period error from 10 ns on.
       It meets 0.5 % at every corner, at slow_cold by 0.001 % only (``doc/startup.md``).
     - ``enable_settling`` row at every corner
