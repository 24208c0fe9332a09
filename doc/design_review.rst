.. ----------------------------------------------------------------------------
.. design_review.rst   review findings against the plan
.. ----------------------------------------------------------------------------

=============================
beatspread design review
=============================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had only the
specification, the locked limits and the plan. Each finding below comes with
the case that failed, the fix taken into the plan and the test or run that
covers it. Status gives what the project holds today. A covering run marked
*not built yet* is listed in ``signoff/pending``.

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 16 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR1
     - Spread on at N = 16.000 takes up to 0.08 from a fractional word of 0.
       Wrapping asks for 4.23 GHz, clamping gives no deviation and no cut of
       the peak. Every N from k to 1.005k fails alike.
     - severe
     - The profile subtracts from the whole ratio word {N_int, F} with borrow,
       so the moduli run 14 to 17 at N = 16.
     - Logic bench at N = 16.000 and 13.000 with 0.5 % spread. Model spread rows.
     - not built yet
   * - DR2
     - fb counted directly in the reference domain beats at 5 MHz near lock, a
       count taken mid-carry reads 511 or 0, and the ratio word reaches the
       MASH unsynchronised.
     - severe
     - Gray counter clocked by fb, two-flop synchronisers, ratio and spread
       words through a synchronised load strobe. ref and fb asynchronous in
       the flow.
     - Logic bench with fb at 0.5, 0.99, 1.01 and 1.5 fref and edges swept
       around ref. The MASH already takes its word only on ``load``.
     - not built yet
   * - DR3
     - A loop slipping one cycle every 85 to 128 reference cycles reads
       256 ± 3 and stays locked under a ±1 lock and ≥ 4 loss rule.
     - major
     - Lock is the cumulative fb − ref count within ±1 over four windows, and
       any change of 2 or more is loss of lock, which starts recalibration.
     - Logic bench with a loop slipping one cycle in 400.
     - not built yet
   * - DR4
     - At ff_cold the old fine range held 4.3 band steps, less than the search
       can land away from target, so vctrl rails.
     - major
     - Kvco 840 MHz/V (six steps at ff_cold), a final k against k+1 count over
       1024 cycles, Icp rescaled.
     - dco bench prints the fine range in band steps at every corner. Model
       calibration with worst-seed band tables.
     - dco bench in CI; model not built yet
   * - DR5
     - The search visits frequencies above 4.4 GHz. A divider that drops edges
       there reads slow, and the search runs to the top band.
     - major
     - The divider counts every modulus up to the oscillator's top band at
       each corner.
     - divider bench at 4.4 GHz and driven by the oscillator at its top band.
       Logic-bench case with a divider model that drops edges.
     - divider bench in CI; logic bench not built yet
   * - DR6
     - Standby floats the filter, which leaks out of the window in 1 s, and a
       wake phase error of 400 ps takes about 1 µs to settle.
     - major
     - Standby stores the filter as a vset code found with vcomp, wake
       restores vctrl and the C1 node and releases the divider on the same
       reference edge as the ring.
     - Model relock at every corner. One transistor run of the wake latency.
     - blocks built (filter, vset, vcomp); model and logic not built yet
   * - DR7
     - The loop bench as first planned took about 45 min a corner, over the
       30-minute limit, with no time for the faults.
     - major
     - One phase-domain element that emits only fb edges, one settling run for
       both step responses, characterisation of the visited bands only.
     - Run times of every bench at every corner, recorded in the datasheet.
     - recorded; still over the aim: the loop bench takes 37 to 43 CPU
       minutes a corner and the divider bench 21 to 25 minutes
   * - DR8
     - The jitter budget needs L(1 MHz) ≤ −87 dBc/Hz from a three-stage ring
       at ss_hot, near the limit of such rings at 3 mW.
     - major
     - The ring's power is sized from its noise, up to 9 mW.
     - ``make dco-noise``: impulse sensitivity and .noise of the ring at
       ss_hot, recorded in the design notes.
     - met on the schematic: −92.6 dBc/Hz at 4.33 mW (``dco_noise``, ss_hot)
   * - DR9
     - 15 mV of ripple at 600 MHz/V gives −34.9 dBc of reference spur, and
       −33.3 dBc at ff_cold.
     - minor
     - At most 8.8 mV of ripple at 1.2 times the nominal Kvco, budget 5 mV.
     - Pump bench at every corner with the measured Kvco.
     - pump bench in CI (row ``ref_spur``)
   * - DR10
     - A 20-fin input pair and the load mirror give 6.7 mV σ of offset in the
       corrector, 1.5 % of duty at 3σ.
     - minor
     - Offset within 4.7 mV σ, pairs and loads of 40 fins or more.
     - Corrector bench with 10 seeds, 100-seed make target.
     - not built yet
   * - DR11
     - With spread on at ss_hot, about 0.7 band step was left on the low side
       of the old fine range, so any drift pinned vctrl and the slip went
       unreported.
     - major
     - Six band steps of fine range at ff_cold, a drift line from the band
       table at −40 and 125 °C, recalibration on loss of lock.
     - Model run that calibrates at 25 °C and moves to 125 °C over 1 ms.
     - not built yet

2. Second review
================

A second reading of the plan against the specification gave four more cases.
Each was checked with the shortest run that shows it, and each case that held
is listed below with what the project does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 16 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - RV1
     - The fine range has no room for drift after calibration. At the
       4.0 GHz band at tt the ring moves by +4.84 MHz/mV of supply and
       −4.06 MHz/°C, so a part calibrated at 0.735 V loses about 170 MHz when
       the supply falls to 0.70 V, against a half fine range of about
       110 MHz. Lock is lost although both supplies are within the
       specification.
     - major
     - While locked, the sequencer steps the band by one, with all bits
       retimed together, whenever vctrl leaves an inner window sensed with
       vcomp against vset. Model runs ramp temperature and supply across
       their whole ranges.
     - ``dco_drift`` bench (drift per °C and per mV at each corner). Logic
       bench and model runs.
     - held; sequencer and model not built yet
   * - RV2
     - The settling run replaced the V-to-I by the fitted element, and the
       model omits the V-to-I, so a pole at the V-to-I output would take
       phase margin that neither side sees.
     - major
     - The settling run keeps the V-to-I as transistors, loaded by the fine
       ring's bias gates, driving the behavioural oscillator. The V-to-I's
       measured pole (165 MHz at ss_hot) is held by a row and goes into the
       model.
     - ``loop`` bench settling run. Row ``vtoi_pole`` of the dco bench.
     - fixed in the settling run; model not built yet
   * - RV3
     - The relock budget omits the comparator's offset and the time to
       restore the filter. Measured vcomp offset is 1.5 to 1.85 mV σ (3σ
       about 5.5 mV, plus half a DAC step), and restoring C1 takes 247 ns at
       ss_hot, so relock within 1 µs is not shown by the budget.
     - major
     - The filter-code search cancels vcomp's offset by averaging two codes
       with the inputs swapped. Relock is timed from the wake request, with
       the remaining restore error and the measured preset settling in the
       model.
     - ``filter`` bench (offset over 10 seeds, preset settling). Model relock
       row.
     - held; filter-code logic and model not built yet
   * - RV4
     - During a band search the trial bands (up to 9.3 GHz at ff_cold) passed
       the buffer to clk_out, the running chip's main clock, specified to
       4.4 GHz.
     - severe
     - A glitch-free gate in the buffer (a synchronising latch and a
       clock-gating latch before the skew stage) holds out low through every
       search. The corrector holds vskew meanwhile.
     - Rows ``gate_runts`` and ``gate_hold`` of the buffer bench. Logic-bench
       case that no trial band reaches the output.
     - fixed in the buffer; logic bench not built yet
