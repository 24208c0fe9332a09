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

Status gives what the project holds on 2026-12-22. A finding whose covering
case exists and passes is met by the run named, one whose case exists and
fails is open with its figure, and a covering run that does not exist yet is
marked *not built yet*. Schematic figures come from the runs of the
datasheet, section 10.2, and from a run of the ``filter`` bench at each corner
on this revision. Logic-bench figures (cases named in code type) come from
the model with the Verilated logic on the model's test parameter file at tt
(the datasheet, section 9.7). They show the logic's behaviour and are not a
corner's characterised figures. No figure comes from an extracted layout.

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
       LSB, moduli 14 to 17 and 11 to 14, model). Model spread rows not built
       yet, for want of the model bench.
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
     - Met by ``fb_0.50``, ``fb_0.99``, ``fb_1.01``, ``fb_1.50`` and
       ``fb_swept`` (no false loss in 10,000 windows, count error at most 1, no
       stray modulus, model). Edges within 5 ps reach the logic in a drawn
       order, so the one changing Gray bit is taken old or new. The flow is not
       built yet.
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
       ff_cold, schematic). Cold starts at 3.2, 4.0 and 4.4 GHz met by the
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
       fb-domain timing waits for the flow, not built yet.
   * - DR6
     - Standby floats the filter, which leaks out of the window in 1 s, and a
       wake phase error of 400 ps takes about 1 µs to settle.
     - major
     - Standby stores the filter as a vset code found with vcomp, wake restores
       vctrl and the C1 node and releases the divider on the same reference
       edge as the ring.
     - Model relock at every corner. One transistor run of the wake latency.
     - Standby and wake met by ``standby_wake`` (model). Relock met at every
       corner, 844.2 ns at worst (ss_hot, model bench). The ring's start
       latency from en is a transistor run of the model bench at each corner
       and goes into the model's relock.
   * - DR7
     - The loop bench as first planned took about 45 min a corner, over the
       30-minute limit, with no time for the faults.
     - major
     - One phase-domain element that emits only fb edges, one settling run for
       both step responses, characterisation of the visited bands only.
     - Run times of every bench at every corner, recorded in the datasheet.
     - Met: in the clean CI run of 2026-12-22 the loop bench took 15.4 to
       18.0 CPU minutes a corner with both step responses, the model and two
       transistor runs, and the whole CI run about 26 minutes on eight
       cores. Every bench's times are in the datasheet, section 10.1.
   * - DR8
     - The jitter budget needs L(1 MHz) ≤ −87 dBc/Hz from a three-stage ring at
       ss_hot, near the limit of such rings at 3 mW.
     - major
     - The ring's power is sized from its noise, up to 9 mW.
     - ``make dco-noise``: impulse sensitivity and .noise of the ring at
       ss_hot, recorded in the design notes.
     - Met on the schematic: −92.6 dBc/Hz at 4.33 mW (``dco_noise``, ss_hot).
   * - DR9
     - 15 mV of ripple at 600 MHz/V gives −34.9 dBc of reference spur, and
       −33.3 dBc at ff_cold.
     - minor
     - At most 8.8 mV of ripple at 1.2 times the nominal Kvco, budget 5 mV.
     - Pump bench at every corner with the measured Kvco.
     - Met by the pump bench at every corner: −101.0 dBc at ss_hot for the
       worst of eight mismatch seeds, where the filter's leakage sets the
       spur, and an up/down mismatch of 1.88 to 2.49 % σ against 5 % (row
       ``pump_mismatch``, schematic).
   * - DR10
     - A 20-fin input pair and the load mirror give 6.7 mV σ of offset in the
       corrector, 1.5 % of duty at 3σ.
     - minor
     - Offset within 4.7 mV σ, pairs and loads of 40 fins or more.
     - Corrector bench with 10 seeds, 100-seed make target.
     - Met by the ``dcc`` bench at every corner: 2.98, 3.00 and 2.95 mV σ
       over 10 seeds at tt, ss_hot and ff_cold, with 64-fin input devices
       and degenerated mirrors of two 40-fin devices in series (row
       ``dcc_offset``, schematic). The settled duty stays within 49.61 to
       50.37 % over the seeds and both input duties, and over 100 seeds at
       ss_hot the 3σ duty error is 0.83 % (``make dcc-seeds``, outside
       CI).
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
       at each corner with the ring's drift measured there: no loss at any
       corner, but the largest rise at a band step is 0.113 % at ss_hot
       against 0.1 % (row ``track_rise``, open, model).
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
       Relock from the wake request is met at every corner: 604.9, 844.2 and
       385.7 ns at tt, ss_hot and ff_cold against 1 µs (model bench, model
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
       from its settled value (schematic).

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
       the schematic).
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
     - Met for the benches built so far: the clean CI run of 2026-12-22
       printed 100.7 core-minutes for the benches (datasheet, section 10.1),
       and building and testing the model adds about 3. The divider bench is
       over its budget of 4 at ss_hot and ff_cold (4.04 and 4.37) and the
       model bench over about 5 at ss_hot (5.70). The corrector, the flow and
       the faults are not built and not counted yet.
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
       relock met at every corner, 844.2 ns at worst (ss_hot, model bench).
       The 0.5 µs stretch row is missed at tt (604.9 ns) and ss_hot, and met
       at ff_cold (385.7 ns).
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
     - Met by ``track_supply_down`` and ``track_supply_up`` (0.045 and 0.016 %,
       model). Row ``track_rise`` of the model bench is met at tt (0.098 %)
       and ff_cold (0.075 %) and open at ss_hot (0.113 %), where the measured
       band steps are uneven and the step logic takes bit 2 for a carry bit
       (model).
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
       jitter (``jitter_kick_ps``). The filter bench measures a net 0.49 to
       2.74 fC a firing (schematic), and at ss_hot the kick term is 0.10 ps of
       the 2.29 ps estimate (model bench). The pump bench case is not built
       yet.
