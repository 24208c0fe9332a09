.. ----------------------------------------------------------------------------
.. design_review.rst   review findings against the plan
.. ----------------------------------------------------------------------------

=============================
beatspread design review
=============================

1. First review
===============

The plan was reviewed before any design work by reviewers who had only the
specification, the locked limits and the plan. Each finding below comes with
the case that failed, the fix taken into the plan and the test or run that
covers it.

Status gives what the project holds on 2026-12-23. A finding whose covering
case exists and passes is met by the run named, and one whose case exists and
fails is open with its figure. A finding whose fix is not in the design yet
is open, with what the project does today, and a covering run that does not
exist yet is marked *not built yet*.

Schematic and model figures come from the clean CI run of 2026-12-23 (the
datasheet, sections 5 and 10.2) unless another run is named. Runs outside CI
(make targets and single bench runs) are named where their figures are used.
Figures of the logic bench's cases (``spread_16`` and the like) come from
the run of ``make logic-bench`` of 2026-12-22 that the datasheet gives in
section 9.7, which is the model with the Verilated logic on the model's test
parameter file at tt. They show the logic's behaviour and are not a corner's
characterised figures. Every case passed again in the clean CI run (row
``logic_bench``). No figure comes from an extracted layout.

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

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
     - Logic bench at N = 16.000 and 13.000 with 0.5 % spread. Model spread
       rows.
     - Logic-bench cases met by ``spread_16`` and ``spread_13`` (mean within 1
       LSB, moduli 14 to 17 and 11 to 14, model). Model spread rows met at
       every corner, with a peak cut of 11.60 dB at worst (ff_cold) and a
       deviation of 0.502 to 0.506 % (model bench). They run at N = 16 and 13
       only (MR2).
   * - DR2
     - fb counted directly in the reference domain beats at 5 MHz near lock, a
       count taken mid-carry reads 511 or 0, and the ratio word reaches the
       MASH unsynchronised.
     - severe
     - Gray counter clocked by fb, two-flop synchronisers, ratio and spread
       words through a synchronised load strobe. ref and fb asynchronous in the
       flow.
     - Logic bench with fb at 0.5, 0.99, 1.01 and 1.5 fref and edges swept
       around ref. The MASH already takes its word only on ``load``.
     - Met for the count and the lock by ``fb_0.50``, ``fb_0.99``,
       ``fb_1.01``, ``fb_1.50`` and ``fb_swept`` (no false loss in 10,000
       windows, count error at most 1, model). Edges within 5 ps reach the
       logic in a drawn order, so the one changing Gray bit is taken old or
       new. The cases' modulus check is a bound that a torn ratio word passes,
       so the word's crossing is not shown (LR5, open). The stock flow times
       ref and fb as asynchronous clocks (the datasheet, section 11).
   * - DR3
     - A loop slipping one cycle every 85 to 128 reference cycles reads 256 ± 3
       and stays locked under a ±1 lock and ≥ 4 loss rule.
     - major
     - Lock is the cumulative fb − ref count within ±1 over four windows, and
       any change of 2 or more is loss of lock, which starts recalibration.
     - Logic bench with a loop slipping one cycle in 400.
     - Met by ``slip_400`` (no lock in 156 windows, model) and the lock
       detector's testbench.
   * - DR4
     - At ff_cold the old fine range held 4.3 band steps, less than the search
       can land away from target, so vctrl rails.
     - major
     - Kvco 840 MHz/V (six steps at ff_cold), a final k against k+1 count over
       1024 cycles, Icp rescaled.
     - dco bench prints the fine range in band steps at every corner. Model
       calibration with worst-seed band tables.
     - Fine range met by the dco bench at every corner (6.57 band steps at
       ff_cold, schematic). At the crossing of ff devices with passives +20 %
       it is 4.68 steps (``make crossings``, schematic), a miss listed in the
       datasheet, section 6. Cold starts at 3.2, 4.0 and 4.4 GHz met by the
       logic bench (model). The model's calibration case exists, and its
       worst-seed band tables are not built yet.
   * - DR5
     - The search visits frequencies above 4.4 GHz. A divider that drops edges
       there reads slow, and the search runs to the top band.
     - major
     - The divider counts every modulus up to the oscillator's top band at each
       corner.
     - divider bench at 4.4 GHz and driven by the oscillator at its top band.
       Logic-bench case with a divider model that drops edges.
     - Met by the divider bench at every corner (no modulus error, schematic)
       and ``divider_drops`` (never closed on a wrong band, model). The
       stock flow times the fb domain at 838 ps, the top band at ff_cold
       over modulus 8, with 25.46 ps of setup slack at its slow corner (clean
       CI run, the datasheet, section 11).
   * - DR6
     - Standby floats the filter, which leaks out of the window in 1 s, and a
       wake phase error of 400 ps takes about 1 µs to settle.
     - major
     - Standby stores the filter as a vset code found with vcomp, wake restores
       vctrl and the C1 node and releases the divider on the same reference
       edge as the ring.
     - Model relock at every corner. One transistor run of the wake latency.
     - Standby and wake met by ``standby_wake`` (model). Relock met at every
       corner, 826.7 ns at worst (ss_hot, model bench). The ring's start
       latency from en is a transistor run of the model bench at each corner
       and goes into the model's relock. A register write during standby
       entry is open under LR3.
   * - DR7
     - The loop bench as first planned took about 45 min a corner, over the
       30-minute limit, with no time for the faults.
     - major
     - One phase-domain element that emits only fb edges, one settling run for
       both step responses, characterisation of the visited bands only.
     - Run times of every bench at every corner, recorded in the datasheet.
     - Met: in the clean CI run the loop bench took 20.83 to 24.35 CPU
       minutes a corner with both step responses, the model and two
       transistor runs, and the whole run took 49.5 minutes on eight cores,
       the faults included. Every bench's times and each fault's reruns are
       in the datasheet, section 10.1.
   * - DR8
     - The jitter budget needs L(1 MHz) ≤ −87 dBc/Hz from a three-stage ring at
       ss_hot, near the limit of such rings at 3 mW.
     - major
     - The ring's power is sized from its noise, up to 9 mW.
     - ``make dco-noise``: impulse sensitivity and .noise of the ring at
       ss_hot, recorded in the design notes.
     - Met on the schematic: L(1 MHz) is −94.4 dBc/Hz at ss_hot with the
       mended impulse-sensitivity fit (``make dco-noise``, run
       ``build/isf-dco-noise``, design notes, section 9.12). The earlier run
       with the old fit gave −92.6 dBc/Hz with the ring at 4.33 mW (design
       notes, section 9.11).
   * - DR9
     - 15 mV of ripple at 600 MHz/V gives −34.9 dBc of reference spur, and
       −33.3 dBc at ff_cold.
     - minor
     - At most 8.8 mV of ripple at 1.2 times the nominal Kvco, budget 5 mV.
     - Pump bench at every corner with the measured Kvco.
     - Met by the pump bench at every corner: −101.0 dBc at ss_hot for the
       worst of eight mismatch seeds, where the filter's leakage sets the
       spur, and an up/down mismatch of 1.88 to 2.49 % σ against 5 % (row
       ``pump_mismatch``, schematic). The seeds' spur is read from runs with
       vctrl held by a source (BR1, open).
   * - DR10
     - A 20-fin input pair and the load mirror give 6.7 mV σ of offset in the
       corrector, 1.5 % of duty at 3σ.
     - minor
     - Offset within 4.7 mV σ, pairs and loads of 40 fins or more.
     - Corrector bench with 10 seeds, 100-seed make target.
     - Met by the ``dcc`` bench at every corner: 2.98, 3.00 and 2.95 mV σ
       over 10 seeds at tt, ss_hot and ff_cold, with 64-fin input devices
       and degenerated mirrors of two 40-fin devices in series (row
       ``dcc_offset``, schematic). That offset comes from a deck with ideal
       drivers on out and outb (BR2, open). The settled duty stays within
       49.61 to 50.37 % over the seeds and both input duties, and over 100
       seeds at ss_hot the 3σ duty error is 0.83 % (``make dcc-seeds``, run
       ``build/dcc_seeds``, outside CI).
   * - DR11
     - With spread on at ss_hot, about 0.7 band step was left on the low side
       of the old fine range, so any drift pinned vctrl and the slip went
       unreported.
     - major
     - Six band steps of fine range at ff_cold, a drift line from the band
       table at −40 and 125 °C, recalibration on loss of lock.
     - Model run that calibrates at 25 °C and moves to 125 °C over 1 ms.
     - Met by the logic bench: ``drift_loss_hot`` declares loss 5 reference
       cycles after the first slip, against 256, since the lock detector
       counts a read a whole cycle from the other neighbour as loss (model).
       With tracking on, ``drift_track_hot`` is met (no loss, model).

2. Second reading of the plan
=============================

A second reading of the plan against the specification gave four more cases.
Each was checked with the shortest run that shows it, and each case that held
is listed below with what the project does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - RV1
     - The fine range has no room for drift after calibration. At the 4.0 GHz
       band at tt the ring moves by +4.84 MHz/mV of supply and −4.06 MHz/°C, so
       a part calibrated at 0.735 V loses about 170 MHz when the supply falls
       to 0.70 V, against a half fine range of about 110 MHz. Lock is lost
       although both supplies are within the specification.
     - major
     - While locked, the sequencer steps the band by one, with all bits retimed
       together, whenever vctrl leaves an inner window sensed with vcomp
       against vset. Model runs ramp temperature and supply across their whole
       ranges.
     - ``dco_drift`` bench (drift per °C and per mV at each corner). Logic
       bench and model runs.
     - Met by ``track_supply_down``, ``track_supply_up`` and
       ``drift_track_hot`` (no loss, model). The model bench ramps the supply
       at each corner with the ring's drift measured there and loses lock at
       no corner (row ``track_losses``). The largest rise at a band step is
       0.1002 % at tt and 0.115 % at ss_hot against 0.1 % (row
       ``track_rise``, open, model).
   * - RV2
     - The settling run replaced the V-to-I by the fitted element, and the
       model omits the V-to-I, so a pole at the V-to-I output would take phase
       margin that neither side sees.
     - major
     - The settling run keeps the V-to-I as transistors, loaded by the fine
       ring's bias gates, driving the behavioural oscillator. The V-to-I's
       measured pole (165 MHz at ss_hot) is held by a row and goes into the
       model.
     - ``loop`` bench settling run. Row ``vtoi_pole`` of the dco bench.
     - Met by the settling run and ``vtoi_pole`` at every corner (166 MHz at
       worst, ss_hot, schematic). The model bench measures the pole at each
       corner and the model integrates the phase through it.
   * - RV3
     - The relock budget omits the comparator's offset and the time to restore
       the filter. Measured vcomp offset is 1.5 to 1.85 mV σ (3σ about 5.5 mV,
       plus half a DAC step), and restoring C1 takes 247 ns at ss_hot, so
       relock within 1 µs is not shown by the budget.
     - major
     - The filter-code search cancels vcomp's offset by averaging two codes
       with the inputs swapped. Relock is timed from the wake request, with the
       remaining restore error and the measured preset settling in the model.
     - ``filter`` bench (offset over 10 seeds, preset settling). Model relock
       row.
     - Offset cancelling met by the filter bench: restore error 1.21, 1.09 and
       1.40 mV at 3σ at tt, ss_hot and ff_cold against 2 mV (schematic).
       Relock from the wake request is met at every corner: 604.7, 826.7 and
       385.5 ns at tt, ss_hot and ff_cold against 1 µs (model bench, model
       with the blocks characterised on the schematic).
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
     - Met by ``gate_runts`` and ``gate_hold`` at every corner (schematic) and
       ``search_gate`` (gate closed through every search, model). The
       corrector's hold is met by the ``dcc`` bench: over 300 ns of en
       low, vskew moves by −0.80, 0.21 and −2.00 mV at tt, ss_hot and
       ff_cold, and after en rises no cycle's duty lies more than 0.17 %
       from its settled value (runs ``build/dcc_tt``, ``build/dcc_ss_hot``
       and ``build/dcc_ff_cold``, design notes, section 16, schematic).

3. Review of the band-tracking change
=====================================

After the first loop was measured, the plan gained band tracking in lock,
because the ring moves by 2.0 to 4.6 times the half fine range over the
supply range. It also gained an offset-cancelled filter code, the buffer's
gate through every search and a CPU budget for CI machines of two cores. The
change was reviewed, with only the specification, the plan, the first review
and the first loop's measured figures as inputs, by working cases through it.
Each finding was checked against the plan and the plan was fixed. No
requirement or limit was eased.

The table below lists the findings of this review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - AR1
     - Near 4.27 GHz at tt the window held one median step (32.5 mV) and the
       spread's swing (23.6 mV). The carry from band 127 to 128 is worth about
       65 mV at 3σ, so after a step up C1 lands below the lower threshold, the
       band steps back, and clk_out hops by 1.4 % every profile period.
     - severe
     - The window is sized from the largest step of the corner's band table at
       3σ, a carry counting twice, plus the spread's swing and the comparator's
       error, about 100 mV at ss_hot, and lies inside vset's span.
     - Model and logic-bench cases with a carry of two steps inside the window
       and the spread on: no band change back and forth over ten profile
       periods.
     - Met by ``track_carry`` (no reversal over ten profile periods, model).
       The model bench's carry case gives no reversal at tt, ss_hot and
       ff_cold (row ``carry_chatter``, model with the band table measured on
       the schematic), nor at 0.30 fF of wire a net (``make wire-margins``).
   * - AR2
     - The CPU budget summed to 268 core-minutes, with the faults counted at
       every corner, which takes 134 minutes on a two-core CI machine against
       120.
     - severe
     - Budgets cut bench by bench to 196 core-minutes in all. Band tables at
       the ends of the ranges, doubled wire loads and the crossings are make
       targets. Circuit faults are planted in the shortest benches. .ci/run
       prints each bench's CPU minutes and the total.
     - .ci/run's CPU table, recorded in the datasheet at each landing.
     - Open: the clean CI run of the datasheet, section 10.2, printed 176.98
       core-minutes for the benches, the flow's 28.48 among them, and the
       faults' reruns took 23.32 more (the datasheet, section 10.1), so the
       whole of CI comes to about 200 with the model's builds and the tests.
       The divider, model, dcc, dco and flow benches and the faults are over
       their own budgets there. The same benches took about 40 % less CPU
       time in the clean CI run before, on a machine of the same kind.
   * - AR3
     - At ss_hot, with a 6-bit vset of 3.65 mV steps, the mean of two
       offset-cancelled codes can lie half a step (2.7 mV) low, and at N = 17.6
       the MASH leaves 2 to 3 mV rms on vctrl where vcomp samples it. With 87
       to 247 ns of preset settling the relock sum also broke the 0.5 µs
       stretch row.
     - major
     - vset has 8 bits and a step of 1 mV or less. vcomp senses the C1 node,
       which the filter brings out. vset holds the filter through standby, so
       wake waits for no preset settling.
     - Filter bench restore error at 3σ over seeds at every corner. Model
       relock cases at N = 12.8, 16 and 17.6 with the MASH running.
     - Met by the filter bench at every corner: restore error at most 1.40 mV
       at 3σ, vset step at most 0.980 mV, span rows met (schematic). Model
       relock met at every corner, 826.7 ns at worst (ss_hot, model bench).
       The 0.5 µs stretch row is missed at tt (604.7 ns) and ss_hot, and met
       at ff_cold (385.5 ns), because the wake trim is a whole number of
       oscillator cycles (design notes, section 13.6).
   * - AR4
     - At ff_cold and 4.4 GHz with the spread on, a band step up adds 40 MHz
       (up to 4.48 GHz at a 3σ carry) for about 90 ns, so a down-spread clock
       runs 1 % above its programmed frequency.
     - major
     - A band step is frequency-neutral. On the reference edge that changes the
       band the filter moves by the step's equivalent in vctrl.
     - A model row of the project's own: the largest rise of the output above
       its programmed frequency over any reference cycle during the supply
       ramp, at most 0.1 %.
     - Logic-bench cases met by ``track_supply_down`` and
       ``track_supply_up`` (0.045 and 0.016 %, model). Row ``track_rise`` of
       the model bench is met at ff_cold (0.076 %) and open at tt (0.1002 %)
       and ss_hot (0.115 %), where the measured band steps run from 16.8 to
       23.0 MHz and the step logic takes bit 2 for a carry bit (model, design
       notes, section 14.7). At doubled wire loads it is 0.190, 0.231 and
       0.112 % at tt, ss_hot and ff_cold (``make wire-margins``, run
       ``build/wire-a``, model). The row bounds the rise only, and the fall at
       a step is open under LR6.
   * - AR5
     - vcomp fired twice every 64 cycles, so its kick made lines every 3.9 MHz,
       at the loop bandwidth where the loop does not suppress them, about
       −35 dBc and 1 ps rms, with no term in the jitter estimate.
     - moderate
     - Tracking checks every 512 cycles (lines at 0.49 MHz, inside the
       bandwidth), vcomp senses C1, and the kick is measured and added to the
       jitter estimate as a term of its own.
     - Pump bench with the comparator firing at the tracking rate, and the kick
       term in the model's jitter report.
     - The logic checks every 512 cycles, and the kick is a term of the model's
       jitter (``jitter_kick_ps``). The filter bench's kick run gave a net
       0.49 to 2.74 fC a firing in the model bench's runs of the design notes,
       section 14 (schematic). At ss_hot the kick term is 0.10 ps of the
       2.06 ps estimate (model bench). The pump bench case is not built yet.
       The kick's firing pattern and its place in the estimate are open under
       LR4 and MR1.

4. Review of the built logic, model and benches
===============================================

Once the logic, the model and the corrector had landed, they were reviewed by
reviewers who had no part in them. The RTL, the model and its tests, and the
benches and documents were read against the specification and the plan, and
cases were worked through them. The logic findings were reproduced in Icarus
Verilog with stand-in loops. Each finding was checked, and the plan's rules
for band tracking and for the model were corrected where the plan itself was
at fault. No requirement or limit was eased. Most of these fixes are not in
the design yet, and the status of each gives what the project does today.

The table below lists the findings of this review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - LR1
     - Under steady drift in lock the deciding check is a full measure. The
       step then takes 6 + 1 + 32 + 256 cycles and a measure after its
       settle, which counts as no check, and LOCKED is entered again with a
       295-cycle timer. A band step follows at best every 1326 cycles
       (5.3 µs), slower than the 5 µs a band of the fastest drift. Over 20
       bands in 100 µs C1 ends 95 mV from the middle, 45 mV outside the
       window, and over 23 bands 155 mV, outside the V-to-I's window. The
       logic bench ramps the supply at tt only, about 11.5 bands.
     - severe
     - Tracking keeps up with 1.5 times the fastest drift measured at any
       corner or range end, a step every 3.3 µs or less at steady drift,
       because a measure beyond the threshold after a step counts as the
       first of the two checks.
     - Logic-bench supply ramps on the ss_hot and range-end tables and at 1.5
       times the fastest drift: no loss of lock, C1 inside the window.
     - Open. The measure after a step's settle still counts as no check, so
       under steady drift the sequencer steps the band no more often than
       about once in 1300 cycles. The logic bench ramps the supply on the tt test file
       only (``track_supply_down`` and ``track_supply_up``). The model bench
       ramps it over 100 µs at each corner with the drift measured there and
       loses no lock (row ``track_losses``), which is not 1.5 times the
       fastest drift.
   * - LR2
     - The spread runs at N = 16.000 and its depth is rewritten from 0.25 to
       0.5 % through the register bus on the falling side. The fall takes
       the new step from an offset built up with the old one, the offset
       goes negative, and the MASH word reaches 16.0387, 0.24 % above the
       programmed ratio, for up to half a profile period. A lower depth
       makes the frequency jump in one cycle instead.
     - severe
     - Depth and period are held in shadow registers and take effect at the
       profile's top (position 0).
     - Testbench that rewrites the depth up and down on both slopes: the
       word never exceeds the ratio and never jumps by more than one step.
       Logic-bench register-write case with the spread on.
     - Open. ``spread_profile`` takes the new step and half period with
       every word it loads, at any point of the triangle. No testbench
       rewrites the depth with the spread running, and ``writes_locked``
       writes the spread and profile registers with the spread off.
   * - LR3
     - A register write in the four cycles of ARM_HOLD arms the wake hold
       again. At wake the fb side takes the stale armed word and the MASH
       holds for four counts instead of one, about 3 ns of phase against a
       wake budget of 50 ps. The comment at the word handshake promises a
       guard that the code lacks.
     - major
     - Standby is entered only once the last word sent has been
       acknowledged, or word writes are frozen from ARM_HOLD until wake.
     - Testbench with a write in ARM_HOLD: exactly one held count after
       wake. Logic-bench standby case with a write at entry.
     - Open. PARK still goes to STANDBY when its four-cycle timer ends,
       whatever the handshake, and words are still sent in PARK.
       Neither ``sequencer_tb`` nor ``standby_wake`` writes a register
       during standby entry.
   * - LR4
     - A check after one beyond the window, and each of the three measures
       around a step, runs a full offset-cancelled search: 16 firings 28 ns
       apart, up to 30 in one 512-cycle window, with lines near 35.7 MHz,
       beyond the loop bandwidth. The model fires its kick only at cycles 0
       and 6 of every 512, so its kick term falls short.
     - major
     - Tracking uses single compares against the window codes, two firings a
       check. The model takes the firing pattern from the Verilated logic.
     - Pump bench case with the comparator firing at the tracking rate
       (AR5). Model kick figure from the logic's own firing.
     - Open. The sequencer still measures C1 in full by successive
       approximation after a check beyond the window and around each step
       (the datasheet, section 8.4). The model's kick term fires at cycles 0
       and 6 of every 512 from fixed controls. The pump bench case is not
       built yet.
   * - LR5
     - The logic bench draws the order of a ref and fb edge pair but takes
       every bit of a bus at once, and its modulus check is a bound that
       admits a torn 16.99 word. DR2's check that no modulus appears that
       the MASH did not send cannot fail.
     - moderate
     - A check that the crossing word holds still from toggle to
       acknowledgement, or synchroniser first stages drawn bit by bit.
     - Logic testbench whose tearing case fails on a patched copy without
       the handshake.
     - Open. The model draws the order of each coincident edge pair only,
       ``fb_swept`` checks the moduli against the lowest and highest ratio
       written, and no testbench checks the word across the handshake.
   * - LR6
     - In the model bench's supply ramp with tracking on, every band step
       dips the output 0.60 to 0.71 % below its programmed frequency for a
       reference cycle and moves the phase by 228 to 297 ps, about one
       output period, at tt, ss_hot and ff_cold, while ``track_rise`` passes
       or nearly passes. The step's compensation is biased low, and the row
       bounded the rise only.
     - major
     - A band step keeps the output within 0.1 % of its programmed frequency
       both ways, from the measured equivalent of each transition.
     - Model rows ``track_rise`` and a new row of the project's own,
       ``track_fall`` (at most 0.1 %), with the phase excursion printed, at
       the three corners. Figures at doubled wire loads and the range ends
       recorded.
     - Open. A band step only ever lowers the output while the filter moves
       (the datasheet, section 8.4). The model bench prints
       ``track_fall_pct`` and ``track_excursion_ps``, and no row holds them.
   * - BR1
     - ``ref_spur`` reads the worst of eight seeds from a deck that holds
       vctrl with an ideal source and multiplies the pump's current tone by
       an analytic filter impedance. The run on the real filter gives only a
       nominal figure that no row reads.
     - major
     - Every seed runs on the filter subcircuit with the V-to-I and vcomp on
       vctrl and c1, and no source on vctrl.
     - pump bench, eight seeds, each on the real filter.
     - Open. ``ref_spur`` (−101.0 dBc at ss_hot, schematic) is still read
       from the seeds' held-vctrl runs through an impedance computed from
       R1, C1 and C2. The run on the filter gives ``ref_spur_nominal_dbc``,
       which no row reads.
   * - BR2
     - ``dcc_offset`` comes from a deck in which ideal amplifiers drive out
       and outb in place of the buffer, and a source holds vskew.
     - moderate
     - The offset is taken from a run with the buffer driving the corrector
       and vskew free.
     - dcc bench, 10 seeds.
     - Open. The dcc bench's offset deck still drives out and outb from
       controlled sources about vdd/2 and holds vskew with a source, which
       gives 2.95 to 3.00 mV σ (schematic). The duty rows, which close each
       seed's loop around the buffer, are met.
   * - MR1
     - ``jitter_ps`` adds the comparator's kick, the lag of a noiseless run,
       into the random jitter estimate. No test covers the jitter terms, so
       a wrong transfer squared would pass.
     - major
     - ``jitter_ps`` is the random estimate alone. The kick is a
       deterministic figure of its own, with its spur. Each term has a
       known-answer test against its closed form.
     - Model tests with each term within 1 % of its closed form on the
       ss_hot case file, and noise rows that do not cover 10 kHz to 100 MHz
       refused.
     - Open. ``jitter_ps`` still adds the kick in power to the random terms
       (0.10 ps of the 2.06 ps at ss_hot, model bench). The model's tests
       check the integration of known spectra and the kick's scaling with
       its charge, and no term against its closed form. The jitter case
       refuses noise rows that do not reach 10 kHz and 100 MHz, and no test
       checks that refusal.
   * - MR2
     - The worst pick of the spread deviation is tested with {0.45, 0.52},
       where the value farthest from 0.5 is also the smallest. The
       spectral-peak test expects a peak 13.0 ± 0.7 dB below the carrier
       where the algorithm's own answer is 12.33 dB. The spread rows run at N = 16 and 13 only, while
       12.8 gives the worst reduction.
     - moderate
     - Unequal values in both orders with the farthest value the largest,
       the known answer to ±0.05 dB with a check at half the depth, and
       spread rows at N = 12.8, 16 and 17.6.
     - Model tests and the model bench.
     - Open. ``worst_either_order`` still picks from {0.45, 0.52},
       ``spectral_peak_carrier_and_spread`` still allows ±0.7 dB about
       −13.0 dB, and the model's rows case runs the spread at N = 16 and 13.

5. Reading of the datasheet
===========================

The datasheet's register map was read against the model's register
settings. The table below lists the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DS1
     - The datasheet gave icp only as its reset value, 8, so a user keeps a
       wider loop at 3.2 GHz than the bandwidth rows were judged with.
     - moderate
     - State icp at N/2 rounded.
     - Datasheet, sections 3.4, 4 and 9.2.
     - Met.
