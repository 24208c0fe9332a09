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
   ss_hot. The switches keep the ratio of the sources, now 1:1 (note 3.6).

3.6 Random mismatch (fixed)
   Over 10 fixed seeds at tt with 15 mV/√fin on every device, the first cut
   had a mean up/down mismatch of −5 % and a σ of 25 %, and Icp spread from
   18 to 50 µA (a scratch run of operating points). The match rests on four
   current sources, the up and down outputs and their one-eighth replicas,
   and the replicas had 3 fins. A one-σ offset on one device moved the
   match by 15.5 % (Nrdn1), 8.6 % (Nrup1) and 5.0 % (Ndn1) at tt. The
   window leaves these devices about 60 mV, so they run in weak inversion,
   where the current follows the threshold at up to 3.2 %/mV (nmos stack,
   ff_cold), and only area lowers the error. A 1.1 kΩ source resistor on
   stacks of 96 fins cut the σ from 3.3 to 2.0 % at ss_hot (20 seeds), but
   took 40 mV of headroom, tripled the nominal mismatch at the window's
   ends there (2.7 %) and gave no operating point at ff_cold, so it was not
   kept.

   The replica is now full size, and each of the four sources is a stack of
   four devices of 192 fins (0.54 mV σ). The cascodes have 96 fins, the
   replica's switches match the outputs', and Npref follows Nup1 at a
   quarter. The ``pump`` bench's eight seeds give the figures below, from
   one ``signoff sim`` run at each corner (schematic). The nominal mismatch
   over the window fell from 1.7 % to 0.4 % at ss_hot. The worst spur at
   ss_hot is set by the filter's leakage (note 10.4), not by the seeds.

   =========  ===========  ===========  ======  ==============  =======
   Corner     Mismatch σ   Mean         Icp σ   Worst spur      CPU min
   =========  ===========  ===========  ======  ==============  =======
   tt         2.19 %       −0.53 %      12.3 %  −111.3 dBc      2.48
   ss_hot     1.88 %       −0.50 %      8.8 %   −101.0 dBc      2.14
   ff_cold    2.49 %       −0.66 %      15.9 %  −111.3 dBc      3.19
   =========  ===========  ===========  ======  ==============  =======

   Twenty seeds in a scratch run of operating points gave 2.6, 2.1 and
   3.2 % σ at tt, ss_hot and ff_cold. The pump's forced leakage (en low, an
   input stuck high) grew with the cascodes, from 47 to 188 nA at ss_hot.
   With both inputs low, as the detector holds them in standby, it is
   0.04 nA.

3.7 Icp spread of the code mirror (open)
   Nnref1 and Ncopy1 set Icp but not the match, and at 6 fins each moved
   Icp by 10 % a σ. They are now stacks of four of 24 fins. What is left
   comes mostly from the code mirror, Nin1 against the code units (9 and
   7 % a σ at tt), and the seeds' Icp σ is 8.8 to 15.9 %. Stacking the code
   bank alike would add 12 devices and a matching input stack. The loop's
   bandwidth and phase margin under this spread are not checked yet.

3.8 Operating points of the seeds
   Every operating point of the pump and bias took 5,000 to 8,000 Newton
   iterations through gmin stepping. A deck with two copies, one with up
   on and one with dn on, failed at tt (seed 3) from the nominal node
   voltages and again without them, after 98 s, though gmin=1e-10 made it
   converge. The seeds now run one copy a deck from the idle circuit's node
   voltages, with dn on and with both outputs on, which takes 10 to 30
   iterations (some seeds at ff_cold still step gmin). Up alone is not
   taken, because the dummy path then carries the down current alone, its
   node falls to vss, and the operating point took 6,165 iterations from
   the same start.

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
   ngspice evaluates x^y of a negative x as ``|x|^y``, so the odd term of the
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

8.7 vset span follows the supply (fixed)
   The 6-bit string ran from vdd to ground, so at ss_hot it spanned only
   0.187 to 0.417 V in 3.65 mV steps, and a vctrl above 0.417 V could not be
   stored. vset is now an 8-bit DAC of binary-weighted conductances, each bit
   driven from vdd or vss, with its output at (227.6 + code) / 750 of vdd.
   The ``filter`` bench reads 0.2013 to 0.4272 V in 0.887 mV steps at
   ss_hot, 0.2120 to 0.4500 V in 0.934 mV steps at tt, and 0.2228 to
   0.4726 V in 0.980 mV steps at ff_cold. A 256-tap string would have met
   the same span with about 600 devices, which the loop's settling run
   carries at every time step, where this DAC has 55. Its monotonicity rests
   on the resistors' ratios, so in layout the most significant resistor must
   match the rest to 1 part in 512, which an array of unit resistors gives.

8.8 Kick through closed swap gates
   With the swap gates closed through the decision, the pair's channel
   charge (about 4.5 fC a side) moved vset behind Cout by 3 mV and c1 behind
   C1 by 0.2 mV. The comparator saw an offset of −2.27 mV that followed the
   sources, not the pair, so the swap did not cancel it. The gates now close
   only while clk is low, and the tail waits for them to open, so the kick
   lands on ina and inb alone. What is left after the swap is 0.004 mV mean
   and 0.011 mV σ at tt over 10 seeds.

8.9 Floating gates
   With the gates open through the decision, the dummy gates on clkb pulled
   ina and inb down to −0.24 V. Without the dummies, the pair's gates
   followed its source up to 0.67 V, the pair turned off and a decision took
   3 ns. The dummies are gone, and 300 fF on each gate holds the swing near
   20 mV.

8.10 Leakage of the swap gates
   slvt nmos halves in the swap gates leaked 15 nA into the filter at tt
   with the vset block off, since an off nmos then sees VGS = 0. rvt nmos
   halves bring it to 0.18 nA. With vset on, the comparator adds at most
   1.9 nA at ss_hot with 0.25 V between c1 and vset.

8.11 Operating points that diverge silently
   An operating point of the DAC at code 126, with its code inputs on ideal
   sources, returned −1.6·10\ :sup:`19` V and no error. The benches drive the
   codes through 2 kΩ, and the ``filter`` bench rejects any operating point
   outside the rails.

8.12 Time step on the comparator
   The comparator's runs stalled on too small a time step at the latch's
   edges with a maximum step above 20 ps (trap) or 30 ps (gear), and a deck
   of 20 comparators stalled at 20 ps as well. A deck of all seeds also
   costs more than one deck a seed, since the seeds decide at different
   instants and every device is then solved at every seed's edges. The
   offset runs use gear at 20 ps, one deck a seed, with 10 and 5 ps as the
   fallback.

8.13 Search lag at ss_hot
   The bench's search moved vset through the DAC's 972 Ω and Cout, so only
   about 70 % of each step had arrived at the next decision, and at ss_hot
   the search ended up to 0.78 mV wide. It now drives vset through 100 Ω.
   The inputs are sampled while clk is low, so the source resistance does
   not reach the decision, and the DAC's own settling is read separately
   (``vset_settle_mv``). The searches end within 0.061 mV.

8.14 Bench time
   A first offset run with all 20 comparators in one deck took 2.9 CPU
   minutes on its own. Counted by part at tt, the ``filter`` bench now takes
   10 s for the DAC's 256 codes, 8 s for its settling, 6 s for the two
   preset runs, 7 s for the kick and 100 s for the ten offset decks,
   2.2 CPU minutes in all (2.0 at ss_hot). The old string and its decoders
   had been more than half the devices of the loop bench's settling run,
   which took 3.9 CPU minutes at tt with the new DAC, against 19.2 in the
   recorded run with the string.

8.15 Operating points of the leakage run
   The ``filter`` bench's leakage run with the comparator went straight to
   gmin stepping, which keeps a nodeset for its first step only. The
   comparator's output latch therefore ended at its metastable point at
   every corner, although the deck set q low. The leakage decks of the
   runs before the fix (note 17.2), rerun to print them, hold q and qb
   together at 0.348 V at tt and 0.359 V at ff_cold. At ss and −40 °C the
   last case ran to NaN, and true gmin stepping, source stepping and the
   transient operating point failed the same way. ``rshunt`` cannot stay
   in this run, because it would add its own current at vctrl. The run
   now solves every case twice. A first run holds q low and qb high by
   sources, with ``rshunt=1e10``, and its node voltages are given to a
   second run as nodesets. The second run has neither the sources nor the
   shunt. Newton then takes up to 484 iterations (counted in the free
   decks of the ss −40 °C run of note 17.2), because the shunt had pulled
   the comparator's floating nodes (tail, arm1 and qbmid) towards ground
   by up to 0.15 V. The second run allows 5000. The bench fails if a case
   ends with q or qb further than 10 % of vdd from its rail.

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

9.12 Start-up edges in the impulse-sensitivity fit (fixed)
   The fit of the kicked transient took every edge before the first kick as
   its first segment, from the ring's first cycles at 0.23 ns on. Those
   cycles are nearly a quarter of a period longer than the settled ones, so
   they pulled the period shared by all segments, which moved every kick's
   sensitivity and their mean, and at ss_hot with 0.735 V they stopped the
   fit (note 19.4). The fit now starts at 2 ns, 1 ns after the first slot,
   where the frequency and power windows of the same run already started,
   and this cut is set by one constant of the ring's noise runs. Moving it
   to 2.5 ns changes the ring's phase noise at 1 MHz by less than 0.01 dB.
   The dco_noise bench was run at ss_hot with the cut (the command of
   ``make dco-noise``, folder ``build/isf-dco-noise``, schematic, 2.81 CPU
   minutes) and gives L(1 MHz) = −94.4 dBc/Hz and a figure of merit of
   −160.1 dBc/Hz, 7.4 dB inside the −87 dBc/Hz of note 9.11. The old fit on
   the same waveforms gives −92.6 and −158.3 dBc/Hz, the figures of note
   9.11. The mean of the signed sensitivity over the cycle, which carries
   the flicker noise into phase noise, falls from 1.41 to 0.17 rad/pC, and
   its mean magnitude from 2.45 to 2.32 rad/pC.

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

10.3 Time step of the lock runs
   At a fixed 2 ps maximum step the first cut's equal-edge run read
   100.1 aC a cycle and a 61.7 µV step at tt, against 120.5 aC and 74.1 µV
   at 1 ps. With the default chgtol the truncation error never shortens the
   step, and 5 and 10 ps stalled at the first reference edge ("timestep too
   small"). The runs now set chgtol=1e-18 and trtol=3 with a 50 ps maximum,
   so the step follows the pulses: 120.5 aC and 74.2 µV in 19,678 Newton
   iterations, against 35,639 at 2 ps and 61,792 at 1 ps. One cycle is left
   out while the pulses start and two are measured, in place of two and
   four, as the charge moved by 0.2 % from one cycle to the next.

10.4 Spur of a seed from the held-vctrl current
   The filter runs need two transients of four cycles for each spur, and
   eight seeds would have taken the bench past 4 CPU minutes. A seed's
   circuit runs with vctrl held by a source, so no filter state carries
   over, and two cycles at fb leads 4 ps either side of the nominal null
   give the charge and the 250 MHz current of each. The tone at zero charge
   through the filter's impedance is the ripple. The first cut left the
   filter and V-to-I out and read 0.63 µV at ss_hot, where the filter runs
   read 6.52 µV. The filter's C1 switches leak about 10 nA at ss_hot, and
   each cycle's extra up time returns that charge. With both blocks in the
   held deck, the nominal circuit reads 6.49 µV (filter runs 6.53 µV) at
   ss_hot, 0.63 µV (0.43) at tt and 0.13 µV (0.03) at ff_cold, and the
   null agrees within 0.05 ps. The bench prints this check at each corner.
   Below about 0.5 µV (−120 dBc at tt) a tone moves by up to a factor of 3
   with trtol, so the smaller seeds' spurs are only bounds.

10.5 Bench time
   With the seeds the ``pump`` bench first took 4.4 to 4.9 CPU minutes at
   tt. It now searches every 32nd band and then four bands, takes the fine
   curve's middle point from the search and its outer points from one band
   table each at a fixed vctrl (the V-to-I settles in the operating point,
   where a step within a run needs 5 ns), starts the lock and seed runs from
   the nominal node voltages, and steps as note 10.3 gives. The parts of the
   runs in note 3.6 are given below, in seconds of CPU.

   =========  ====  ==  =====  ====  ====  =======  =====
   Corner     Kvco  DC  Guess  Lock  Held  Seed DC  Total
   =========  ====  ==  =====  ====  ====  =======  =====
   tt         57    28  13     15    35    1        149
   ss_hot     51    26  6      14    31    0        128
   ff_cold    91    31  5      14    39    11       191
   =========  ====  ==  =====  ====  ====  =======  =====

   The machine carried a load of 4 to 6 beside these runs, and the same
   decks' times moved by up to 40 % from run to run, so the Newton
   iterations are the firmer measure. The band search at ff_cold stalled at
   4 ps and ran again at 2.5 ps. The ten DC sweeps start from an operating
   point of 6,500 iterations each, which neither node voltages nor a
   two-dimensional sweep made cheaper, because each state and code needs
   gmin stepping from its neighbour's solution. The spur uses the Kvco of
   DC points.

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

11.6 Sign of a correction near zero phase error (fixed)
   At ff_cold the first transistor run started 13.0 ps behind and drifted
   through zero, because the ring runs 0.05 to 0.07 % fast at the preset.
   In the cycle at +0.45 ps the net charge was −0.013 fC, inside the
   detector's static offset, and the row ``lock_sign`` read one wrong cycle
   there. The same bench on this revision read one at ss_hot as well, with
   +0.026 fC at −0.21 ps.

   The bench now takes the static offset as the settling run's mean phase
   error over its last ten cycles, and starts two transistor runs of five
   cycles, one with fb lagging and one with fb leading by four times that
   offset and at least 10 ps. The finder run reads the ring's period ahead
   of its first fb edge, and the run that this drift carries towards zero
   starts farther out by the drift over its cycles. The bench fails if a
   cycle of either run comes nearer zero than the offset or than the
   zero-charge point of the line through both runs' charge against error.
   The loop's own correction adds 0.35 to 1.1 ps a cycle to the drift, so
   the lagging run ends 1.4 to 4.4 ps nearer zero than aimed.

   One ``signoff sim`` run a corner on this revision (schematic) gave the
   figures below. sign_errors and count_errors are 0 at every corner.

   =========  ==========  ===========  =========  ==============  ========  =======
   Corner     Offset      Zero charge  Drift      Starts          Nearest   CPU min
              (ps)        (ps)         (ps/cyc)   (ps)            (ps)
   =========  ==========  ===========  =========  ==============  ========  =======
   tt         −1.84       −3.48        −2.70      +21.6, −11.1    8.53      12.97
   ss_hot     −3.55       −3.70        −2.28      +24.3, −15.2    13.75     12.12
   ff_cold    −1.20       −2.63        −1.99      +18.9, −11.2    6.60      11.40
   =========  ==========  ===========  =========  ==============  ========  =======

11.7 Comparator kick in the first cycle
   The first leading run at ff_cold read a positive charge of 1.59 fC in its
   first cycle at −11.2 ps. The comparator on C1 is clocked by the
   reference, and its first reset after the start leaves 2.0 fC on C1, more
   than the pump's correction, while every later reset leaves about
   −0.08 fC. A cycle's charge is now read over the reference's high half,
   from 300 ps ahead of its rising edge to 300 ps ahead of its falling edge.

11.8 Frequency step of the settling run
   The settling run now steps the reference frequency on the edge after its
   200th cycle and runs on until the loop settles again, so one run gives the
   responses to a phase step (the preset start, about 110 ps) and to a
   frequency step. Lock, drift and the static offset are still read over the
   200 cycles ahead of the step, so the lock rows keep their meaning.

   The first version stepped by 2 MHz and ran 240 cycles after it. At ss_hot,
   where the loop is slowest (3.3 MHz), the error was still 17.8 ps at the end
   and its mean moved −4.30 ps between the last two decades against the 2 ps
   that the bench allows, so the bench failed there. The same step took vctrl
   at the reference edges to 0.369 V, within about 6 mV of the top of the
   tracking window. The step is now 1.5 MHz (24 MHz at the output, 0.10 to
   0.14 of the fine range), and the run goes on for 320 cycles. vctrl then
   moves 22.6 to 36.1 mV and stays within 0.314 to 0.365 V over the run, and
   the mean moves at most 0.56 ps between the last two decades. The settling
   run costs 11.1 to 12.3 CPU minutes a corner, against 3.9 at tt before the
   step (note 8.14).

11.9 Model against the transistors
   The loop bench writes the model's parameter file from its own runs at the
   corner and runs the model's response case on the settling run's stimulus
   (same codes, preset release, phase error at the first reference edge,
   cycles and step). The file holds the element's curve as the fine curve,
   so that the model runs the oscillator that the settling run runs, and the
   pump's up, down and idle currents at code 8 from 0.20 to 0.50 V, the
   detector's reset pulse and offset, the divider's delay, the V-to-I's pole,
   the DAC outputs read and the filter's drawn values scaled at the corner.
   The values that the case does not use are assumed, as the file's header
   says. Bands that the bench did not measure are placed on the line through
   those it did, only so that the model's per-bit fit has every bit.

   One ``signoff sim`` run a corner on this revision gave the figures below,
   from the schematic (settling run with the phase element) and from the
   model.

   =========  ==========  ==========  ===============  ==============  =========
   Corner     Phase step  Freq. step  Peak after the   Offset (ps),    CPU min
              (%)         (%)         freq. step (ps)  run and model   (bench)
   =========  ==========  ==========  ===============  ==============  =========
   tt         1.51        0.87        277.6, 277.5     −1.84, −0.86    21.7
   ss_hot     0.93        0.97        387.3, 386.8     −3.55, −2.80    20.6
   ff_cold    1.66        0.85        211.3, 211.9     −1.20, −0.04    23.1
   =========  ==========  ==========  ===============  ==============  =========

   The largest difference on the phase step, 1.0 to 1.8 ps, falls on its
   undershoot and is about the difference between the two static offsets.
   The model holds the detector's offset (−0.02 to −0.15 ps) and the pump's
   mismatch at DC, and the rest of the transistors' offset is not in it. On
   the frequency step the largest difference is 1.8 to 3.8 ps, on the decay
   after the peak at tt and ss_hot and in the tail at ff_cold. The first
   version's 2 MHz step gave 0.68 to 1.08 % there.

11.10 Sparse solver of the settling run (review finding AR2)
   ngspice solves with SPARSE 1.3 by default, and ``.options klu`` was 7 %
   faster on the dco bench's lock deck. On the settling run it was slower.
   The same revision, run once a corner with and once without the option,
   each time with the three corners at once on three cores, gave the times
   below (schematic). The figures held: lock_error_ps moved by 0.015 ps at
   most, the offset by 0.018 ps, the peak after the frequency step by 0.08 ps
   and the two agreement figures by 0.013 % at most. The settling run keeps
   SPARSE.

   =========  ===========  ===========
   Corner     SPARSE (s)   KLU (s)
   =========  ===========  ===========
   tt         712          835
   ss_hot     664          815
   ff_cold    738          911
   =========  ===========  ===========

12. Control logic
=================

12.1 A divider that loses edges passed the final compare
   The binary search keeps a bit whenever its trial reads slow. In the band
   search testbench a divider that keeps half of its edges above 1.1 fref
   led the search to band 209, where the ring runs at twice the target and
   the halved count read 1024 within a count, so the compare of bands k and
   k+1 against the target accepted it (review finding DR5). The search now
   ends with a sweep of bands 0, 16, 32 and so on up to the chosen band,
   256 cycles each, whose counts must rise strictly and stay at or below the
   chosen band's, or the search fails. With the sweep removed, the cases of
   a divider halving above 1.1 fref and keeping three quarters above
   1.05 fref both end on a wrong band and are accepted. With it, both fail.
   The sweep adds at most 16 trials (4224 cycles, 17 µs) to a search.

12.2 Clear of the wake hold
   Verilator's lint (SYNCASYNCNET) flagged divider_rstb, which cleared the
   wake hold in the fb domain asynchronously and also gated the sequencer's
   word handshake as data. Looking at that clear showed a race as well: in
   lock the last fb edge falls near the reference edge that lowers
   divider_rstb, and mod depends on the hold. The hold is now cleared by
   parked, a flop that rises one cycle after the divider has stopped and
   falls on the edge that releases it, and standby is left only after one
   parked cycle. The handshake opens on the sequencer's state.

12.3 Icarus 13
   Four constructs gave wrong results or crashed in Icarus 13, and the
   testbenches avoid them: $countones of an expression (11 or 12 for the
   exclusive OR of two 16-bit words one bit apart), $isunknown of a
   concatenation (always 1), a string returned through ?: (empty), and a
   queue declared inside an automatic task (segmentation fault before time
   0). Icarus also refuses ?: between two values of an enum without a cast,
   so the sequencer writes those choices as if and else.

12.4 Band bits ahead of the filter
   A step up changed the band bits on the edge that raised the preset. The
   band's step arrived at once and vctrl followed through the preset switch
   onto C2 and the V-to-I's pole, about 2 ns at tt, so the first cycle ran half
   a step high. A step up now presets the filter first and changes the bits
   one or more edges later, and a step down changes the bits and raises the
   preset on one edge, so the output only falls while the filter moves.

12.5 Learned step taken up the drift
   The step was learned from C1 before and 256 cycles after it, and under the
   supply ramp C1 kept moving in between, so the learned step fell from 33 to
   28 codes where 32.6 is right. A third measurement, as long after the second
   as the second after the first, gives B + D - 2C for a step up, which takes
   out a drift that is linear over the three. It costs no extra check, because
   the third measurement is the first window check after the step.

12.6 C1 pulling vctrl back under the preset
   With both switches closed vctrl sits above vset by the divider's share of
   C1's distance from vset, 1 kΩ over 10.4 kΩ at tt, which was still 2.6 codes
   when the band bits changed and gave a rise of up to 0.09 % in that cycle at
   the carry. vset now starts lower by that share (the pull, in 64ths of the
   move) and climbs back in halves as C1 closes half its distance. Holding the
   whole pull for the preset instead cost 20 to 30 ps of phase on each step.

12.7 One learned step for both directions
   At ss_hot, with the fine curve of model_ss_hot_curved, a step up from the
   upper threshold moves vctrl by 41 codes and a step down from the lower one
   by 19, and the learned step, started from the median step at mid-window
   (31 codes), let the first cycle of a step up rise by 0.10 to 0.19 %. Each
   direction now learns its own step, started from the move at its own
   threshold.

12.8 Tracking slower than the ss_hot supply ramp
   The ramp moves C1 by up to 7 mV/µs at ss_hot, and the step's sequence with
   its own first measurement and a separate drift measurement allowed one step
   every 8 µs, where 5.4 µs is needed. C1 ran to the top of the window and
   excursions reached 1.3 ns. The check after one beyond the window now
   measures C1 in full and serves as the step's first measurement, and the
   drift measurement serves as the next check, so a step takes about 1200
   cycles at ss_hot.

12.9 One lead cycle too short at ss_hot
   vctrl settles in 2.5 ns on C2 and then the 166 MHz pole at ss_hot, so a
   third of its move was still to come when the band bits changed and the
   first cycle rose by 0.14 % at the carry. The lead is a register field that
   software sets from those time constants, the least number of cycles after
   which what is left of the move is worth 5 % of a cycle: one at tt and
   ff_cold, two at ss_hot.

12.10 The loop repaying the phase of a falling step
   A step that only falls leaves the output 40 to 150 ps behind, and the loop
   took it back with a rise of about 0.1 % per 100 ps at full pump current,
   0.13 to 0.14 % at ss_hot and ff_cold. Holding vset one or two codes above the
   neutral point at the end of the preset to repay the lag did not help,
   because the step's margin and the drift during the preset already take
   that much. The sequencer now drives icp and runs the pump at a quarter of
   its code for the first half of the 256-cycle settle and at half for the
   second. Under a fast supply ramp the weaker loop holds more phase error, and
   returning to full current at once gave 0.09 to 0.12 %, so it returns in
   halves.

12.11 Carry bound loose on a curved fine curve (open)
   The carry's bounds hold for any C1 from the upper threshold to the most
   that the fastest drift carries it beyond, and on the curved fine curve of
   model_ss_hot_curved the move needed at the threshold is 10 codes less than
   at the far end. The carry from 159 to 160 then holds vctrl up to 10 codes
   below the neutral point through the preset, and the loop repays the 353 ps
   that this costs with a rise of 0.104 % on the temperature ramp. A carry
   sized from the learned step scaled by the table's ratio, or bounds given at
   two points of the window, would follow C1's position.

12.12 Reserved words
   ``before`` and ``after`` (sequence operators) and ``soft`` (constraints) are
   keywords in SystemVerilog, and Verilator stops on them as names.

13. Loop model
==============

The figures below come from the model (``beatspread_model``) on the test
parameter file at tt, which holds today's tt figures from the schematic runs
beside assumed values. None is a corner's characterised figure.

13.1 Register writes lost after reset
   The first runs at N = 12.8 locked at 4.0 GHz. The logic's reference
   domain leaves reset through a two-flop synchroniser, and the ratio
   written on the first reference edge was dropped. The model now waits four
   reference cycles before it writes, and reads the ratio and window
   registers back before enable.

13.2 Asynchronous resets under Verilator
   With rstb low from the first evaluation Verilator saw no falling edge, so
   the MASH's reset never ran and the divider was given a modulus of 0. The
   model drives rstb high, low and high again.

13.3 Transfer read at the moved edges
   The first lock-in gave 1 − H. The output's phase was taken against the
   unmodulated reference at the modulated edges, which subtracts the
   stimulus. The output is now its lag behind a clean clock at each moved
   edge, and the lock-in fits the tone by least squares, so a record need
   not hold a whole number of periods.

13.4 Wake phases through the start latency
   Moving the ring's start latency by up to half an oscillator period made
   it negative at 3.2 GHz (50 ps less 156 ps), so three of the eight wake
   phases started at once and gave the same relock. The wake phase is now a
   start phase of the ring, from −7/16 to +7/16 of a cycle around the
   measured latency.

13.5 Frequency rise at band steps (review finding AR4)
   The supply ramp gave ``track_rise_pct`` = 0.42 % against 0.1 %, and a
   temperature ramp over 1 ms 1.04 % at the carry from 127 to 128. The band
   bits and the preset changed on one edge, so the step arrived at once while
   vctrl reached the neutral point through the preset onto C2 and the V-to-I's
   pole, and that cycle ran about half a step high. The neutral point was also
   off: the learned step took up C1's drift between its two measurements, and
   one learned step stood for a carry of two. The band step was redesigned in
   the logic (notes 12.4 to 12.10), and the model writes the step's registers
   from the band table (``chip_settings``). On the model's test parameter files
   the rows case now gives the figures below (``beatspread_model FILE rows``
   and ``drift``). The files hold today's schematic figures at each corner
   beside assumed values, and none is a corner's characterised file.

   The first table gives the largest rise over any reference cycle, in
   percent, for each ramp of the ``drift`` case (supply over 100 µs, temperature
   over 1 ms, each way).

   .. list-table::
      :header-rows: 1

      * - File
        - supply down
        - supply up
        - temperature up
        - temperature down
      * - model_tt
        - 0.045
        - 0.016
        - 0.024
        - 0.023
      * - model_ss_hot
        - 0.059
        - 0.022
        - 0.031
        - 0.030
      * - model_ff_cold
        - 0.031
        - 0.022
        - 0.032
        - 0.024
      * - model_ss_hot_curved
        - 0.079
        - 0.044
        - **0.104**
        - 0.076

   The second table gives the trade for the same runs: the largest fall below
   the programmed frequency over any reference cycle and the largest output
   phase excursion at a step, over every ramp. The carry case (``rows``) runs
   with the spread on and is judged against the fitted triangle, and its
   ripple is the largest rise further than 512 cycles from any step.

   .. list-table::
      :header-rows: 1

      * - File
        - fall (%)
        - excursion (ps)
        - carry rise (%)
        - carry ripple (%)
        - losses, reversals
      * - model_tt
        - 0.75
        - 124
        - 0.091
        - 0.091
        - 0, 0
      * - model_ss_hot
        - 0.90
        - 170
        - 0.055
        - 0.055
        - 0, 0
      * - model_ff_cold
        - 1.31
        - 108
        - **0.135**
        - 0.135
        - 0, 0
      * - model_ss_hot_curved
        - 0.92
        - 353
        - 0.085
        - 0.041
        - 0, 0

   Every ramp crosses the file's two-step carry both ways (127 to 128 at tt,
   159 to 160 at ss_hot, 95 to 96 at ff_cold). The misses left are note 12.11
   and note 13.10. Each run took 10.5 to 13.6 s of CPU, against 13.2 and 13.8 s
   for the ``rows`` and ``drift`` cases before the change.

13.6 Relock over the stretch row (open)
   Relock is 606 ns at 3.2 GHz, inside the 1 µs row and over the 0.5 µs
   stretch row (373 ns at 4.0 GHz, 484 ns at 4.4 GHz). The wake trim is a
   whole number of oscillator cycles, so at 3.2 GHz a start latency of 2.64
   cycles is trimmed by 3 and the loop wakes 0.36 cycle (112 ps) early
   before the eight start phases are added. A trim in half cycles would
   halve the worst wake error. The latency itself is an assumed value until
   the model bench measures it.

13.7 Limits of the fine curve, the rails and the pump
   The fine curve was extended along its end segments, so the ring kept
   speeding up with vctrl past the last row, and the pump kept its current
   at any vctrl. A drift of any size was then followed, and only dropped
   reference edges could make the loop lose lock (note 15.1). The model now
   holds the limits below.

   ================  ==================================================  ==============================
   Quantity          Past the listed rows                                Parameter file
   ================  ==================================================  ==============================
   f(band, vctrl)    the first or last ``fine`` row, gain zero           ``fine``
   vctrl, c1         held within 0 V and vdd                             ``vdd_v``
   up current        I_knee x (2 − x), x = (vdd − vctrl)/(vdd − knee)    ``pump``, ``pump_headroom_v``
   down current      I_knee x (2 − x), x = vctrl/knee                    ``pump``, ``pump_headroom_v``
   ================  ==================================================  ==============================

   Each current is held at its outermost row up to its knee, which is that
   row or the rail less the headroom, whichever lies nearer the rail. From
   the knee it falls as a device in triode, with zero slope at the knee and
   zero current at the rail. The filter is still solved exactly between
   events, and a node that the solution carries past a rail is put back on
   it at the end of the step (50 ps at most while a pump output is on). The
   rails and the knees stay at the corner's ``vdd_v`` through a supply ramp,
   which moves only the ring.

   ``pump_headroom_v`` is a new optional key with two fields: the least
   voltage across the up source (vdd − vctrl) and across the down sink
   (vctrl) at which each still gives its listed current. Without it each
   current falls from its outermost row. The test file assumes 0.150 V for
   both, from 60 mV for each cascode device and 30 mV for the switch, the
   headroom budget at ss_hot. The model bench should measure the key at each
   corner, or take the pump rows to within a few tens of millivolts of the
   rails. Its fine rows should likewise reach the point where the curve has
   flattened, so that the held value is the V-to-I's saturated one. The
   test file's fine rows run from 0.150 to 0.500 V on an assumed quadratic
   that keeps rising past the V-to-I's window of 0.20 to 0.45 V (notes 9.7
   and 11.5), so its fine range is wider than the circuit's.

   ``beatspread_model`` gives the same ``rows`` and ``drift`` figures as
   before. Four figures of the logic bench moved, as listed below.

   ==============  ==================  ========  ========
   Case            Figure              Before    After
   ==============  ==================  ========  ========
   cold_4000       lock_us             30.152    30.164
   cold_4000       coincident_edges    1150      1147
   standby_wake    relock_us           4.240     4.248
   writes_locked   ratio_error_ppm     0.145     −0.214
   ==============  ==================  ========  ========

   At N = 16 the first down pulses after the loop closes take vctrl to
   0.089 V at a reference edge, below the first fine row and inside the
   down sink's headroom, for 15 reference cycles, so lock is declared three
   cycles later. The standby and register cases start from that same lock,
   and the order of coincident edges is drawn differently from there on, so
   their figures move by two cycles and by 0.36 ppm. No other case reaches
   a limit.

13.8 Loss reported at the second slip (review finding DR11)
   With tracking off, the ramp of ``drift_loss_hot`` (note 15.6) takes vctrl
   to the last fine row (0.50 V) at about 364 µs and on to 0.69 V, where the
   pump's up current runs out. fb falls a whole cycle behind at 368.04 µs,
   and the loss was declared 453 reference cycles (1.8 windows) later, when
   fb was about two cycles behind. The lock detector allowed ±1 about the
   count it took as its base, because a loop in lock reads the synchronised
   count one edge early or late. A single slip was therefore reported only
   where the base happened to be the higher of the two reads.

   In lock fb sits on the reference edge, so the reads take the two values
   on either side of it, and with the modulator running both appear within
   a few cycles. The detector now records whether it has read −1 or +1
   since the base. Once one of them has been read, the other lies a whole
   cycle from that pair and is reported as loss, beside the rule of a change
   of 2 or more. Until then both stay allowed, so reads that hold one value
   (no dither, and fb clear of the edge) are still reported only at the
   second slip in one direction. The rule also holds while lock is sought,
   where reads spanning three values take a new base. It adds two flops, and
   Yosys gives 5958 cells for the logic against 5930, with no latch.

   A rule on the window's mean count was not used. The mean follows the
   phase inside a cycle, by half a count where the dither is a fraction of a
   cycle wide, so it would report an excursion of a fraction of a cycle, and
   a check at the window ends alone can leave up to two windows between a
   slip and its loss.

   The logic bench now reports the loss 5 cycles after the slip, at
   368.06 µs, and the case passes. The second loss moves from about 742 to
   740.96 µs, the searches still land on bands 124 and 128, and vctrl ends
   at 0.458 V against 0.457 V. ``standby_wake`` relocks in 4.120 µs against
   4.248 µs. On wake the reads run +1, 0, −1, so the base is taken afresh at
   the third read, where the old rule waited about 32 cycles for a change
   of 2. Every other figure of the bench is unchanged, and the hold cases
   of note 15.7 see no loss at N = 12.8, 16 and 17.6.

   The rule fires where fb is a whole cycle from the reference edge, not
   from its mean phase in lock. fb sits 0.7 ps behind ref in the model (note
   15.3), so the loss follows the bench's slip by the count's latency. A
   loop held further behind ref would be reported up to that offset's worth
   of drift before the bench's slip, which the case's limit of 0 to 256
   cycles would count as a miss.

   In the lock detector's testbench one fb edge is dropped after lock, with
   fb 0.1 or 0.2 ns either side of ref and phase steps of one ring period
   (250 ps) up to ±1 and ±4, and the base fell on both sides. Each loss came
   3 cycles after the first edge a whole cycle behind its lag in lock and at
   most 7 cycles after the gap, where the old rule, run on the same
   testbench, reported five of the eight not at all. A drift of 1 in 400
   either way was reported 168 to 188 cycles after the phase had moved half
   a cycle and at most 13 cycles after the first edge a whole cycle from its
   lag in lock (the testbench checks those bounds, and a copy of it printed
   the figures). With the same steps, a wander of ±300 ps over 7812 cycles
   and fb at −0.2, 0 and +0.2 ns, no loss came in 200 windows.

13.9 Band judged against a moving ring
   The first version of ``drift_loss_hot`` asked for exactly the band
   nearest 4.0 GHz for the ring as it was when the last search ended, and
   failed on band 128 against 129. The search's final compare of 128 and
   129 ran about 14 µs before the search ended, when the two bands lay 13.0
   and 12.2 MHz from the target. That difference is inside the compare's
   resolution of 3.9 MHz (1 count in 1024), and the ring then drifted a
   further 0.2 of a band step. The case now allows one band either way.

13.10 Modulator ripple over a reference cycle at ff_cold (open)
   With the spread on at 4.28 GHz the carry case on model_ff_cold rises
   0.135 % above the fitted triangle in some reference cycles, and 1409 of its
   78120 cycles exceed 0.1 %, most of them far from any band step. This is the
   fractional divider's quantisation on the pump, which is larger at ff_cold's
   Kvco and pump current, and it is there without tracking. The row's own
   case, the supply ramp in integer mode, is not affected, but a rise judged
   over single reference cycles cannot be met there while the modulator runs.

14. Model bench
===============

The model bench (``benches/model.py``) characterises every block on
transistors at the corner through the cells that signoff passes in, writes
the model's parameter file (``model_params.txt`` in the bench's run folder)
and runs the model's ``rows`` case on it. Each figure of that case is
printed under its own name, so the rows of the specification and the
project's rows read ``model.relock_ns``, ``model.track_rise_pct`` and so on.
The bench fails when the model is missing, refuses the file, or prints no
figure for a row. ``make model-bench`` runs it at ``CORNER``, and
``make trade`` runs the model's pump-code sweep on the file written at
ss_hot. The noise runs are made at ss_hot only.

The parameter file is written from the runs below. Its header and the
comment beside each value say how the value was found.

==========================  ===================================================================
Parameter                   Run
==========================  ===================================================================
band                        every code from below 3.184 GHz to above 4.4 GHz at vctrl 0.325 V,
                            and a placing run over codes 64 to 255
fine                        the bands nearest 3.2, 4.0 and 4.4 GHz at vctrl 0.10, 0.20, 0.325,
                            0.45 and 0.55 V, a run a vctrl
vtoi_pole_hz, osc_start_s   the 4.0 GHz band with the ring at its mean bias, and en to the
                            first rise of tap_div
drift_*                     the 4.0 GHz band at 0.665 and 0.735 V and at −40 and 125 °C
pump                        codes 2, 4, 6 to 10, 12 and 14, vctrl in 50 mV steps to 25 mV from
                            each rail
leak_a                      the idle pump at 0.325 V and the filter bench's leakage run
r1_ohm, c1_f, c2_f          the filter's admittance at 1 kHz and 100 MHz
preset_*_ohm                operating points with preset high and vset held ideal
vset                        every code (the filter bench's transient)
vcomp_*                     the filter bench's kick run, and its offset search over four seeds
divider_*                   4.0 GHz, N = 16, clock from a sine through two inverters
pfd_*                       three reference cycles at zero phase error
osc_noise                   16 charge kicks and .noise at 24 bias points of the 4.0 GHz band
pump_noise                  code 8 with both sources on, times the reset pulse's share of a
                            period
vtoi_noise                  nfine less pfine, referred to vctrl, bias block included
==========================  ===================================================================

Three inputs are not simulated and are stated as assumptions in the file.
``divider_fmax_hz`` is set 5 % above band 255, which the divider row
requires the divider to count. ``ref_noise`` is a floor of 1e−34 s²/Hz
(0.1 ps rms over 100 MHz). R1's noise is the model's own 4kTR at the
corner's temperature. The V-to-I's noise takes nfine and pfine with equal
weight, and the preset paths leave out the DAC's output resistance
(808 Ω at tt in the ``filter`` bench).

The table below gives the model's figures on the file that the bench wrote
at each corner (``signoff sim signoff/beatspread.toml model --corner X``,
blocks on the schematic, rows from the model). Misses are in bold.

=====================  ======================  ==========  ==========  ==========
Figure                 Row                     tt          ss_hot      ff_cold
=====================  ======================  ==========  ==========  ==========
relock_ns              at most 1000            604.9       844.2       385.7
                       at most 500 (stretch)   **604.9**   **844.2**   385.7
bw_min_mhz             at least 2.5            4.13        2.85        4.94
bw_max_mhz             at most 6.0             4.26        3.36        5.53
pm_min_deg             at least 50             62.1        61.9        61.0
jitter_ps              at most 4.0 (ss_hot)    not run     2.29        not run
jitter_spread_ps       at most 15 (stretch)    not run     7.34        not run
peak_reduction_db      at least 10             11.62       11.67       11.60
deviation_pct          0.45 to 0.55            0.503       0.502       0.505
track_rise_pct         at most 0.1             0.098       **0.113**   0.075
track_losses           0                       0           0           0
carry_reversals        0                       0           0           0
cpu_min                about 5 (budget)        4.31        **6.74**    4.76
=====================  ======================  ==========  ==========  ==========

The block figures behind those rows are below, from the same runs.

=====================  ==========  ==========  ==========
Figure                 tt          ss_hot      ff_cold
=====================  ==========  ==========  ==========
band_4g0               118         170         90
kvco_mhz_per_v         894         662         1038
vtoi_pole_mhz          252         166         402
osc_start_ps           184         429         125
drift_mhz_per_mv       4.80        5.08        4.14
drift_mhz_per_c        −4.03       −4.72       −3.40
icp_ua (code 8)        35.7        28.9        46.7
leak_na                −0.10       −3.95       −0.12
preset_vctrl_kohm      2.23        3.35        1.42
preset_c1_kohm         0.280       0.419       0.177
vcomp_sigma_mv         0.81        1.36        0.63
vcomp_kick_fc          1.14        0.49        2.74
divider_delay_ps       35.5        47.6        27.4
pfd_reset_ps           53.9        69.3        44.0
pfd_offset_ps          −0.15       −0.07       −0.02
l1mhz_dbc_hz           not run     −92.1       not run
=====================  ==========  ==========  ==========

At ss_hot the jitter estimate is made of the ring (1.36 ps), the V-to-I
(1.74 ps), the pump (0.46 ps), R1 (0.37 ps), the comparator's kick
(0.10 ps) and the assumed reference (0.02 ps). ``make trade`` on the same
file gives relock and jitter from 1208 ns and 4.57 ps at code 2 to 287 ns
and 1.87 ps at code 14, with 488 ns and 2.29 ps at code 8.

The divider's delay is read from the last clock edge before each fb edge,
so it is taken modulo one clock period, and the start count (0 at every
corner) is counted the same way. The model adds the two, so the first fb
edge after a release lands where the transistors put it.

14.1 A band table of a few clusters
   The first run listed 23 codes: a placing run, the codes around 3.2,
   3.25, 4.0 and 4.4 GHz and the carries into multiples of 32. The model's
   per-bit fit of that table gave bits 1 to 4 weights of 15.7, 39.2, 95.8
   and 142.9 MHz against about 30, 60, 120 and 240, and read a step of
   215 MHz from band 111 to 112. The carry case chose that step and never
   stepped across it, and the supply ramp rose 7.8 % with two losses of
   lock (tt). Every code of the range is now measured.

14.2 Every second band
   To save time the table then held every even code, both codes of each
   carry into a multiple of 16 and the codes around the targets. The fitted
   odd codes made neighbouring steps differ by more than the learned step's
   tolerance, so the logic's step registers took bit 1 as a carry bit, and
   the ss_hot supply ramp rose 0.153 %. The step registers are worked out
   from every step of the range, as the logic would from a whole table, so
   every code is measured again, at about 35 s more at ss_hot.

14.3 Filter fit on the leakage
   The filter's admittance at 1 kHz has a real part of 4.1·10⁻¹⁰ S, 0.25 %
   of its size, from the switches' leakage, and the fit's check at 0.1 %
   failed on it. The check now covers only the three parts the fit uses:
   the imaginary part at 1 kHz and both parts at 100 MHz.

14.4 Leakage operating point at ff_cold
   One operating point of the idle pump, the filter and the comparator
   failed at ff_cold after 70 s with a time step too small. The filter's
   and the comparator's leakage now come from the filter bench's own run,
   and the pump's from one more sweep of the pump table deck.

14.5 Kicks too close for the ISF fit
   Kicks every 3.05 periods left 1.55 periods after the 1.5-period guard,
   and a segment held a single edge of a set. The bench kicks every
   3.5625 periods, which puts 16 kicks at 16 distinct phases and leaves
   2.06 periods to fit.

14.6 Bench time
   The detector bench's twelve cycles took 0.5 CPU minutes, and the model
   bench runs three cycles at zero error (8 s). The pump table of 15 codes in
   25 mV steps took 51 s, and nine codes in 50 mV steps take 14 to 34 s.
   The time of each part is printed as ``time_PART_s``. At ss_hot the bands take
   134 s, the fine curves 44 s, the noise runs 102 s and the comparator
   32 s, and the bench took 6.74 CPU minutes on a machine loaded by other
   runs, over the budget of about 5. The band table
   cannot be thinned (note 14.2), so the budget is missed at ss_hot and is
   listed.

14.7 Frequency rise at band steps at ss_hot (open, review finding AR4)
   On the table measured at ss_hot the supply ramp rises 0.113 % above
   the programmed frequency in one reference cycle, against the row's
   0.1 %, where the model's ss_hot test file, whose bands rise in equal
   steps but for one two-step carry, gives 0.059 %. The measured steps in
   the range run from 16.8 to 23.0 MHz (median 19.1 MHz, largest 159 to 160),
   so the step registers take bit 2 as the carry bit and the lead grows to
   four cycles. With the test file's bands and fine curve in place of the
   measured ones, and every other value as measured, the rise is 0.071 %.
   The test file's preset resistances lower it to 0.107 %, and its
   comparator offset, V-to-I pole, start latency or pump table move it by
   at most 0.01 %. The band step rule of the logic is not changed here, and
   the row stays a listed miss at ss_hot. At tt the same ramp rises 0.098 %.

14.8 Comparator spread from four seeds (open)
   The bench searches four seeds, 32 to 39 s with the kick run, and reads
   0.81 mV σ at tt against 1.22 mV over the filter bench's ten seeds. The
   tracking window is sized from 3σ of this figure, so a low estimate
   narrows it. Ten seeds would add about a minute at each corner.

14.9 Operating point of the pump table's sweeps
   Each sweep of the pump table starts with an operating point at 25 mV,
   and ngspice found it from its own first guess. At ff with passives
   +20 % the sweep of code 4 with up on failed there (note 17.4). The deck
   now starts from the node voltages of the idle pump at code 8 and
   0.325 V, one more operating point (``pump_guess.sp``) whose bias and
   pump nodes become ``.nodeset`` lines for every sweep. ngspice releases a
   ``.nodeset`` once Newton has converged with it, so the currents are
   still those of the circuit. Run twice at ff_cold on the same revision,
   before and after the change (``signoff sim signoff/beatspread.toml model
   --corner ff_cold``, schematic), the pump table moved by at most 6 nA
   (0.035 %, code 4 down at 0.675 V), leak_na moved from −0.117926 to
   −0.117914 nA, and every row kept its printed value to within 0.0002 %
   (relock 385.503 ns, bandwidth 4.96 to 5.59 MHz, phase margin 61.06°,
   track_rise 0.0757 %). time_pump_s was 59.2 and 58.5 s, and the bench
   took 4.47 CPU minutes both times. The deck alone, in scratch runs with
   headers of the same form for tt, ss_hot and the crossings ss_cold,
   ff_hot_low_supply and ss_passives_low, converged at every sweep in 43
   to 93 s. The model bench was not run at those. At ff with passives
   +20 % one sweep still met a singular matrix at an inner node of the bias
   block and went on through gmin stepping.


15. Logic bench
===============

The figures below come from ``logic_bench`` on ``tests/cases/logic_bench.txt``,
which runs the Verilated logic around the model on the model's test parameter
file at tt. They are model figures, none of them a corner's characterised one.

15.1 Loss of lock from a drift the loop follows
   The first loss case stepped the supply by −35 mV, which moves the ring by
   170 MHz against a half fine range of about 110 MHz, and the loop held
   lock for 320 µs. A 5 % step of the reference held as well. The model's
   fine curve extends past its last row and the pump's currents are held
   flat past theirs, so vctrl goes wherever lock needs it, above 0.7 V if
   need be. The case now drops two reference edges, so fb gains two cycles
   at once, and the loss is seen 6 cycles later. The model has since been
   given the fine curve's ends, the rails and the pump's headroom (note
   13.7), and the cases of note 15.6 lose lock from drift alone.

15.2 Spread step rounded past 0.5 %
   The model's register settings round the profile step to the nearest
   LSB. At N = 16 that gives 344, a depth of 0.5006 %, and a least ratio of
   15.91991, below 0.995 N. The bench rounds the step down (343 at N = 16,
   279 at N = 13), so the depth stays within 0.5 %. The mean over a period
   is then N less half the programmed depth, which is held to 1 LSB.
   N(1 − 0.0025) itself cannot be met to 1 LSB by a whole step over a half
   period of 3906 cycles, because the step's rounding moves the mean by up
   to 1953 LSBs (7 ppm of N = 16). The settings still round to nearest.

15.3 Edge order in lock
   The model handed edges to the logic in time order, so in lock, with fb
   0.7 ps behind ref, the logic took ref first in every cycle and the
   count's capture was never exercised either way. Where ref and fb lie
   within 5 ps of each other, the model now draws which of the two the
   logic takes first, from the case file's seed, in the closed loop and
   with fb driven straight. Verilator takes a clock edge whole, so the draw
   makes the Gray count's one changing bit old or new. A count with several
   bits changing on one edge would still be read whole, so a binary count
   sampled mid-carry is beyond this bench. A count that beats against the
   reference, as in review finding DR2, is caught at any phase.

15.4 Faults the bench catches
   Three faults were planted in a scratch copy of the logic and the bench
   run on each. Without the band search's sweep, ``divider_drops`` closes
   the loop on band 253 for 3075 cycles. With the lock detector's step
   widened to ±3, ``slip_400`` declares lock 25 times in 156 windows. With
   the profile clamped at the fraction instead of borrowing from N_int,
   ``spread_16`` reads a mean 669,879 LSBs high and moduli of 16 only.
   With the lock detector's two flags swapped in its pair rule, no case
   that needs lock reaches it, and ``fb_swept`` reports 800 losses.

15.5 Frequency rise at band steps (review finding AR4)
   ``track_supply_down`` gave a rise of 0.422 % against 0.1 % (note 13.5),
   and ``track_supply_up`` 0.099 %. Across the carry from 127 to 128 the
   output rose 1.0 % (``track_carry``, shown but judged only on band
   reversals there). The band bits and the preset changed on one edge, so
   the band's step arrived at once while vctrl reached the neutral point
   through the preset, and that cycle ran about half a step high. The band
   step was redesigned in the logic (notes 12.4 to 12.10). The bench now
   gives 0.045 % for ``track_supply_down``, 0.016 % for
   ``track_supply_up`` and 0.091 % across the carry, each with 0 losses and
   0 reversals, and both supply cases pass.

15.6 Temperature ramp past the fine range (review finding DR11)
   Two cases calibrate at 25 °C and 4.0 GHz with the spread on, ramp to
   125 °C over 1 ms and hold there for 100 µs. The ring drifts by the
   parameter file's ``drift_temp_hz_per_c`` from the corner's own
   temperature, −4.06 MHz/°C in the test file, so the ramp slows it by
   406 MHz. That is about 14 band steps and almost three times the 147 MHz
   that the fine curve gives above mid-window. A slip is fb falling a whole
   cycle behind the mean phase it held over the ramp's first window, read
   from the edge times up to the first search. The results are listed below.

   ===============  ========  ==============================  ========================================  ======
   Case             Tracking  Checks                          Figures                                   Result
   ===============  ========  ==============================  ========================================  ======
   drift_loss_hot   off       loss within 256 cycles after    slip at 368.04 µs, loss 5 cycles later,    pass
                              the first slip, loss bit,       2 losses, relocked on band 128
                              locked at the end, band within  (nearest 129 at the search's end),
                              one of the nearest              vctrl 0.458 V at the end
   drift_track_hot  on        no loss, vctrl within 0.20 to   vctrl 0.302 to 0.385 V, 14 band steps      pass
                              0.45 V, locked at the end       from 118 to 132
   ===============  ========  ==============================  ========================================  ======

   Without tracking the loop loses lock at 368.06 and 740.96 µs, and the
   searches land on bands 124 and 128. It ends at 125 °C on band 128 with
   vctrl at 0.458 V, past the V-to-I's window, which the test file's assumed
   fine rows allow up to 0.500 V. On a fine curve that flattens at 0.45 V
   it would lose lock a third time near 125 °C and search again (band 133
   there). The first case failed on the loss rule until the fix of note
   13.8. Each case takes 5 to 7 s of CPU time.

15.7 Hold in lock with the modulator running
   Three cases lock with the spread on at N = 12.8, 16 and 17.6 and hold
   for 400 µs (390 windows, about 12.8 periods of the profile) with
   tracking off. Each must end locked with no loss and the loss bit clear.
   Each also shows how many values the count read less the elapsed cycles
   took over the hold, and every case read 2, so the pair rule of note 13.8
   was armed throughout. All three pass, in 1.7 to 3.5 s of CPU time each.

16. Duty-cycle corrector
========================

The corrector (``circuits/dcc.sp``) averages out and outb through three RC
sections each and integrates their difference on a 1 pF hold capacitor,
which is vskew. The amplifier is a current-mirror transconductor: a 64-fin
slvt pmos pair with 20 µA a side, over lvt nmos loads, with every mirror
device two 40-fin devices in series on 80 mV of source degeneration. Its
output devices are switched at their sources, so the switches open within
two gate delays of en falling and close about 5 ns (0.69 RC of an ideal
140 kΩ and 50 fF) after en rises. The amplifier and its bias stay on for
that delay after en falls and then turn off, and the corrector then draws
only leakage. The figures below come from the ``dcc`` bench at each
corner (runs ``build/dcc_tt``, ``build/dcc_ss_hot`` and
``build/dcc_ff_cold``, schematic, 10 seeds).

=========================  ======  ======  =======
Figure                     tt      ss_hot  ff_cold
=========================  ======  ======  =======
duty_min_pct               49.66   49.61   49.72
duty_max_pct               50.31   50.37   50.32
duty_low_nominal_pct       49.86   49.80   49.89
duty_high_nominal_pct      49.88   49.94   49.91
settle_ns                  10.1    15.3    7.1
offset_sigma_mv            2.98    3.00    2.95
hold_drift_mv              −0.80   0.21    −2.00
power_uw                   71.6    56.3    94.1
in_duty_low_pct            46.79   44.99   47.84
in_duty_high_pct           54.44   56.35   53.18
ripple_mv                  0.20    0.10    0.58
reopen_error_pct           0.06    −0.02   0.17
idle_na                    6.7     96      4.3
duty_error_3sigma_pct      0.57    0.70    0.55
cpu_min                    2.74    2.73    2.69
=========================  ======  ======  =======

16.1 Input duty beyond the buffer's skew range
   The buffer turns a duty error at its input into a larger one at out,
   about 1.4 times at tt and ss_hot. A stand-in tap of 4:8 fins gave 45.2 %
   at tt but 42.4 % at ss_hot, where out reached only 48.8 % with vskew at
   0.1 V, so no corrector could bring it to 50 %. Below about 0.2 V the
   skew stage is flat, because its pmos branch is fully on and its nmos
   branch off. The bench's low stand-in is 5:8 fins (46.8 % at tt, 45.0 %
   at ss_hot), which settles at 0.25 V at ss_hot, and the high one 7:3
   fins (54.4 % and 56.3 %). A tap duty of 45 % or less at ss_hot needs
   the buffer's range widened.

16.2 Loop gain through the buffer
   The buffer moves the duty by 99 %/V of vskew at vdd/2 (buffer bench,
   tt), so 1 mV of vskew is 0.1 % of duty, and the loop gain from vskew to
   the sensed difference runs from 0.8 near the flat ends of the skew range
   to 1.4 at its middle. From an AC run of the amplifier and sense network
   with that gain (schematic, scratch run), a 500 fF hold capacitor left
   32° of phase margin at tt with a loop gain of 1.4, and 700 fF left 38°
   at ff_cold with 1.1, where the weak-inversion pair's gm is 2.7 times
   that at ss_hot. 1 pF gives 51° at ff_cold with 1.1, 43° with 1.4, and
   61° at tt with 1.1. The ss_hot loop is then the slowest, with a time
   constant of about 6 ns at the low input duty.

16.3 Ripple of the sense network
   The first sense network had two sections (25 kΩ with 20 fF, 100 kΩ with
   4 fF), which left 7.6 mV peak to peak between sp and sn at tt, but its
   Elmore delay of 1.25 ns cost about 45° at 100 MHz. Three sections of
   about 0.2 ns each, each four times the impedance of the one before, leave
   5.6 mV there and cost 29° at 100 MHz, with 3 fF of the pair's gates on
   the last one. The ripple on vskew is 0.1 to 0.6 mV peak to peak, most of
   it the skew stage's own kick through its gates, and it repeats every
   cycle. In a scratch run at tt and reltol 1e-3 the duty of successive
   settled cycles moved by 0.017 %.

16.4 False error at reopening
   While en is low out sits low and outb high, and the sense nodes run to
   the rails. The integrator takes in the whole area of that error as the
   nodes recover, so reconnecting at en rising would have moved vskew by an
   estimated 0.1 V. The output switches now close 5 ns after en rises, six
   times the sense network's Elmore delay of 0.84 ns, and reopening moved
   the duty by at most 0.17 % (``reopen_error_pct``). The switches open within two
   gate delays of en falling, before the buffer's gate stops out, so the
   stopping out never reaches the capacitor.

16.5 Floating sources pushed pm above vdd
   The diode sides of the mirrors first had switched copies of the output
   switches. Idle, their source nodes floated, and as they closed the jump
   coupled through 80 fins of gate into pm, which rose to 0.935 V at
   ff_cold, above the 0.735 V supply, and the run stopped with the time
   step at its minimum. The copies are now always on, and with the tail
   and the mirror gates pulled off the diode branches carry nothing while
   idle.

16.6 Leakage while held
   Switched at their drains, the 40-fin output devices would leak into
   vskew directly, an estimated 1 nA a fin at ss_hot. Switched at their
   sources, their own source nodes rise and cut the leakage. Over the
   289 ns with the tap stopped vskew moved by −0.15 mV at tt, +0.36 mV at
   ss_hot and −0.10 mV at ff_cold. The en edges add 0.32 to 0.37 mV as the
   corrector turns off, and −0.5 mV (ss_hot) to −2.3 mV (ff_cold) as the
   switches close again, because the output devices' source nodes jump as
   their current restarts. The loop takes that out within about 3 ns.

16.7 Offset (review finding DR10)
   The pair alone gives 2.65 mV σ, and each degenerated mirror adds about
   0.8 mV at the input. Over the bench's 10 seeds the offset, with the
   sense network, the loads and the bias block's mismatch in, is 2.95 to
   3.00 mV σ against 4.7 mV (row ``dcc_offset``). The amplifier's output
   conductance adds a systematic offset of −0.9 to +0.7 mV over vskew of
   0.25 to 0.43 V (tt), so the settled duty lies 0.06 to 0.2 % below
   50 %, together with the difference between the duty at vdd/2 and the
   mean of out and of outb, whose edges differ.

16.8 Bench runs that continue in phase
   A seed started from the nominal settled vskew and sense nodes, but from
   an operating point with the tap static, saw out 25 ps out of place in
   its first cycle, and vskew jumped 6.5 mV. Every later run now starts
   from the voltages of the stand-in, en, the buffer and the sense nodes
   at the last point of a nominal run, a whole number of periods in.
   Likewise the high input duty could not start from the low one's sense
   nodes: their ripple is in another phase, and vskew moved 1.5 to 4 mV in
   2 ns. Each input duty has its own nominal run.

16.9 Time step
   At reltol 3e-3 vskew wandered by 1 mV from cycle to cycle, 0.1 % of
   duty. At 2e-3 with steps up to 4 ps it wandered by 0.5 mV peak to peak
   at ff_cold, as a slow oscillation that tripped the settling check; 2 ps
   cut that to 0.1 mV for 12 % more time, and reltol 1e-3 cut it as far
   for 40 % more. Halving the step once more, to 1 ps, moved the settled
   duty by −0.001 and −0.005 % (two pieces of the nominal run at the low
   input duty), +0.019 % (seed 1, low) and −0.033 % (seed 4, high), all
   at tt (runs in ``build/dcc_tt``, repeated at 1 ps, schematic).

16.10 en near the buffer's decision point
   With en rising on a clock edge, it reached the buffer's synchronising
   latch near its closing edge, the latch resolved slowly, and at ff_cold
   the step fell to its minimum. en now moves three quarters of a period
   after a clock edge. A hold run at ff_cold still stopped so from one
   saved state, so a run that stops that way is repeated once with half
   the step, and the log says so.

16.11 Held runs
   Newton failed on the corrector's own edges, as it turns off and on,
   with steps of 20 ps or more, and with 4 ps steps 300 ns of hold took
   35 s. The hold is three runs, each from every node's voltage at the end
   of the one before: en falling until the corrector has turned off
   (10 ns), the tap stopped with steps up to 1 ns (289 ns, 0.4 s), and the
   tap restarting 1.2 ns before en rises.

16.12 CPU time
   The bias block holds 60 of the 150 devices of a corrector run and took
   40 % of its time, at about 1.2 s of CPU a simulated ns. Ten seeds at
   two input duties could not each settle from the nominal state within
   the bench's 3 minutes, so each starts where its own loop should settle
   (its open-loop buffer, its offset and the nominal slope), and its
   closed loop runs for 8 cycles to show that it stays there, or for more
   (note 16.16). With the
   nominal slope alone a seed that needed 5 mV of vskew started 1 mV off,
   because the buffer's slope differs by 10 to 20 % between seeds, so the
   search steps until the open-loop difference is within 0.3 mV of the
   offset. The offset sweeps each began with 1.5 s of gmin stepping; one
   nested sweep for the nominal grid and nodesets from the nominal
   operating point for the seeds took them from 21 s to 3 s. The nominal
   runs stop after 20 ns when vskew moves by less than 0.1 mV/ns, and go
   on in 8 ns pieces otherwise (ss_hot takes 36 ns at the low input duty).

16.13 One hundred seeds
   ``make dcc-seeds`` runs the bench over 100 seeds at ss_hot (run
   ``build/dcc_seeds``, schematic, 16.3 CPU-min). At the low input duty the
   settled duty has a mean of 49.86 % and 0.23 % σ, from 49.29 to 50.48 %,
   and at the high one 50.00 % and 0.23 % σ, from 49.41 to 50.58 %. The
   3σ duty error (the mean's distance from 50 % plus three sigmas) is
   0.83 % at the low input duty and 0.69 % at the high one, against the
   specification's 2 %. The offset over the 100 seeds is 2.76 mV σ. The
   seeds that need the most correction at the low input duty settle with
   vskew near 0.19 V, close to the flat end of the skew range, where the
   loop is slowest; the largest move over a settling window was
   0.30 mV/ns.

16.14 Open points
   The sequencer raises and lowers the corrector's en with the buffer's
   en, which suits it: the switches open before the gate stops out. en
   must fall at least one oscillator cycle before the ring stops, as for
   the buffer (note 6.4). After en rises the duty stays uncorrected for
   the 5 to 7 ns of the reopening delay, from vskew as it was held. A tap
   duty of 45 % or less at ss_hot lies beyond the buffer's skew range
   (note 16.1). The reopening kick of 2.3 mV at ff_cold is the largest en
   edge effect, and the loop takes it out within about 3 ns.

16.15 The corrector in the loop's transistor run
   The loop bench's transistor runs now hold the corrector, with its out,
   outb and vskew on the buffer's nets and ibias on the bias block's
   ibias_dcc, in place of the level source on vskew and the diode on
   ibias_dcc. A corrector with en high from the start would integrate the
   stopped ring's static out, and with its delay node and sense nodes
   given by .ic instead, to keep its switches open, the operating point
   failed even from the guide's voltages. Its en now rises with the
   ring's, vskew holds vdd/2 by .ic, and the switches close about 5 ns
   later. At tt (run ``build/loop_tt``, schematic, 15.8 CPU-min) the
   corrector draws 0.052 mW and the loop 5.36 mW, against 5.30 mW with a
   2 fF stand-in on outb in the last clean run. lock_error_ps (1.84),
   count_errors (0), sign_errors (0) and the agreement with the model
   (0.93 % and 4.11 %) are as they were. The transistor runs' nearest
   cycle to the zero-charge point moved from 8.17 to 5.52 ps, still
   outside the offset.

   The ring's tap gives out 47.1 % at tt with vskew at vdd/2. In the
   lagging transistor run, repeated with vskew and out saved (scratch
   run, schematic), the switches closed at 5.4 ns, vskew moved by 27 mV
   in about 4 ns, and out then held 49.85 to 49.92 %. A start from the
   settled vskew at each corner would need the ring's tap duty there,
   which no bench measures yet.

   The loop bench then ran with the corrector at the three corners on one
   revision (runs ``build/loop_tt``, ``build/loop_ss_hot`` and
   ``build/loop_ff_cold``, schematic), with the results below. Every row
   of the bench was met, and the agreement figures equal those of the last
   clean run without the corrector. The corrector adds about 0.5 CPU-min a
   corner.

   =========================  ======  ======  =======
   Figure                     tt      ss_hot  ff_cold
   =========================  ======  ======  =======
   power_mw                   5.36    4.67    6.66
   power_dcc_mw               0.052   0.042   0.069
   lock_error_ps              1.84    3.16    1.05
   count_errors               0       0       0
   sign_errors                0       0       0
   agreement, phase step (%)  0.93    1.05    1.51
   agreement, freq. step (%)  4.11    5.51    4.39
   nearest cycle (ps)         5.52    9.50    5.03
   cpu_min                    15.89   15.10   17.14
   =========================  ======  ======  =======

16.16 Seed starts with the nominal sense nodes
   A seed's closed loop starts with the nominal run's sense nodes, moved by
   half the change of offset each way, while its own buffer at its own
   vskew puts out other edges. Where the two differ the integrator takes in
   the error as the sense sections recover, and vskew runs off before the
   loop turns it back. At the ss_cold crossing (note 17.5) seed 4 started
   at the low input duty with sp1 4.8 mV below and sn1 4.3 mV above the
   values its own buffer gave them in its last open-loop run at the same
   phase, against about 1 mV for seeds 1 and 2, and vskew fell by 0.8 mV
   before it turned. The weak-inversion pair's gm for a given current
   rises as 1/T, by 1.7 times from 125 to −40 °C, so the same error moves
   vskew faster when cold. The seed's vskew was still falling by
   0.544 mV/ns after 8 cycles, beyond the bench's bound of 0.5 mV/ns.

   A seed's closed loop now goes on while vskew moves faster than the
   bound, in further runs of 8 cycles from the voltages of the stand-in,
   en, the buffer, vskew and the sense nodes at the last point of the run
   before, up to five runs in all. The bench fails when the fifth still
   moves faster. The bound is unchanged. Starting each seed from the sense
   nodes of its own last open-loop run would make the kick smaller, but it
   would move every seed's figures, and it was not tried.

17. Crossings
=============

``make crossings`` runs each block's shortest bench once, outside CI, at
four crossings of the specification's ranges. Each crossing is a sign-off
corner with one or two settings moved by ``signoff sim --at``, so the
benches see the moved supply, temperature or passives while the corner
keeps its name. The crossings are listed below.

==================  ========  =====================  ==========================================
Crossing            Corner    Moved                  Conditions
==================  ========  =====================  ==========================================
ss_cold             ss_hot    temp −40               ss, 0.665 V, −40 °C, passives × 1.2
ff_hot_low_supply   ff_cold   temp 125, vdd 0.665    ff, 0.665 V, 125 °C, passives × 0.8
ss_passives_low     ss_hot    rscale, cscale 0.8     ss, 0.665 V, 125 °C, passives × 0.8
ff_passives_high    ff_cold   rscale, cscale 1.2     ff, 0.735 V, −40 °C, passives × 1.2
==================  ========  =====================  ==========================================

The benches are ``pfd`` (detector), ``pump``, ``filter`` (filter, vset
and vcomp), ``dco`` (V-to-I and oscillator), ``divider``, ``bias`` and
``buffer``. The corrector's bench joins them once ``benches/dcc.py``
exists. Each crossing runs in its own folder (``build/crossings/NAME``)
beside the printout of signoff (``NAME.log``). ``benches/margins.py``
reads both and writes ``build/crossings.md``, which lists every bench run,
every figure that a row judges against its limit with its margin, and
every failure. A crashed bench, a figure that is missing and a missed row
are failures, and make then exits non-zero. ``CROSSINGS``,
``CROSS_BENCHES`` and ``JOBS`` take subsets.

17.1 Results
   The table below is from ``make crossings`` on the circuits of this
   revision, three benches at a time (schematic, transistor figures).
   Misses are in bold. The filter bench stopped at ss_cold in that run, so
   its four rows there are from the bench alone after the fix of note 17.2.
   The corrector's three rows come from its own run at the crossings, and
   at ss_cold from the bench alone after the fix of note 17.5.

   ===============  ================  ===========  ==================  ===============  ================
   Row              Limit             ss_cold      ff_hot_low_supply   ss_passives_low  ff_passives_high
   ===============  ================  ===========  ==================  ===============  ================
   range_low        at most 3.2 GHz   3.195        3.176               3.182            3.194
   range_high       at least 4.4 GHz  4.409        4.403               4.416            4.420
   band_overlap     at least 30 %     705          715                 924              363
   fine_steps       at least 6        8.19         8.21                10.52            **4.68**
   vtoi_pole        at least 40 MHz   173          379                 278              234
   ref_spur         at most −35 dBc   −111.8       −87.2               −94.7            −119.7
   pump_mismatch    at most 5 %       2.59         1.88                1.94             2.76
   restore_error    at most 2 mV      1.09         1.31                1.32             1.18
   vset_step        at most 1.0 mV    0.887        0.887               0.888            0.980
   vset_low         at most 0.225 V   0.2014       0.2015              0.2010           0.2229
   vset_high        at least 0.425 V  0.4275       0.4274              0.4269           0.4727
   divider_moduli   0                 0            0                   0                0
   gate_runts       0                 0            0                   0                0
   gate_hold        at least 1        1            1                   1                1
   duty_low         at least 48 %     49.67        49.58               49.39            49.73
   duty_high        at most 52 %      50.34        50.37               50.23            50.36
   dcc_offset       at most 4.7 mV    2.98         2.99                3.09             2.95
   ===============  ================  ===========  ==================  ===============  ================

   The detector and bias benches feed no row and ran at every crossing.
   The detector's reset pulse was 56.2, 55.7, 69.3 and 44.0 ps in the
   order of the table, with no sign error. The bias block started in 58.3,
   6.9, 16.1 and 31.4 ns and gave the pump 3.54, 5.54, 5.42 and 3.92 µA.
   A crossing took 11.2, 11.3, 11.7 and 15.2 CPU minutes. The ss_cold
   figure holds the filter bench only up to its stop, and the bench alone
   took 1.68 CPU minutes after the fix.

   The smallest margins that were met are 3.3 MHz on range_high at
   ff_hot_low_supply, 4.9 MHz on range_low at ss_cold, 1.9 mV on vset_high
   at ss_passives_low and 2.1 mV on vset_low at ff_passives_high.

17.2 Filter bench stopped at ss_cold (fixed)
   The filter bench's leakage run with the comparator found no operating
   point in its last case, where vset is held at the DAC's code-0 level
   (0.201 V) through its output resistance and vctrl is at 0.45 V. gmin
   and source stepping failed, and ngspice named vset. A scratch copy of
   the deck with ``rshunt=1e10`` converged in all four cases (0.31 to
   0.74 nA, mostly the shunts' own current), so the circuit was not at
   fault. The cause was the run's start by gmin stepping, which had also
   left the comparator's latch metastable at every corner, and the fix
   solves each case free of any shunt by Newton from a held and shunted
   solution (note 8.15).

   The unchanged bench stopped after 0.35 CPU minutes in a rerun at the
   crossing (``signoff sim`` at ss_hot with ``--at temp=-40``, folder
   ``build/filter_sscold_before``). After the fix it ran to the end
   (``build/filter_sscold``, schematic) in 1.68 CPU minutes and met
   every row, with restore_error 1.09 mV, vset_step 0.887 mV, vset_low
   0.20145 V and vset_high 0.42752 V. The leakage into the filter is
   0.039 nA there, and the comparator adds 0.027 nA.

   The bench was also run before and after the fix at tt, ss_hot and
   ff_cold (``build/filter_tt``, ``filter_sshot`` and ``filter_ffcold``,
   with ``_before`` added for the runs before it). Every figure is the
   same except vcomp_leak_na, which is 0.1771 nA at tt, 6.2460 nA at
   ss_hot and 0.0461 nA at ff_cold, against 0.1776, 6.2459 and 0.0457 nA
   before. Each change is under 1 pA, the current tolerance of ngspice's
   operating point. The runs took 1.58, 1.41 and 1.75 CPU minutes (1.59,
   1.39 and 1.71 before).

17.3 Fine range at ff with passives +20 % (open)
   fine_steps is 4.68 against at least 6 at ff_passives_high. The 4.0 GHz
   band (99) spans 169.8 MHz over the vctrl window at a median band step
   of 36.3 MHz, and Kvco is 679 MHz/V. The V-to-I's current is set by Rv
   (10 kΩ × rscale) and by the bias block's current, which also falls as
   1/rscale (8.72 µA to the V-to-I here against 12.3 µA at
   ff_hot_low_supply). ff_cold pairs the largest band steps with the low
   passives, which widen the fine range, and gave 6.57 steps in the clean
   CI run. Moving rscale from 0.8 to 1.2 scales that by about 1/1.5, to
   4.4 steps, close to the 4.68 measured, so the miss follows from the
   V-to-I's resistor-set gain. No circuit was changed.

17.4 Model bench at ff with passives +20 %
   To see what the fine range of note 17.3 costs the loop, the model bench
   was run at ff_passives_high (``signoff sim signoff/beatspread.toml model
   --corner ff_cold --at rscale=1.2 --at cscale=1.2 --out
   build/model_ffp``). The first run stopped in the pump table, before the
   model ran. At the first point of the code-4 sweep with up on (vctrl
   25 mV) ngspice reported a singular matrix at ``xpump.gate0``, and gmin
   stepping, source stepping and the transient operating point failed.
   gate0 is not held by leakage. With icp0 low, Nhold0 is on and holds it
   50 nV below vdd, and Npass0 is off (Vgs −0.35 V). The kit's devices do
   not limit Newton's steps, and from ngspice's own first guess the
   iteration runs off to NaN. A scratch operating point of the idle pump at
   code 2 and 0.325 V failed the same way, with every node, vdd included,
   at NaN, so the failure follows the first guess and not one code. The
   circuit has one state there. In scratch decks the same sweep started at
   0.075 V, and one run down from 0.675 V, both reached 16.085 µA at
   25 mV, and a 300 ns transient from the idle pump with up switched on
   settled to 16.085 µA. No circuit was changed. The pump table now starts
   every sweep from the idle pump's node voltages (note 14.9).

   The table below compares the run after the fix with the run at ff_cold
   on the same revision (``signoff sim signoff/beatspread.toml model
   --corner ff_cold``), model figures on blocks characterised on the
   schematic. Every case of the rows calibrated and locked (relock at
   N = 12.8, 16 and 17.6, both spread cases, both supply ramps and the
   carry case), and the ramps and the carry case lost no lock. The jitter
   rows have no figure, because the noise runs are made at ss_hot only.
   Misses are in bold.

   =====================  ======================  ==========  ================
   Figure                 Row                     ff_cold     ff_passives_high
   =====================  ======================  ==========  ================
   relock_ns              at most 1000            385.5       865.8
                          at most 500 (stretch)   385.5       **865.8**
   bw_min_mhz             at least 2.5            4.96        3.28
   bw_max_mhz             at most 6.0             5.59        3.43
   pm_min_deg             at least 50             61.1        62.1
   peak_reduction_db      at least 10             11.60       11.68
   deviation_pct          0.45 to 0.55            0.506       0.502
   track_rise_pct         at most 0.1             0.076       **0.141**
   track_losses           0                       0           0
   carry_reversals        0                       0           0
   cpu_min                about 5 (budget)        4.47        4.60
   =====================  ======================  ==========  ================

   The block figures behind them were band_4g0 99, kvco_mhz_per_v 679
   (1038 at ff_cold), icp_ua 31.6 (47.2), r1_kohm 11.28 (7.52), c1_pf
   29.0 (19.4), vtoi_pole_mhz 234 and leak_na −0.118. The tracking ramps
   took 18 band steps against 15.

   Both the fine curve and the pump current are set by a resistor and the
   bias block's current, so each falls to about 0.66 of its ff_cold value
   and their product, the loop's gain before R1, to 0.44, which R1's 1.5
   times only partly restores. The model was run on copies of the
   crossing's parameter file with parts of ff_cold put back. With every
   fine curve widened by 1.5 about its 0.325 V point, which gives about 7
   steps and a Kvco near that of ff_cold, relock fell to 765 ns, the
   bandwidth rose to 4.93 to 5.19 MHz and track_rise fell to 0.110 %. The
   pump table of ff_cold in place of the crossing's gave nearly the same
   (765 ns, 4.91 to 5.17 MHz, 0.112 %). Both, with the filter of ff_cold,
   gave 445 ns, 5.01 to 5.31 MHz and 0.075 %. The fine range of 4.68 steps
   therefore costs about 100 ns of relock, 1.6 MHz of bandwidth and 0.03 %
   of track_rise, and the pump current, which falls with the same
   resistors, costs about as much again. Restoring either one alone leaves
   track_rise over 0.1 %, so the row stays a listed miss at this crossing,
   with the stretch relock. No circuit or limit was changed.


17.5 Corrector at the crossings (fixed)
   The corrector's bench was run at the four crossings after the others
   (``make crossings CROSS_BENCHES=dcc``, schematic). Its rows held at
   ff_hot_low_supply, ss_passives_low and ff_passives_high. At ss_cold the
   bench stopped at seed 4, at the low input duty, after 1.83 CPU minutes.
   That seed's closed loop ended with vskew still moving by −0.544 mV/ns
   against the bench's settling bound of 0.5 mV/ns, with the duty at
   49.71 %. A rerun of the unchanged bench (``signoff sim`` at ss_hot with
   ``--at temp=-40``, folder ``build/dcc_sscold_before``) stopped in the
   same place.

   The loop was neither slow nor started far from where it settles. The
   search put the start at 275.9 mV, well clear of the flat end of the
   skew range, and vskew fell by 0.07 to 0.16 mV a cycle to 275.1 mV in
   8 cycles, first faster and then more slowly. Run on from its last
   point, it turned and rose by 0.3 mV over the next 8 cycles, ending at
   +0.193 mV/ns. The fall was a kick from the seed's start with the
   nominal sense nodes, and the bench now runs such a seed on in further
   pieces (note 16.16).

   After the fix the bench ran to the end at the crossing
   (``build/dcc_sscold``, schematic) in 2.86 CPU minutes and met every
   row. duty_min_pct is 49.67 % (seed 4, high input duty), duty_max_pct
   50.34 %, offset_sigma_mv 2.98 mV and duty_error_3sigma_pct 0.61 %.
   Seed 4 at the low input duty took one further piece and passed the
   check at 49.74 %. Every other run passed in its first piece, but three
   ended moving by 0.30 to 0.42 mV/ns (seed 4 high, seed 7 low and seed 10
   high), each fastest after three or four cycles and slowing after, so
   the seeds at this crossing lie close to the bound. The other three crossings' figures in note 17.1 are from the
   unchanged bench, in which every seed settled in its first piece, so the
   fix leaves them as they were. They were not run again.

   The bench was also run after the fix at tt, ss_hot and ff_cold
   (``build/dcc_tt``, ``build/dcc_ss_hot`` and ``build/dcc_ff_cold``,
   schematic). No seed took a further piece, and the largest move at the
   end of a seed's run was 0.18, 0.16 and 0.25 mV/ns. The last runs of
   the unchanged bench at those corners are the doubled wire sweep's runs
   at 0.15 fF (``build/wire-c`` and ``build/wire-d``), which hold the
   figures of the table in section 16. Every figure is the same as there
   to all the digits printed, except cpu_min, which is 2.73, 2.72 and
   2.68 against 2.74, 2.73 and 2.69.

18. Doubled wire loads
======================

No analog block of this IP is drawn on ASAP7, so doubled wire loads stand
in for layout. ``make wire-margins`` runs every bench that feeds a row and
takes a transistor corner at tt, ss_hot and ff_cold, once with 0.15 fF on
each local net and once with 0.30 fF, in one ``signoff sim`` call with
``--at cwire=0.15e-15,0.30e-15``. The benches are taken from the
configuration (``dco``, ``divider``, ``loop``, ``model``, ``pump``,
``filter`` and ``buffer`` at this revision, and ``dcc`` once its bench is
in it). The sign-off configuration and its corner table are not changed.
Each bench sees the load through ``SIGNOFF_CWIRE`` and the header's
``cwire`` while the corner keeps its name, so the model bench's noise runs
are still made at ss_hot. The model bench characterises the blocks at the
doubled load and runs the model on what it measured, so the model's rows
at 0.30 fF are the model at those parameters.

``benches/margins.py`` reads the sweep's ``values.csv``, signoff's printout
and the rows of the configuration with its include, and writes
``build/wire-margins.md``. For each row and corner it gives the figure and
its margin at both loads, and the move of the margin from 0.15 to 0.30 fF.
A margin is the distance to the limit, positive when met, and a move is
negative when the margin shrinks. Rows limited to some corners are taken
at those only, and stretch rows are marked and never count as failures.
The logic bench and the flow bench take no corner, so their rows are
listed as not taken, with the reason. A crashed bench or a missing
figure is a failure, never a zero, and make then exits non-zero, as it
does for a missed row. ``BENCHES``, ``WIRE_CORNERS`` and ``JOBS`` take
subsets.

The full sweep costs about 100 core-minutes a load. It was taken once, in
parts that ``WIRE_RUNS`` tables together: the dco, divider, pump, filter,
buffer and model benches at every corner (``build/wire-a``), the loop
bench at every corner with the corrector in its transistor run
(``build/wire-f``, which replaced the first loop runs ``build/wire-b``
and ``build/wire-e`` without it and moved only the power row, from 5.295
and 5.316 mW to 5.361 and 5.381 mW), and the corrector's bench
(``build/wire-c`` at tt, ``build/wire-d`` at ss_hot and ff_cold). The
corrector's runs were made on the same circuit with an earlier copy of its
bench, which held a run settled below 0.3 mV/ns of vskew where the
committed bench takes 0.5 mV/ns. Its figures at 0.15 fF equal those of the
committed bench to within 0.01 % of duty. A first loop run at tt, with the
corrector in the transistor deck, found no operating point for its
transient (note 16.15). The model bench's jitter figures in
``build/wire-a`` predate the fit of note 9.12. Every figure is from
the schematic or from the model on blocks characterised on the schematic,
and none from an extracted layout. The datasheet, section 7.1, holds the
whole table.

18.1 Rows that moved
   Every row that was met at 0.15 fF is still met at 0.30 fF except
   track_rise at ff_cold, and every bench ran to its end. The moves worth
   noting are listed below. Each other row moved by less than a tenth of
   its margin.

   ================  ==========  ===============  ===============  ==========
   Row               Corner      0.15 fF          0.30 fF          Limit
   ================  ==========  ===============  ===============  ==========
   track_rise        tt          0.100 %          **0.190 %**      0.1 %
   track_rise        ss_hot      0.115 %          **0.231 %**      0.1 %
   track_rise        ff_cold     0.076 %          **0.112 %**      0.1 %
   range_low         ff_cold     3.162 GHz        3.199 GHz        3.2 GHz
   relock            ff_cold     385.5 ns         445.0 ns         1000 ns
   lock              ss_hot      3.16 ps          3.66 ps          10 ps
   ref_spur          tt          −111.3 dBc       −108.6 dBc       −35 dBc
   ================  ==========  ===============  ===============  ==========

18.2 Band-step rise at doubled loads (open)
   track_rise doubles at tt and ss_hot. The model's ramps take the same
   number of band steps at both loads (22 at tt, 32 at ss_hot), so the rise
   comes from larger differences between the measured band steps, which the
   band-step logic reads as carries (note 14.7), and not from more steps.
   The carry case stays clean (no reversal, no loss). The cause is the same
   as at 0.15 fF and is not mended here. It is listed in the pending list
   beside the row.

18.3 Range at ff_cold
   The span that holds 4.0 GHz starts at 3.199 GHz at ff_cold with doubled
   loads, 0.7 MHz inside the 3.2 GHz row, against 38 MHz at 0.15 fF. The
   low end rose although a heavier ring runs slower. The dco bench cuts the
   span from its band table at the bottom of the vctrl window (0.20 V). The
   first band of the span is the highest band whose low end lies at or
   below 3.2 GHz, and fmin_ghz is that band's low end. Whenever the row is
   met, the figure therefore lies below 3.2 GHz by less than one band step,
   and where it falls inside that step depends only on where 3.2 GHz lies
   between the low ends of two adjacent bands.

   The dco bench was run twice at ff_cold on the schematic, with
   ``--at cwire=0.15e-15`` and ``--at cwire=0.30e-15`` (2.67 and 2.85
   CPU-min). The low ends of the bands around 3.2 GHz are listed below, in
   GHz at vctrl 0.20 V.

   ======  ==========  ==========  ==========
   Band    0.15 fF     0.30 fF     Move (MHz)
   ======  ==========  ==========  ==========
   70      3.0806      3.0779      −2.7
   71      3.1204      3.1171      −3.3
   72      **3.1621**  3.1599      −2.2
   73      3.2021      **3.1993**  −2.8
   74      3.2428      3.2399      −2.9
   75      3.2827      3.2792      −3.5
   ======  ==========  ==========  ==========

   Every band of both tables (70 to 103) runs slower at 0.30 fF, by 2.2 to
   5.5 MHz at the low end of the window and 2.4 to 6.0 MHz at the high end.
   Band 73's low end lay 2.1 MHz above 3.2 GHz and dropped 2.8 MHz below it
   to 3.1993 GHz, so the span moved from bands 72 to 97 to bands 73 to 97.
   The figure rose by one band step (40.0 MHz between bands 72 and 73) less
   the slowdown. For the same reason the figure is 3.199 GHz at tt already
   at 0.15 fF (the datasheet, section 7.1).

   The figure is a fair measure of the row, which asks that some band reach
   3.2 GHz at the bottom of the window. It can only be missed when no band
   does, and the bands below the span run much lower (band 70 at
   3.078 GHz in the table, band 64 at 2.834 GHz in the bench's placing run,
   both at 0.30 fF). Its distance to 3.2 GHz is not a margin of the design,
   because it always lies between zero and one band step, so 0.7 MHz is not
   a risk and neither the bench nor the circuit is changed. The fmax_ghz
   figure is cut the same way at 4.4 GHz and reads the same way.

19. Band tables at the ends of the ranges
=========================================

``make range-ends`` runs the oscillator bench (``dco``) outside CI at each
sign-off corner with one setting moved by ``signoff sim --at`` to the far
end of its range, so the corner keeps its name and its other settings. The
points are listed below.

================  ========  ==========  =====================================
Point             Corner    Moved       Conditions
================  ========  ==========  =====================================
tt_cold           tt        temp −40    tt, 0.700 V, −40 °C
tt_hot            tt        temp 125    tt, 0.700 V, 125 °C
tt_low_supply     tt        vdd 0.665   tt, 0.665 V, 25 °C
tt_high_supply    tt        vdd 0.735   tt, 0.735 V, 25 °C
ss_cold           ss_hot    temp −40    ss, 0.665 V, −40 °C, passives × 1.2
ss_high_supply    ss_hot    vdd 0.735   ss, 0.735 V, 125 °C, passives × 1.2
ff_hot            ff_cold   temp 125    ff, 0.735 V, 125 °C, passives × 0.8
ff_low_supply     ff_cold   vdd 0.665   ff, 0.665 V, −40 °C, passives × 0.8
================  ========  ==========  =====================================

Each point runs in its own folder (``build/range-ends/NAME``) beside the
printout of signoff (``NAME.log``), and make keeps ``RANGE_JOBS`` of them
(2) going at once. ``make range-ends-table`` reads them with the crossings
table of ``benches/margins.py`` and writes ``build/range-ends.md``, which
lists every run, every row that the bench feeds with its limit, margin and
status, and every failure. A crashed run, a missing figure and a missed row
are failures, and make then exits non-zero. ``RANGE_ENDS`` takes a subset.

19.1 Results
   The table below is from one run of ``make range-ends`` on the circuits
   of this revision (schematic). Every row is met at every point, and the
   table reported 0 failures.

   ============  ================  =======  ======  =============  ==============  =======  ==============  ======  =============
   Row           Limit             tt_cold  tt_hot  tt_low_supply  tt_high_supply  ss_cold  ss_high_supply  ff_hot  ff_low_supply
   ============  ================  =======  ======  =============  ==============  =======  ==============  ======  =============
   range_low     at most 3.2 GHz   3.168    3.197   3.199          3.177           3.195    3.182           3.197   3.174
   range_high    at least 4.4 GHz  4.417    4.417   4.416          4.412           4.409    4.400           4.428   4.421
   band_overlap  at least 30 %     608      669     717            603             705      646             627     684
   fine_steps    at least 6        7.15     7.88    8.36           7.10            8.19     7.65            7.36    7.91
   vtoi_pole     at least 40 MHz   258      245     252            252             173      165             378     401
   cpu_min                         2.58     2.75    2.73           2.51            2.98     3.02            2.40    2.48
   ============  ================  =======  ======  =============  ==============  =======  ==============  ======  =============

   The eight runs took 21.5 CPU minutes. The smallest margins are 0.17 MHz
   on range_high at ss_high_supply and 1.1 MHz on range_low at
   tt_low_supply. Both figures are cut from the band table at 4.4 and
   3.2 GHz and always lie within one band step of the limit when the row
   is met (note 18.3), so neither is a margin of the design. The ss_cold
   point is the crossing of the same name and gave the figures of
   note 17.1 again.

   For reference the bench was also run at the three corners on the same
   revision (``signoff sim signoff/beatspread.toml dco --corner
   tt,ss_hot,ff_cold``, folder ``build/range-ends-corners``, 2.65, 3.30
   and 2.64 CPU minutes). It gave the figures of the clean CI run, with
   band 118, 170 and 90 at 4.0 GHz and fine_steps 7.70, 8.68 and 6.57.

19.2 Band at 4.0 GHz and the drift line
   The bench's table gives each band at vctrl 0.20 and 0.45 V. Below, vctrl
   at 4.0 GHz is interpolated linearly between those two, and a band's
   mid-window frequency is the mean of its two ends. The move is the
   mid-window frequency of the corner's 4.0 GHz band at the point less that
   at the corner. The drift line is the move that the ring's drift per °C
   and per mV predicts, with the figures of the model bench's drift runs
   (section 14: 4.80, 5.08 and 4.14 MHz/mV, −4.03, −4.72 and −3.40 MHz/°C
   at tt, ss_hot and ff_cold). Band 170 lies above the table at ss_cold, so
   its move there is from the drift bench at ss_hot (``signoff sim
   signoff/beatspread.toml dco_drift --corner ss_hot``, folder
   ``build/range-ends-drift``, 1.53 CPU minutes), which held band 170 at
   4.0073 GHz at 125 °C and 4.7860 GHz at −40 °C (vctrl 0.325 V) and gave
   −4.719 MHz/°C and 5.074 MHz/mV, as the model bench did.

   ==============  ===========  ==========  ===========  ===========  ===========  ==========
   Point           Band at the  Band at     vctrl at     Move         Drift line   Difference
                   corner       the point   4.0 GHz (V)  (MHz)        (MHz)
   ==============  ===========  ==========  ===========  ===========  ===========  ==========
   tt_cold         118          108         0.311        +340.6       +261.9       +30 %
   tt_hot          118          131         0.330        −328.5       −403.0       −18 %
   tt_low_supply   118          125         0.318        −175.8       −168.0       +5 %
   tt_high_supply  118          113         0.320        +163.2       +168.0       −3 %
   ss_cold         170          137         0.338        +778.6       +778.8       0 %
   ss_high_supply  170          153         0.325        +358.0       +355.6       +1 %
   ff_hot          90           108         0.315        −567.9       −561.0       +1 %
   ff_low_supply   90           98          0.323        −293.7       −289.8       +1 %
   ==============  ===========  ==========  ===========  ===========  ===========  ==========

   ss_hot and ff_cold lie at an end of both ranges, so their drift line is
   the chord from the corner to the point, and the agreement to 1 % only
   shows that the two benches read the same ring. tt lies inside both
   ranges and shows the shape. Across the whole temperature range the
   band moves by 669.1 MHz, −4.06 MHz/°C against the line's −4.03, but the
   drift is curved: −5.24 MHz/°C from 25 to −40 °C and −3.29 MHz/°C from 25
   to 125 °C. The supply drift is close to straight (+5.02 MHz/mV below
   0.700 V, +4.66 above). The model's drift runs ramp from one end of a
   range to the other, so the line gives them the right number of band
   steps, and at tt the temperature ramp's steepest part runs 30 % faster
   than the line, 0.86 MHz/µs at 165 °C a millisecond.

19.3 Fine range and tracking window at the ends
   Without band tracking the corner's band would need vctrl, taken on the
   line through its two ends, at −0.034, 0.743, 0.525, 0.145, −0.226,
   0.924 and 0.575 V at the points in the order of the table (ss_cold left
   out, where band 170 runs at 4.684 GHz already at 0.20 V). Each lies outside the V-to-I's window of 0.20 to
   0.45 V, and each move is 1.5 to 7.9 times half the fine range that the
   corner's band has at the point (2.94, 3.27, 1.53, 1.51, 7.85, 4.39, 4.88
   and 2.07). The fine range alone therefore holds the calibrated band at
   no range end, as review finding RV1 found at tt, and the drift is taken
   by band tracking.

   With tracking the loop holds a band whose 4.0 GHz point lies at 0.311 to
   0.338 V, within 14 mV of the window's middle, and fine_steps at the
   points is 7.10 to 8.36, above its row of 6, which review finding DR11
   set for ff_cold, and above the 6.57 measured there. The fastest drift is
   the supply ramp at ss_hot, 5.11 MHz/mV at 0.7 mV/µs, or 3.6 MHz/µs.
   In the 4.8 µs that a band step takes at ss_hot (note 12.8) the ring
   moves 17 MHz, 0.21 of the 82.9 MHz half fine range at ss_high_supply,
   which is the smallest of the points. That ramp crosses 17 bands, one
   every 5.9 µs.

   The tracking window is written from the corner's table as vset codes, so
   the question is whether the width set at the corner still holds the
   largest band step at a range end. The model's rule sets the width as the
   largest step of the range over Kvco, plus the spread's 0.5 % of 4.0 GHz
   over Kvco, plus twice three comparator σ and one DAC step. It was
   estimated from each bench table with mid-window steps, Kvco over the
   window, and the comparator σ (0.81, 1.36 and 0.63 mV, section 14) and
   DAC step (0.934, 0.887 and 0.980 mV) of the corner. vset is ratiometric,
   so the codes set at the corner span vdd/750 each and the width set
   follows the supply of the point. The table below gives both widths.

   ==============  ============  ==========  ==============  ===========  ==========  ==========
   Point           Largest step  Kvco        Step in vctrl   Width asked  Width set   Short by
                   (MHz)         (MHz/V)     (mV)            (mV)         (mV)        (mV)
   ==============  ============  ==========  ==============  ===========  ==========  ==========
   tt              33.2          894         37.1            66.2         66.2
   ss_hot          22.7          662         34.4            74.5         74.5
   ff_cold         41.8          1039        40.2            65.2         65.2
   tt_cold         35.7          934         38.2            66.3         66.2        0.1
   tt_hot          30.1          795         37.9            69.8         66.2        3.6
   tt_low_supply   31.6          911         34.7            63.4         62.9        0.5
   tt_high_supply  34.2          869         39.4            69.2         69.5
   ss_cold         29.3          821         35.8            70.1         74.5
   ss_high_supply  27.1          663         40.9            81.0         82.3
   ff_hot          34.6          917         37.7            65.3         65.2        0.1
   ff_low_supply   38.4          1128        34.0            57.5         59.0
   ==============  ============  ==========  ==============  ===========  ==========  ==========

   The estimate was checked at ss_hot against the model's own rule. The
   model bench at ss_hot (``signoff sim signoff/beatspread.toml model
   --corner ss_hot``, folder ``build/range-ends-model``, model on blocks
   characterised on the schematic) wrote a file on which the model's
   ``drift`` case sets the window at codes 95 to 185, 79.8 mV, against the
   estimate's 74.5 mV. The model takes Kvco as the fine curve's slope just
   above 0.325 V (618 MHz/V at band 170) where the estimate takes the chord
   over the window (662 MHz/V). The estimate's error is thus larger than
   every shortfall in the table, of which the largest is 3.6 mV (5 %) at
   tt_hot, so no range end is shown to ask for a wider window than the
   corner sets. At ss_high_supply the model bench's own fine curve of
   band 153 rises by 640 MHz/V above 0.325 V (19.4), and the rule then
   asks for 83.7 mV against the 88.2 mV that codes 95 to 185 span at
   0.735 V. The logic bench has not been run on the tables of the range
   ends, the model bench only at ss_high_supply (19.4), and the steps here
   are those of the nominal table, without mismatch.

19.4 Impulse-sensitivity run stopped at ss_hot with 0.735 V (fixed)
   To check the window with the model's own rule at a range end, the model
   bench was also run at ss_high_supply (``signoff sim
   signoff/beatspread.toml model --corner ss_hot --at vdd=0.735``, folder
   ``build/range-ends-model-high``). It stopped after 4.86 CPU minutes in
   the ring's impulse-sensitivity run, which it makes at ss_hot only, with
   "an edge strays from its segment's grid". The band table, fine curves
   and drift runs had finished (band 153 at 4.0029 GHz at vctrl 0.325 V).

   The fit took every edge before the first kick (3 ns) as the first
   segment, and those included the ring's first cycles from 0.23 ns on. At
   this point the second falling edge of n1 came 307.7 ps after the first,
   against a period of 249.6 ps, and lay 0.158 of a period off the
   segment's grid, past the fit's bound of 0.1. At ss_hot the same edges
   stayed within 0.059 of a period, so the run passed, but they pulled the
   common period of the fit and biased every kick's sensitivity.

   The fit now leaves out every edge before 2 ns (note 9.12), and the bound
   of 0.1 of a period is kept. With the cut, no edge lies more than 0.0001
   of a period off its segment's grid at either point. The table below
   compares the model bench at ss_hot before the change (folder
   ``build/isf-before-sshot``) with the bench after it at ss_hot
   (``build/isf-after-sshot``) and at ss_high_supply
   (``build/isf-after-sshot-high``). Every run is the model on blocks
   characterised on the schematic, and the jitter figures are the model's
   estimate.

   =========================  ==============  ==============  ==============
   Figure                     ss_hot before   ss_hot after    ss_high_supply
   =========================  ==============  ==============  ==============
   mean sensitivity (rad/pC)  2.50            2.29            2.06
   first kick (rad/pC)        6.17            3.88            3.10
   l1mhz_dbc_hz               −92.07          −94.52          −94.84
   jitter_ps                  2.230           2.056           1.878
   ring (ps)                  1.349           1.036           0.962
   V-to-I (ps)                1.722           1.722           1.562
   R1 (ps)                    0.364           0.364           0.338
   pump (ps)                  0.210           0.210           0.194
   comparator's kick (ps)     0.098           0.098           0.085
   reference (ps)             0.021           0.021           0.022
   jitter_spread_ps           7.187           7.135           6.535
   relock_ns                  826.7           826.7           684.5
   bw_min_mhz, bw_max_mhz     2.96, 3.42      2.96, 3.42      3.61, 3.77
   track_rise_pct             0.115           0.115           0.139
   cpu_min                    5.63            5.62            5.44
   =========================  ==============  ==============  ==============

   The ring's term falls from 1.35 to 1.04 ps at ss_hot, and the V-to-I's
   1.72 ps stays the largest. Only the noise tables
   changed, so relock, bandwidth and track_rise kept their values at
   ss_hot. The parameter file of the run before, with its ring noise
   recomputed by the new fit from the same waveforms and run through the
   model's ``rows`` case, gives the figures of the run after to four
   digits. At ss_high_supply the whole bench now runs, and track_rise is
   0.139 % against the row's 0.1 %, above the 0.115 % of ss_hot
   (note 14.7). That point is outside the sign-off's corners, and the row
   was not studied there.

20. Logic through the stock flow
================================

``make flow`` runs ``flow/run.sh``, which takes ``beatspread_logic`` and
the modules below it through the stock OpenROAD-flow-scripts flow for
asap7 (``$FLOW_HOME``) up to the finish stage's reports. Yosys reads the
RTL with its built-in ``read_slang``. The flow times a slow corner (the
platform's WC Liberty, 0.63 V and 100 °C) and a fast one (BC, 0.77 V and
25 °C) in one OpenSTA run, with a derate of 0.95 on early and 1.05 on late
delays at both, and repairs hold to a margin of 10 ps. Synthesis maps at
the slow corner. The flow's work folder lies outside the committed tree
(``build/flow``, or the bench's run folder), and ``NUM_CORES`` comes from
the environment, nproc when unset.

The constraints are in ps and fF. The reference domain (ref_clk) is
clocked at 4 ns. The fb domain is clocked at the highest fb that a band
search can produce. Band 255 runs at 9.407 GHz at ff_cold with vctrl
mid-window (note 7.6), and the top 125 mV of the window adds 132 MHz at
the 1056 MHz/V measured at ff_cold (the datasheet, section 5.2), so the ring
reaches 9.54 GHz and fb 1.1925 GHz over the smallest modulus of 8. The
period taken is 838 ps. Both clocks carry 10 ps of uncertainty. The two
clocks are asynchronous, and rstb is a false path, because the reference
domain synchronises it and the fb domain sees it rise only while fb is
stopped. The inputs and outputs of each domain carry 20 % of its period
as external delay, the inputs a BUFx2 as driver and the outputs 2 fF of
load.

The sign-off bench ``flow`` (``benches/flow.py``) runs the script in its
run folder from an empty work folder and reads three of the flow's
reports. ``flow/corner_slack.tcl``, which the finish stage runs after its
extraction, writes the worst slack of every path group at each corner,
because the stage's own report merges the corners. The detailed router's
metrics give its DRC errors and the nets that break the antenna rule, and
the finish stage's metrics give cells and area. The bench prints the worst
setup and hold slack over both corners, the sum of the router's violations
and the CPU minutes of itself and every child. A failed run, a missing
report, section or corner and a line it cannot read make it fail. Its
reader is tested in ``tests/unit/test_flow.py`` on excerpts in
``tests/cases/``. ``make flow-layout`` draws ``doc/flow_layout.png`` from
the routed GDS with KLayout (``flow/layout_png.py``).

20.1 Ripple adders from the platform's map
   The platform's ``ADDER_MAP_FILE`` maps every adder onto full-adder
   cells in a ripple chain. In the first run (RVT cells, utilisation 50 %)
   the fb domain's worst path ran from the MASH's first accumulator
   through both 24-bit stages to mod, and setup missed by 986 ps at the
   slow corner after routing. The map is now left empty.

20.2 Prefix adders undone by ABC
   Without the map, Yosys builds each adder as a Kogge-Stone tree, but ABC
   then maps the flat netlist and turns the trees back into chains of MAJ
   cells. The MASH path still missed by 334 ps after clock tree synthesis.
   The flow also gave ABC no period, because it takes the first
   ``-period`` of the SDC as text and found a Tcl variable there. The fb
   clock is now created first, with its period written out. That alone
   changed no slack, since the platform's speed script does not map
   against the period.

20.3 Adders kept whole, and LVT cells
   With ``SWAP_ARITH_OPERATORS`` (and ``OPENROAD_HIERARCHICAL``, which it
   needs) every adder of 10 bits or more is wrapped as a module of its own
   that ABC leaves whole, and OpenROAD swaps each for the architecture that
   its slack needs. With hierarchical synthesis as well, the MASH path then
   missed by 237 ps after clock tree synthesis, because the second stage's
   carry still waited for the first stage's sum. LVT cells beside RVT
   (``ASAP7_USE_VT``) with the adders unwrapped gave −37 ps there instead.
   Synthesis maps most of the logic onto the LVT cells (6469 of the 8723
   logic cells in the final run), and the block leaks 71 µW at the slow
   corner (finish stage's power report).

20.4 MASH stages summed at once (RTL change)
   With the wrapped adders, the LVT cells and a utilisation of 40 %
   together, the original MASH met by 36 ps after routing, but the
   triangle's ``rising`` flag missed by 5.4 ps at the slow corner, and hold
   was met by 8.2 ps. The MASH now forms acc1 + acc2 + word_frac in one
   sum through a carry-save row. Its low 24 bits are the second stage's
   sum and its top two bits the two carries added, and the modulus
   candidates come from registers alone, so the carries only select one.
   A Yosys equivalence check (``equiv_make``, ``equiv_simple -seq 2``,
   ``equiv_induct``) proved the new module equal to the old at every
   register, and a copy with one wrong candidate was refused. The logic's
   testbenches, the reset test and the modulator's test pass, and the
   logic bench prints the same figures for every case as with the old
   module. The MASH path then met by 118 ps, and the block closed at both
   corners.

   The path that binds after the change is still ``rising``, a 13-bit
   increment compared with ``half_taken``, which is too narrow to be
   wrapped, so ABC builds it as a chain. Its slack moves with synthesis
   alone. It was −5.4 ps with the old MASH, +75.3 ps with a first form of
   the new one that chose the modulus in a case statement, and +25.5 ps
   with the committed form, which Icarus reads without a warning. Its
   margin is therefore the first to check after any change to the fb
   domain.

20.5 Corner report stopped the finish stage
   OpenSTA's ``report_units`` takes no redirection, and the first corner
   report stopped the finish stage with STA-0564. The hook now writes it
   through ``sta::redirect_file_begin``.

20.6 Run time
   Detailed routing takes 22.0 of the final run's 31.3 CPU minutes. Its
   first two iterations each route the whole block (8.1 and 8.0 CPU
   minutes), and pin access runs once for global routing and again for
   detailed routing (2.0 CPU minutes each). The whole run took 30.3 CPU
   minutes at a utilisation of 50 % and a placement density of 0.60 (RVT
   cells alone), 28.1 at 40 % and 0.50, and 27.2 at 30 % and 0.40, where
   the router's first iteration left 2017, 1643 and 1573 violations (all
   three with the first form of the new MASH). The routing time is
   therefore set by the block's 9,300 or so cells and the kit's fine grid
   rather than by congestion. The flow is over the bench's budget of about
   10 core-minutes, and inside the 200 of the whole of CI.

20.7 Fast Liberty of a later issue
   The platform's fast SIMPLE Liberty is a later issue (250407), whose XOR,
   XNOR and half-adder cells carry one more arc, without a condition, than
   the slow file's. OpenSTA warns (STA-1111) that the slow cells lack it.
   The warning runs only that way, so every arc of the slow cells, from
   which the timing graph is built, found its fast twin, and the fast
   corner's delays are its own.

20.8 Results
   The figures below come from the flow bench's run with ``signoff sim
   signoff/beatspread.toml flow`` on this revision (run folder
   ``build/signoff/beatspread.sim.flow``), with NUM_CORES = 3, on the
   routed layout with parasitics extracted by OpenRCX.

   ==============================  ============  ============
   Figure                          slow          fast
   ==============================  ============  ============
   worst setup slack (ps)          25.46         417.58
   worst hold slack (ps)           35.73         9.17
   ==============================  ============  ============

   The router left 0 DRC errors and 0 nets that break the antenna rule.
   The block holds 9,286 cells of 1,144 µm² (904 registers, 1,041 tie
   cells, 563 tap cells and 228 repair buffers among them) in a core of
   2,563 µm², 45 % full. The run took 31.3 CPU minutes and 14.6 minutes of
   wall time on 3 cores. All three flow rows are met.

21. Planted faults
==================

A planted fault is a patch under ``tests/faults/`` that ``signoff run``
applies to a copy of the project and its build. The copy reruns the row
that the fault names at every corner, and the fault is caught only when
that row fails in a bench that runs to its end. In a whole ``signoff run``
the faults check takes the clean items from the run's own spec check, so
only the faulted rows are rerun. In the clean CI run of the datasheet,
section 10.2, the check caught all three faults in 630 s. The figures
below come from the runs that each note names, and the clean CI run gave
the same row figures, with the CPU minutes of the datasheet, section 10.1. Run alone (``--only faults``) it first reruns the
whole spec check on the clean tree as its baseline, which took longer than
its 60-minute limit on two cores (note 21.3).

21.1 Logic fault: the modulator's delayed carry
   In ``mash.sv`` the select that takes the second stage's carry out of the
   summed accumulators has its two arms swapped, ``total[24]`` where
   ``total[25]`` belongs and the reverse
   (``tests/faults/mash_wrong_carry.patch``). The arms differ in one digit
   and the patched logic still verilates with ``-Wall``. The delayed carry
   that the modulus subtracts is then wrong, and the mean ratio moves off
   the programmed word (by 2.6 % at N = 16.05 in ``writes_locked``).

   The fault was first written against the modulator before its two stages
   were summed at once (note 20.4), as ``carry2_last`` taking ``sum1[24]``
   in place of ``sum2[24]``. On the present module that slip leaves
   ``carry2`` unread, Verilator's ``-Wall`` stops the build, and a build
   that fails is no catch, so the slip was moved to the select.

   Row ``logic_bench`` catches it with 11 failed cases, against none on the
   clean tree (``make logic-bench-fresh`` and the logic bench on a patched
   copy). The reset test still reads no unknown output. The failed cases
   are listed below with the figure that failed.

   ================  ==================================  ===============
   Case              Fault                               Required
   ================  ==================================  ===============
   cold_3200         band 91, vctrl margin −34.7 mV      band 91, ≥ 0
   cold_4000         band 96, vctrl margin −254.7 mV     band 118, ≥ 0
   cold_4400         band 131, vctrl margin −42.1 mV     band 131, ≥ 0
   hold_4000         13 losses of lock                   0
   spread_16         mean error 669,839 LSB              −1 to 1
   spread_13         mean error 544,862 LSB              −1 to 1
   search_gate       6 trials over frequency             0
   writes_locked     ratio error 26,482 ppm              −50 to 50
   track_carry       calibrated to band 130              band 127
   drift_loss_hot    fb never slipped a whole cycle      a slip, then loss
   drift_track_hot   36 losses, vctrl 0.088 to 0.632 V   0, 0.2 to 0.45 V
   ================  ==================================  ===============

   The modulator's own Icarus test in ``make test-logic`` fails on the
   patched copy as well.

   The copied ``build/model`` cannot serve the fault's build, because its
   CMake cache holds the absolute path of the tree that configured it.
   CMake refuses such a folder, and a build that followed the cache would
   write into the original. The fault's build is therefore
   ``make logic-bench-fresh``, which configures ``build/fresh`` in the copy,
   builds the logic bench alone and puts it in ``build/model``. The old
   binary is removed before the copy, because a copied tree may share that
   file with the original. The build took 1.65 CPU minutes (99 s user and
   16 s system at two jobs) and the bench 0.38, so the fault costs about
   2 CPU minutes of CI.

21.2 Circuit fault: the clock gate's series pair at one fin
   In ``buffer.sp`` the clock gate's series nmos pair (``Nga_nb`` and
   ``Nga_ng``) is drawn at one fin instead of eight
   (``tests/faults/gate_stack_one_fin.patch``). One fin is the size of the
   hold device beside them, and the gate input looks untimed because it
   settles long before b rises. ``Nga_ng`` takes its size from ``Nga_nb``,
   so a single mistyped value sets both. The fall of gated, and with it the
   rise of out, then comes late, and the output's pulses narrow.

   Row ``gate_runts`` catches it at every corner, as the table below shows.
   The bench ran to its end at each corner, and ``gate_hold`` stayed at 1.

   =========  =============  ==============  ==================
   Corner     Clean runts    Fault runts     Fault CPU minutes
   =========  =============  ==============  ==================
   tt         0              154             1.95
   ss_hot     0              147             1.61
   ff_cold    0              46              1.82
   =========  =============  ==============  ==================

   The fault costs 5.4 CPU minutes of CI. The buffer bench's duty deck at
   4.4 GHz with vskew at mid-supply, run outside signoff, gives 38.0, 34.2
   and 40.1 % duty at tt, ss_hot and ff_cold, against 49.9, 49.8 and
   49.8 % on the clean circuit. At ff_cold every pulse of the gate cases
   lies between 39.8 and 40.08 % of the period, so the 46 runts there sit
   on the limit, and the catch rests on tt and ss_hot.

   Slips in the gate's wiring were tried first, in copies, and none could
   be planted. With the clock gate's enable devices on ``sync`` instead of
   ``gate``, the gate latch was bypassed and en passed within the clock's
   high half. With the gate latch's n clock on ``in`` instead of ``a``, or
   its p clock on ``a`` instead of ``in``, the latch no longer wrote one of
   en's edges. With its p clock on ``d`` instead of ``b``, the decision point moved
   away from the synchronising latch's. The bench stopped at tt in each
   case, on a gate that failed to follow en or on a resolution time that
   did not grow towards the decision point, and a stopped bench is no
   catch. Slips that slow the latches leave the margin of note 6.2, and
   gave no runt. The synchronising latch in rvt, and the whole buffer in
   rvt, were run at all three corners (tau 5.33 ps and an 88.7 ps
   resolution at ss_hot for the former). The synchronising loop inverter at
   one fin (tau 5.82 ps) and the gate latch's output inverter at one fin
   were run at ss_hot. A single device of the series pair at one fin gave
   42.8, 41.1 and 43.7 % duty at 4.4 GHz, and no runt in the bench at tt.

21.3 Pump code bit typed at twice its fins
   The fault ``pump_code_msb`` gives the top bit of the pump's code mirror
   (Ncode31 and its switch Ncode32) 48 fins in place of 24. The bit stands
   for 8 units of 3 fins. Written from the top down, the series 24, 12, 6
   and 3 is easily begun one step too high, and 48 fins is also the size of
   the pmos reference stack in the same file. The comment beside the device
   still reads 8 units, and no row of the sign-off judges Icp by itself.

   Code 8 then copies 16 units, so Icp roughly doubles at codes 8 and 9,
   which the model uses at 4.0 and 4.4 GHz, while code 6 at 3.2 GHz keeps
   its current. The model bench measures the pump table at every code, and
   the model's closed-loop bandwidth at 4.0 and 4.4 GHz rises with it. The
   row bandwidth_high (at most 6 MHz) catches the slip at every corner,
   most plainly at ff_cold. The phase margin falls by 0.8 to 5.3° and
   stays above its row. Relock moves by 0.1 % or less and track_rise by
   2 % or less, and the jitter estimate at ss_hot falls from 2.06 to
   1.58 ps with the wider loop. Under the fault every case of the bench
   still calibrates and locks, and the bench prints every figure.

   The table below compares the clean run with the fault's run, both made
   by one ``signoff run signoff/beatspread.toml --only faults -j 2`` on the
   same revision. The figures are the model bench's, from the model on
   blocks characterised on the schematic. Each cell holds the clean figure
   and then the fault's, and misses are in bold.

   =========  ===============  ===============  ===============  ===============  ============
   Corner     icp_ua (code 8)  bw at 4.0 GHz    bw at 4.4 GHz    bw_max_mhz       pm_min_deg
   =========  ===============  ===============  ===============  ===============  ============
   tt         36.2, 71.1       4.31, 8.43       4.34, 8.03       4.34, **8.43**   62.1, 57.8
   ss_hot     29.7, 56.1       3.42, 6.38       2.96, 5.21       3.42, **6.38**   61.9, 56.5
   ff_cold    47.2, 93.3       5.21, 10.30      5.59, 10.26      5.59, **10.30**  61.1, 60.3
   =========  ===============  ===============  ===============  ===============  ============

   The fault's reruns of the model bench took 5.00, 7.05 and 6.13 CPU
   minutes at tt, ss_hot and ff_cold (18.2 in all, the bench's cpu_min
   figure), on a machine shared with other runs. Before judging the fault,
   that command also ran the whole spec check on the clean project as its
   baseline, every bench at every corner. The baseline's benches took
   104 CPU minutes, and signoff stopped it after 60 minutes of wall time
   while the loop bench was still running at ff_cold, so the faults check
   ended in error although the fault's own run had failed bandwidth_high
   at all three corners. In the clean CI run the whole ``signoff run``
   took its clean items from its own spec check, and the fault was caught
   with the same figures (8.43, 6.38 and 10.30 MHz) in reruns of 5.18,
   6.92 and 5.27 CPU minutes.

22. Datasheet plots
===================

``make plots`` draws the datasheet's plots into doc/plots/ from the
folders of a sign-off run, and runs the model's ``noise``, ``spectrum``
and ``trade`` cases on the model bench's parameter file at ss_hot.

22.1 Phase margin of a weak pump code
   The ``trade`` case prints the bandwidth and phase margin of each pump
   code from the model's lock-in. On the ss_hot parameter file with every
   pump current scaled by 0.523, code 2 crossed over below 0.5 MHz, the
   lowest tone of the lock-in, and the phase margin's search raised an
   error that ended the whole sweep. Such a code now gets a note in place
   of its two figures, and the sweep goes on. The lock-in's range was left
   alone, because the rows' bandwidth and margin are read on it.

22.2 Bandwidth under the pump's current spread
   The pump's current spreads by 15.9 % σ over the pump bench's eight
   seeds at ff_cold and by 8.8 % σ at ss_hot (note 3.7). The ``trade`` case
   was run at 4.0 GHz on copies of the model bench's parameter files of
   ss_hot and ff_cold (``signoff sim`` runs of 2026-12-23) with every pump
   current scaled, which gives the model's bandwidth and phase margin at
   ±3σ. The copies are not kept. The table below gives the figures
   (model).

   =========  =======================  ===============  ================
   File       Icp scale                Bandwidth (MHz)  Phase margin (°)
   =========  =======================  ===============  ================
   ss_hot     1 (code 8)               3.42             61.9
   ss_hot     0.523 (−3σ of 15.9 %)    1.84             59.6
   ss_hot     0.736 (−3σ of 8.8 %)     2.53             not taken
   ss_hot     1.264 (+3σ of 8.8 %)     4.34             not taken
   ss_hot     1.477 (+3σ of 15.9 %)    5.06             59.4
   ff_cold    1 (code 8)               5.21             61.3
   ff_cold    0.523                    2.97             54.7
   ff_cold    1.477                    7.66             61.8
   =========  =======================  ===============  ================

   With ff_cold's own spread the bandwidth passes 6 MHz at +3σ, so
   bandwidth_high is not held under mismatch there, and with that spread at
   ss_hot the bandwidth falls below 2.5 MHz. The phase margin stays above
   54°. The spread comes mostly from the code mirror's devices, and the item
   stays open in the pending list.
