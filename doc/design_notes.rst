.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=======================
beatspread design notes
=======================

Each note below is a failure met while the blocks and benches were built,
with its cause and the fix taken. Figures are from schematic (transistor)
runs of the named bench unless a note says otherwise.

1. Kit tables
=============

1.1 Stacks with every device off
   At ff_cold the operating point of a stack whose devices were all off
   failed gmin and source stepping, because its inner nodes carried only
   leakage. The gate sweeps and the gate ramp of ``kit_mos`` now run down
   from vdd, so each analysis starts with the devices on. At ff_cold the
   bench still falls back to a transient operating point at low VGS.

1.2 Leakage floor at −40 °C
   At ff_cold both drain voltages give the same leakage near VGS = 0, so gds
   was zero and the gm/gds curve stopped the run. gds is floored at 1 fS in
   that plotting curve only. No table uses that region.

1.3 Delay balance at ss_hot
   In a chain of equal inverters at ss_hot the rising delay stays below the
   falling one for every p:n ratio from 0.5 to 1.75, because the input slew
   dominates. The balanced ratio is therefore defined by equal 20 to 80 %
   edges.

1.4 Stale measure values
   In a .control block a failed measure leaves the last value in a reused
   vector. Each result now has its own vector and is printed, so a failed
   measure leaves its name missing and the generator fails.

2. Detector
===========

2.1 Reset pulse too long
   The first reset path had single-fin stages, and the 0.15 fF wire load on
   each net outweighed the gate load, giving 83 ps at tt against 40 to
   80 ps. Three- and four-fin stages with fewer, deeper stacks bring it to
   54 ps, and doubling the wire load now adds 4 to 9 ps.

2.2 Delay spread over corners
   rvt delay moves by 1.74 times between ss_hot and ff_cold, which barely
   fits a 2:1 window. The detector is slvt throughout (1.55 times).

2.3 up leading upb
   The pass gate for the true output was faster than the inverter that made
   the complement. A single-fin pass gate against a six-fin driver keeps the
   skew under 1 ps into the pump's switches.

2.4 Stacked rvt chains at ff below −20 °C
   A chain of stacked rvt inverters found no operating point at ff below
   about −20 °C. The slvt detector converges at every corner with no extra
   option.

2.5 Time step of the transfer measurement
   At a 2 and 4 ps maximum step the step error alone added 5.5 and 9 % to
   the gain at ±5 ps of phase error, and ngspice wrote repeated time points.
   The bench keeps a 1 ps maximum step and resamples with ``linearize``.

3. Charge pump
==============

3.1 Mirrored cascodes missed the match
   Self-biased cascodes with plain mirrors gave 6.4 to 9.3 % up/down mismatch
   at ss_hot. The up cascode runs out of headroom at 0.45 V, the down one at
   0.20 V, and the cascodes' output resistance moves each side by about 2 %
   per 100 mV with opposite signs. The down current is now servoed from a
   one-eighth replica whose middle node is held at vctrl, and the worst case
   is 1.7 %.

3.2 Replica amplifier at low vctrl
   With rvt sources the amplifier's output device sat in triode at vctrl
   0.20 V (45 mV offset, 2.5 % mismatch at ss_hot). lvt sources lower the
   gate bias to about 0.27 V.

3.3 Floating nodes in standby
   Pulling the bias lines to the rails in standby left stacks floating, and
   ngspice found no operating point at ff_cold with en low. Only the output
   cascode gates now switch, so bias, replica and follower stay on. This also
   resumes pulses in the first cycle after wake.

3.4 Code 0
   At code 0 the reference chain carries no current and had no operating
   point at ff_cold. A 1 GΩ bleed on the reference node fixes it (0.3 nA).

3.5 Replica switch ratio
   Twelve-fin main switches against a one-fin replica gave 5.9 % mismatch at
   ss_hot. The ratio is kept at 8:1.

3.6 Random mismatch (open)
   Over 10 fixed seeds at tt with 15 mV/√fin on every device, the up/down
   mismatch had a mean of −5 % and a σ of 25 %, and Icp spread from 18 to
   50 µA. The replica and the references run in weak inversion, which the
   headroom forces. This is a scratch run outside the ``pump`` bench and no
   row covers it yet. The fix is a servo around the output devices
   themselves or much larger references.

4. Bias and buffer
==================

4.1 Operating point at ff_cold
   Runs at −40 °C with stacked devices off diverged. The bias now defines
   every node with en low, and its benches set ``rshunt=1e10``. With en high
   it converges at ff_cold without the shunt.

4.2 Charge tolerance
   ngspice's default chgtol (10 fC) exceeds the charge of a whole node here,
   which gave "timestep too small" at an en edge. Benches set
   ``chgtol=1e-18``.

4.3 Rounded source times
   A PWL source written with four significant digits made a vertical step
   that stopped the run. Times are written in ns with four decimals.

4.4 Current mismatch
   The first bias had 7.8 % σ of Icp from a PMOS mirror and mirrors without
   degeneration. Removing the PMOS mirror, 60 mV of source degeneration and
   twice the fins bring it to 2.4 % (30 seeds, scratch run).

4.5 Slow start-up when cold
   The first start-up let go at a fixed bias voltage, so ss at −40 °C took
   193 ns. A sense leg that compares currents, with slvt followers, brings
   it to 58 ns.

4.6 Supply current with en low
   One version drew 25 µA with en low because the amplifier's load fought
   the pull-down. The amplifier's output and the reference are now pulled
   to the rails when off.

4.7 Skew range of the buffer
   A two-fin fixed pair in the skew stage gave only ±1.6 % of duty. A
   one-fin fixed pair with 12/10-fin control branches gives about ±6 %.

5. Modulator and phase-domain element
=====================================

5.1 Co-simulation hang
   Given a missing or garbled compiled model, ngspice's d_cosim hung in about
   half the runs. Every deck is preceded by a probe that runs the model alone
   and raises unless it answers.

5.2 Missed edges of a smooth waveform
   A B-source fb waveform driven by the integrated phase had its edges
   stepped over by truncation-error control (errors up to 640 ps). The edges
   now come from an XSPICE square oscillator driven through d_dt, which puts
   a time point on each one.

5.3 d_osc with a moving input
   d_osc drifted about 0.02 cycles over a 400 MHz ramp of its input. d_dt of
   the phase into square is exact.

5.4 Power of a negative base
   ngspice evaluates x^y of a negative x as |x|^y, so the odd term of the
   cubic fit had the wrong sign below its centre (0.37 % of frequency). The
   curve is written as products, and a test point sits below the centre.

5.5 Rate pulses through dac_bridge
   dac_bridge sets no breakpoint at the end of its ramp, so E entered as a
   rate pulse was off by up to 4·10⁻⁴ cycles. E enters as a level through the
   d_dt difference instead.

5.6 Charge tolerance at the fb pin
   The default chgtol left the RC edge at the fb pin unresolved (0.5 ps).
   The element's decks use ``chgtol=1e-18``.

5.7 adc_bridge threshold
   adc_bridge could fire partway up the 1 ps square ramp (0.2 ps jitter).
   Its threshold is 0.99, and its fixed 2 ps is taken off the divider delay.

5.8 Step function at zero
   u(0) is 0.5 in a B-source, so the operating point put 4·10¹¹ V on the
   integrator. The source is gated with (time > 0).

5.9 A first-order modulator passed
   The range and sum checks of the first modulator test passed a first-order
   modulator. The running sum of the error is now held to (−1, 0].

5.10 Case file read
   A binary line in the case file silently ended the list, and a trace
   argument was parsed by ngspice as an expression. Both are now explicit.

5.11 Bench options
   A bench that left ngspice's default charge tolerance could not resolve
   the element's fb edge, and one that wrote times to eight digits gave
   repeated time stamps. Benches set ``chgtol=1e-18`` and print times to
   fifteen digits.

6. Output buffer and its gate
=============================

6.1 Runts from a single gating latch
   A single clock-gating latch in front of the skew stage let its output
   sit near mid-rail for about 80 ps when en changed at the latch's
   decision point, and pulses of 58 to 92 ps came out against a 91 ps
   minimum. The latch settled while the clock was high. A synchronising
   latch now sits in front and settles during the low half, and no runt is
   left at any corner (rows ``gate_runts`` and ``gate_hold``).

6.2 Synchronising latch too slow at ss_hot
   In rvt, closing on the fall of its gated copy, the synchronising latch had
   a regeneration time constant of 4.2 to 4.6 ps and gave a 91.6 ps pulse at
   ss_hot. It now closes on the fall of in, which gains two stage delays, is
   slvt, and has three-fin clocked feedback and four-fin loop inverters. It
   resolves in 42 ps at tt and 62 ps at ss_hot, within the 114 ps half
   period.

6.3 Bench times
   The bench's bisection of en's phase stalled while en's times were written
   to six digits, and at ss_hot four periods of en low left no whole gated
   period. Times are written to fifteen digits and en stays low for five
   periods.

6.4 Open points
   The gate raises the load on tap_buf to eleven fins, so the oscillator's
   dummy taps must match it. The sequencer must lower en at least two
   oscillator cycles before it stops the ring.

7. Divider
==========

7.1 Range extension
   OR-ing mod4 low into the third cell's modulus input miscounted whenever
   mod4 changed every period (73 of 200 periods wrong in an event model).
   While mod4 is low the top cell is now parked in its "10" state with its
   modulus output high, deciding on the same edge that takes mod3. The
   divider bench counts every modulus 8 to 31 and 11 to 19 changing every
   period with no error at the three corners.

7.2 Time step on the kit
   At a 5 to 10 ps maximum step, runs ended in "timestep too small" with NaN
   at clock edges. After a failed Newton step ngspice restarts from the
   failed solution, from which the kit's devices do not recover. Benches use
   a 2.5 ps maximum step, and every bench node carries a load (an unloaded
   inverter output ran to 14 V).

7.3 Start-up at ff_cold
   The operating point failed with NaN because the flip-flops' dynamic
   nodes float. The divider bench starts with uic under a 100 ps supply
   ramp with reset held.

7.4 Co-simulation defaults
   d_cosim's output delay defaults to 1 ns, and a wrong ``sim_args`` name
   only warns while the outputs sit at 0. The delay is set in every deck,
   and the bench fails on those messages.

7.5 Oscillator start
   With en high from t = 0, the oscillator-driven run did not finish after
   13 minutes of CPU; the cause was not found. en rises at 0.2 ns.

7.6 Run time
   The divider bench took 8.4 to 9.8 CPU minutes a corner on an idle
   machine, against a budget of 4. Nearly all of it is the kit's device
   evaluation (92 % of the oscillator deck's analysis time), and the
   oscillator deck, with 555 devices at about four Newton iterations a step,
   took two thirds. The steps that changed the time are listed below, each
   tried alone at tt. CPU times come from runs on a shared machine with a
   load of 4 to 14, so the Newton iteration counts are the firmer measure.

   ===============================  ==========================  ============================
   Change                           Before, after               Result
   ===============================  ==========================  ============================
   ``klu``                          factor and solve 5 % of     kept, about 1 % faster
                                    the oscillator deck
   ``save`` of the probes only      overhead 16 % to 10 % of    kept
                                    device load time
   vntol, reltol, abstol looser     iterations −0.3 to −2.7 %   not kept
   5 ps step, trtol 1               power deck 30,465 to        delay 1.2 ps high, ring
                                    18,657 iterations           steps rejected (7.9)
   5 ps step, ``xtrtol=7``          oscillator 114,525 to       kept for the counts, top
                                    70,372 iterations,          band 0.4 % slow
                                    511 to 204 s
   Gear                             no fewer iterations         ring 1.8 % slow at 5 ps
   6 to 10 ps step                  stalls (7.7)                not kept
   ``chgtol=1e-18``                 power deck 1.7 times the    delay right (34.93 ps),
                                    iterations at 5 ps          not kept
   sine clock source                4.4 GHz deck 116,918 to     kept, delay +0.1 ps,
                                    97,757 iterations           power −0.06 %
   power case of two periods        20.2 to 12.2 ns run         kept, periods agree to
                                    at 4.0 GHz                  0.02 % after the first
   second 19 dropped                498 to 479 counted clock    kept
                                    periods a count case
   ===============================  ==========================  ============================

   The 4.0 GHz delay and power case keeps its own deck at a 2.5 ps step,
   because its delay reads 35.4 ps at 2.5 ps, 36.6 ps at 5 ps and 35.1 ps at
   1.25 ps. Folding it into the 4.4 GHz deck would have saved one start-up of
   about 4 ns but put the delay 1.6 ps high. The co-simulation itself costs
   little (under 1 % more steps from its breakpoints), but its XSPICE
   bridges lower trtol to 1. A shorter start-up was not taken. Reset is
   released 0.2 ns after the supply settles, and the first fb edge comes
   about 17 clock periods later at every frequency, so less than 1 % was to
   be had.

   The bench was then run once at each corner with ``signoff sim`` on this
   revision (schematic). Its figures are given in the table below.

   =========  ==========  ==========  =========  ======  =======  =============
   Corner     Delay (ps)  Power (mW)  f_top      Errors  CPU min  Count step
   =========  ==========  ==========  =========  ======  =======  =============
   tt         35.47       0.01656     7.400 GHz  0       4.95     5 ps
   ss_hot     47.60       0.01470     5.471 GHz  0       6.56     5 ps
   ff_cold    27.36       0.01988     9.407 GHz  0       6.62     3.5 ps
   =========  ==========  ==========  =========  ======  =======  =============

   The same decks gave 4.83 minutes at tt and 5.19 at ss_hot in an earlier
   run, and the 4.0 GHz case alone took 0.25 minutes there against 0.45
   here, so the machine's speed moved these times by up to a third. The
   budget of 4 minutes is still missed by 20 to 65 %. The oscillator deck
   takes two thirds of each run, and it cannot step faster than 5 ps (7.7)
   or shed devices, because its bias and V-to-I must stay transistors.

7.7 Newton stalls above 5 ps
   At a maximum step of 6 ps and more the runs stalled with "timestep too
   small" between 0.45 and 0.85 ns, at the first clock edges after reset,
   with klu, Gear, ``itl4=100``, ``gmin=1e-15`` or ``rshunt=1e9`` alike.
   With 2.5 ps steps forced through the first 2 ns, 7.5 ps stalled at
   2.24 ns. At ff_cold both count decks stalled at 5 ps (0.42 and 0.50 ns)
   and the 4.4 GHz deck at 4 ps (1.55 ns). The clock and the ring's taps
   switch 20 to 80 % in 3 to 4 ps, so one step takes a node across most of
   the supply, and after the failed Newton step ngspice starts the shorter
   step from the failed solution (7.2). The count decks try 5 ps, then
   3.5 ps, then 2.5 ps, and print a line for each step that stalled. A
   1-fin clock driver ran at 5 ps at ff_cold but was not taken, because it
   changes the stimulus.

7.8 Trapezoidal ringing at 1 ps
   The 4.0 GHz deck at a 1 ps maximum step stalled at 9.56 ns with trouble
   at the supply source, its current changing sign from step to step. Gear
   ran at 1 ps. No bench uses a 1 ps step, so nothing was changed.

7.9 Truncation error held off by the charge tolerance
   With ngspice's default chgtol the truncation error never limited the
   step in the divider decks, and the delay follows the maximum step alone.
   With ``chgtol=1e-18`` the delay is right at 5 ps but the run takes more
   iterations than at 2.5 ps without it. In the oscillator deck the ring's
   capacitors do set the truncation error, and with the trtol of 1 that the
   XSPICE bridges impose, 1,078 of 4,446 steps were rejected at 5 ps. The
   decks set ``xtrtol=7``, ngspice's default trtol.

7.10 Power window ends
   The mean power took the samples inside the window and divided by their
   span, so a window from one fb edge to the next dropped up to one step of
   each edge's charge. With one period it read 0.16 % low. The window's ends
   are now interpolated and its charge is integrated over the exact span.

7.11 Repeated times in wrdata files
   Decks with XSPICE parts solve again at each digital event, so a time can
   repeat in a wrdata file. The divider bench dropped the later rows into a
   copy file, while the loop bench kept the last row in memory. One reader
   now serves every bench and keeps the last row, which holds the solution
   after the event.

8. Filter, vset and vcomp
=========================

8.1 Switching edges
   The comparator's runs stopped on too small a time step at switching edges
   with a maximum step of 5 ps or more, and after an operating point with the
   latch metastable. Its benches set nodesets and retry at 3, 2 and 1 ps.

8.2 Decoder with floating stacks
   vset and the ten-seed comparator run found no operating point at ff_cold
   (the NAND3 decoder's stacked nodes float) and one run hung for
   17 minutes. Those runs set ``rshunt=1e10``.

8.3 Memory offset
   A NOR latch on the StrongARM outputs added +8 mV of offset. Identical
   inverters into a NAND latch bring the mean to −0.6 mV.

8.4 Kickback
   A 160-fin input pair stepped vctrl by 2 to 2.6 mV on each clock edge and
   shifted the offset through the vset node by more than 2 mV. Dummy gates on
   the inverted clock and vset's output capacitor equal to C2 bring it under
   1.7 mV at every corner.

8.5 Latch offset
   slvt inputs with a large tail and 1.25 mV from each latch PMOS gave 2.2
   to 3 mV σ. A 384-fin rvt pair with an 8-fin rvt tail gives 1.5 to
   1.85 mV σ over 10 seeds (``filter`` bench).

8.6 Offset search
   The bench's offset search refined its levels strictly inside the bracket
   and lost the bracket's ends. Its unit test caught it, and the search keeps
   them.

8.7 vset span follows the supply (open)
   The string runs from vdd to ground, so at ss_hot it spans only 0.187 to
   0.417 V, and a vctrl above 0.417 V cannot be stored. At ff_cold its
   bottom is 0.211 V. The item ``vset-span`` stays open.

9. Oscillator and V-to-I
========================

9.1 Aborted transients at high bands
   A 32-fin rvt select NAND, idle, floated its middle node and Newton ran to
   NaN for bands from 128 up. A small lvt NAND now drives two inverter
   drivers.

9.2 Select lines bouncing
   Two-fin drivers against the transmission gates' gate capacitance let the
   select lines bounce by 0.2 to 0.4 V. Drivers of a quarter of a gate's
   fins and 1 fF of decoupling per fin hold the ripple within ±4 mV.

9.3 Ring too fast, spread too wide
   A two-high lvt ring reached 14 GHz at band 255, and lvt and rvt spread
   2:1 over the corners. Three-high slvt stages with a node load reach
   5.39 GHz at ss_hot with a 2.1:1 step ratio between ff_cold and ss_hot.

9.4 MOS capacitors
   MOS capacitors with drains tied are undefined when off and stalled the
   operating point at ff_cold, and three-high lvt stacks failed there too.
   The node load is a metal capacitor of 140 fF × cscale, and the stacks are
   slvt, which leaks enough to define them.

9.5 Newton at the taps
   10:8 taps made 3 ps edges on which Newton stalled. 3:2 rvt taps give
   about 8 ps. The benches step at 4 ps with one rerun at 2.5 ps.

9.6 Stop state
   The stopped ring's operating point went to NaN in some runs at tt and
   always at −40 °C. Benches set ``rshunt=1e10`` and feed one converged stop
   state per run folder as nodesets.

9.7 V-to-I headroom
   A degenerated NMOS could not stay linear from vctrl 0.20 V at 0.665 V,
   so the V-to-I is a flipped follower. A 4-fin feedback device went into
   triode at 0.45 V, so it has 16 fins. The 100 fF bias capacitors took
   2.5 ns to settle after en, so the V-to-I stays on from power-up.

9.8 Gain out of proportion
   The first fine ring gave about 1.75 GHz/V at tt. It was rescaled to
   112-fin inverters with 56-fin starving devices, for 6.6 to 8.7 band steps
   of fine range (``dco`` bench).

9.9 Fine curve read before it settled
   After a 0.125 V step of vctrl at ss_hot the frequency was still 10 MHz
   short after the 2 ns that the fine curve allowed, since pfine settles
   with a time constant of about 1 ns (a 166 MHz pole). The curve now waits
   5 ns at each point, and the drift bench gives each vctrl point a run of
   its own.

9.10 Temperature card
   ``.options temp=`` after the corner's header was ignored, since the
   header's ``.temp`` wins. The drift bench sets a second ``.temp`` card,
   which takes effect.

9.11 Phase noise sized the ring (review finding DR8)
   ``make dco-noise`` at ss_hot, band 170 at 4.010 GHz and 4.33 mW, gives
   L(1 MHz) = −92.6 dBc/Hz and a figure of merit of −158.3 dBc/Hz (24 charge
   kicks of 10 fC for the impulse sensitivity, .noise at 24 bias points,
   schematic). This is 5.6 dB inside the −87 dBc/Hz that the jitter budget
   needs, so the ring's power was kept.

10. Reference spur
==================

10.1 Ripple read from the bench's own staircase
   A single fb correction left 13.6 to 18 aC per cycle on the filter, and
   the 250 MHz part of that staircase dominated the tone (−105 and
   −100 dBc). The tone is now read where the net charge per cycle is zero,
   interpolated between two runs.

10.2 Singular matrix in the fine ring's load
   Load devices with drain, source and body on one rail gave a singular
   matrix. In the pump bench their drains go to the opposite rail.

10.3 Open points
   The pump bench runs no mismatch seeds, and the spur uses the Kvco of the
   DC fine curve.

11. Closed loop
===============

11.1 Operating point with the buffer
   From zero the whole loop's operating point did not converge with the
   buffer's latches behind the stopped ring's tap, and its nodes ended in
   NaN. The loop bench first solves it with the buffer's input on a source
   at the tap's stop level, and feeds those voltages as nodesets.

11.2 Truncation-error tolerance with event-driven parts
   ngspice sets trtol to 1 when a deck holds event-driven parts. The
   transistor run sets it back to 7 and takes a third of the steps. The
   settling run keeps 1, because at 7 Newton stalls on its first fb edge.

11.3 Relative tolerance
   A run at reltol 1e-3 and chgtol 1e-19 gave phase errors within 0.06 ps of
   the bench's setting (reltol 1e-2, chgtol 1e-18) over 60 cycles, at three
   times the cost.

11.4 Settling run too short
   At 125 reference cycles the tt settling run read 8.0 ps against the 10 ps
   row and still moved 1.8 ps between its last two decades, because the
   filter's zero at 0.70 MHz leaves a tail of about 230 ns. The run is now
   200 cycles (800 ns), and reads 2.2, 4.2 and 1.2 ps at tt, ss_hot and
   ff_cold.

11.5 Element fit bent by the V-to-I's cut-off
   At ff_cold nfine falls from 0.208 to 0.122 V as vctrl goes from 0.20 to
   0.15 V, because the V-to-I nears cut-off. A cubic fitted over 0.15 to
   0.50 V missed the fine curve by 2.8 MHz inside the window, against the
   bench's own 1 MHz limit. The fits now start at 0.20 V (0.14 MHz at
   ff_cold), and the bench fails if vctrl leaves the fitted span during the
   settling run. It stayed within 0.318 to 0.328 V at ff_cold.

11.6 Sign of a correction near zero phase error (open)
   At ff_cold the transistor run started 13.0 ps behind and drifted through
   zero, because the preset code leaves the ring about 0.1 % off. In the
   cycle at +0.45 ps the net charge was −0.013 fC, and the row
   ``lock_sign`` reads one wrong cycle there. Over the other cycles the
   charge follows 46.7 µA times the error within 0.03 fC, so the loop's
   zero-charge point lies near +0.7 ps, where the detector's inputs are
   judged at vdd/2. The pump bench, with other edge rates into the
   detector, puts it at −2.8 ps. A sign taken from an error inside that
   offset does not tell the loop's direction. The bench still counts it,
   and the row stays open at ff_cold until the bench judges each cycle
   against an offset measured at the corner, or the run starts far enough
   from lock that it never crosses zero.
