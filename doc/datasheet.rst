.. ----------------------------------------------------------------------------
.. datasheet.rst   clock generator figures, ports and registers
.. ----------------------------------------------------------------------------

====================
beatspread datasheet
====================

1. Function
===========

beatspread is a 4.0 GHz spread-spectrum clock generator for the main clock of
a system-on-chip, designed at transistor level on the ASAP7 predictive FinFET
models. A 250 MHz reference drives a charge-pump loop, and a fractional
divider sets the output anywhere from 3.2 to 4.4 GHz with a triangular
down-spread of up to 0.5 %. The design is pre-layout. Every analog block is a
hand-written subcircuit on the kit, the control logic is synthesisable
SystemVerilog, and a C++ loop model built around the Verilated logic covers
cold start, calibration and the long runs.

The oscillator is built from eight binary-weighted three-stage rings that
share their three nodes, after Pokharel et al., Design of Highly Linear, 1GHz
8-bit Digitally Controlled Ring Oscillator with Wide Tuning Range in 0.18um
CMOS Process, section III. Each stage is a tristate cell, an inverter followed
by a transmission gate, and band bit k enables ring k of 2^k unit widths. A
ring that is off loads the shared nodes as one that is on does, so the node
load is the same in every band and the fine gain hardly moves with the band.
A ninth, current-starved ring gives the fine tuning, and its starving biases
come from the loop filter through a V-to-I converter.

The loop contains a NAND phase-frequency detector with a reset delay, a
cascoded charge pump whose down current is servoed to its up current through
a replica, and a second-order RC filter. The divider is an extended-range
chain of TSPC 2/3 cells with moduli 8 to 31, and a second-order MASH 1-1
modulator in the logic sets the modulus on every fb cycle. A bias generator
references the pump and V-to-I currents to a resistor of R1's kind, so Icp
tracks 1/R. The filter and pump values are given in the table below, before
the corner's scaling of the passives (section 4).

=========================  =====================================
Parameter                  Value
=========================  =====================================
R1                         9.4 kΩ
C1                         24.2 pF
C2                         1.51 pF
Filter zero, pole          0.70 MHz, 11.9 MHz
Icp                        4.5 µA a code step, 36 µA at code 8
=========================  =====================================

After enable the logic waits for the bias, presets the filter to the middle
of the vctrl window and runs a binary band search that counts fb against the
reference. The loop then closes, and lock is declared when the cumulative
count of fb less ref stays within ±1 over four windows of 256 reference
cycles. In lock the ring still drifts with supply and temperature by more
than its fine range can hold, so the logic checks the filter's C1 node
against a window every 512 reference cycles with a clocked comparator
(vcomp) and a DAC (vset), and steps the band by one when C1 leaves the
window. Each step presets the filter to the step's learned equivalent, so
that the output frequency barely moves.

Standby stores the filter as a vset code, found by successive approximation
with the comparator's inputs both ways, and holds the filter on that code
while the ring, divider, pump, output gate and corrector stop. Wake starts
the ring and the divider on one reference edge, with the first modulus
shortened by the ring's start latency, and the loop relocks without a
search. The down-spread is subtracted from the whole ratio word in the fb
domain, so the mean ratio runs from 12.74 to 17.6 and the modulus from 11 to
19.

The ring's buffer tap drives an inverter buffer into the chip's 20 fF clock
tree. The buffer holds a glitch-free gate, which keeps its output low through
every band search, and one stage whose edge skew is set by vskew. The
duty-cycle corrector averages out and outb through three RC sections each,
integrates their difference on a 1 pF hold capacitor with a current-mirror
amplifier, and drives vskew, so the loop settles where out and outb have
equal averages.

2. Block diagram
================

The diagram below shows the loop as built. vcomp compares the filter's C1
node (c1) with vset, and its inputs are exchanged while swap is high.

::

               +-----+ up/dn +------+ vctrl +--------+ pfine/nfine +-------------------+ tap_buf +---------+
    ref ------>| PFD |------>| pump |---+-->| V-to-I |------------>| DCO 8 band rings  |-------->| buffer  |--+--> clk_out
    250 MHz    +-----+       +------+   |   +--------+             | + 1 fine ring     |         | gate,   |  |
                  ^ fb        ^ icp[3:0]+--[filter R1 C1 | C2]    +-------------------+         | skew    |  | out, outb
                  |                     |   preset to vset          ^ band[7:0]   | tap_div     +---------+  |
                  |                     |    c1 |                   |             |              ^ en  ^      |
             +----------+  +------+  +------+  +-------+            |             |                    |      v
             | divider  |  | bias |  | vset |->| vcomp |--> above   |             |              vskew |  +-------+
             | 2/3 x4+1 |  +------+  | DAC  |  | swap  |            |             |                    +--|  DCC  |
             +----------+            +------+  +-------+            |             |                       +-------+
                  ^ mod[4:0]  ^ clk <-----------------------------------------------+                        ^ en
             +---------------------------------------------------------------------------------------+
             | beatspread_logic                                                                      |
             |   reference domain: registers, sequencer, band search, lock detector, filter code     |
             |   fb domain: fb counter, spread profile, MASH 1-1                                     |
             +---------------------------------------------------------------------------------------+

3. Ports and registers
======================

3.1 Pins
--------

The IP's pins are listed in the table below. Every other port of sections 3.2
and 3.3 is internal.

==================================  =========  ======================  ===========================================================
Pin                                 Direction  Block                   Function
==================================  =========  ======================  ===========================================================
ref                                 in         pfd, beatspread_logic   250 MHz reference (pfd ref and ref_clk)
clk_out                             out        buffer                  output clock (buffer out) into the clock tree, low while gated
vdd                                 supply     every block             0.7 V ±5 %
vss                                 supply     every block             ground
rstb                                in         beatspread_logic        asynchronous reset, active low
reg_write, reg_address[3:0]         in         beatspread_logic        register bus (section 3.4)
reg_write_data[31:0]                in         beatspread_logic        register bus
reg_read_data[31:0]                 out        beatspread_logic        register bus
locked, alarm                       out        beatspread_logic        status (section 3.3)
==================================  =========  ======================  ===========================================================

3.2 Analog blocks
-----------------

The analog blocks and their ports are listed in the following table, in
netlist order.

=======  ===================  ================================================
Block    File                 Ports
=======  ===================  ================================================
pfd      circuits/pfd.sp      ref fb en up upb dn dnb vdd vss
pump     circuits/pump.sp     up upb dn dnb en icp[3:0] ibias vctrl vdd vss
filter   circuits/filter.sp   vctrl c1 vset preset vdd vss
vset     circuits/vset.sp     code[7:0] en vset vdd vss
vcomp    circuits/vcomp.sp    clk swap vctrl vset above vdd vss
vtoi     circuits/vtoi.sp     vctrl en ibias pfine nfine vdd vss
dco      circuits/dco.sp      band[7:0] pfine nfine en tap_div tap_buf vdd vss
divider  circuits/divider.sp  clk mod[4:0] rstb fb vdd vss
bias     circuits/bias.sp     en ibias_cp ibias_vtoi ibias_dcc vdd vss
buffer   circuits/buffer.sp   in en vskew out outb vdd vss
dcc      circuits/dcc.sp      out outb en ibias vskew vdd vss
=======  ===================  ================================================

vcomp's vctrl input is tied to the filter's c1 port. The bias block's three
outputs feed the pump (ibias_cp), the V-to-I (ibias_vtoi) and the corrector
(ibias_dcc). The oscillator's tap_div clocks the divider and its tap_buf
drives the buffer, whose out and outb are sensed by the corrector. vset is an
8-bit ratiometric DAC whose output is (227.6 + code) / 750 of vdd, about 1 mV
a step. Resistors and capacitors are ideal and scaled by the corner's
``rscale`` and ``cscale``, and every local net carries ``cwire``. Devices are
sized from the figures of the document Kit tables, and the reason for each
size is given beside the device.

3.3 Logic ports
---------------

The control logic is the module beatspread_logic (rtl/beatspread_logic.sv).
Its ports are listed in the table below.

====================  =========  ======  ================  ======================================================================
Port                  Direction  Domain  Connects to       Function
====================  =========  ======  ================  ======================================================================
ref_clk               in         ref     reference         250 MHz clock of the reference domain
fb                    in         fb      divider fb        clock of the fb domain
rstb                  in         both    chip reset        asynchronous reset, active low, held low for longer than one fb period
reg_write             in         ref     register bus      write strobe, taken on a rising edge of ref_clk
reg_address[3:0]      in         ref     register bus      register address (section 3.4)
reg_write_data[31:0]  in         ref     register bus      write data
reg_read_data[31:0]   out        ref     register bus      the addressed register, combinational
above                 in         async   vcomp above       comparator decision, through a two-flop synchroniser
vcomp_clk             out        ref     vcomp clk         one pulse a decision, only when a decision is wanted
vcomp_swap            out        ref     vcomp swap        exchanges the comparator's inputs for the second search
bias_en               out        ref     bias en           bias on from BIAS onwards
dco_en                out        ref     dco en            ring running
band[7:0]             out        ref     dco band[7:0]     band code, all bits changed on one edge
divider_rstb          out        ref     divider rstb      divider released, low stops it
mod[4:0]              out        fb      divider mod[4:0]  modulus from the MASH
pump_en               out        ref     pfd en, pump en   loop closed
icp[3:0]              out        ref     pump icp[3:0]     pump code, reduced through a band step's settle
preset                out        ref     filter preset     ties vctrl and C1 to vset
vset_en               out        ref     vset en           DAC on from BIAS onwards
vset_code[7:0]        out        ref     vset code[7:0]    preset level, window thresholds and search codes
buffer_en             out        ref     buffer en         output gate, low through every band search
dcc_en                out        ref     corrector en      corrector running, held while the gate is closed
locked                out        ref     chip status       loop in lock
alarm                 out        ref     chip status       calibration failed, or tracking stopped at band 0 or 255
====================  =========  ======  ================  ======================================================================

The modulator (rtl/mash.sv, ports fb rstb load fractional ratio[28:0] hold
hold_mod[4:0] mod[4:0]) is part of beatspread_logic. It also runs alone in
the loop bench's co-simulation, where its hold ports stay off.

3.4 Registers
-------------

Registers are written on a rising edge of ref_clk while reg_write is high
and read combinationally at reg_address. rstb resets every field to the
value given below. Codes of vset are in DAC steps of about 1 mV, and cycles
are reference cycles unless stated. Addresses 0xD to 0xF read 0 and ignore
writes. The register map is given in the following table.

=======  =======  =====  =======================================================================  ================  ======
Address  Name     Bits   Field                                                                    Reset             Access
=======  =======  =====  =======================================================================  ================  ======
0x0      CONTROL  0      enable                                                                   0                 RW
..                1      standby                                                                  0                 RW
..                2      fractional (MASH in fractional mode)                                     0                 RW
..                3      spread_en                                                                0                 RW
..                4      track_en (band tracking in lock)                                         0                 RW
..                5      band_override (search takes override_band)                               0                 RW
..                8      recalibrate, a one-cycle pulse when written as 1                         0                 W1P
0x1      RATIO    28:0   ratio {N_int[28:24], F[23:0]}                                            16.0 (0x1000000)  RW
0x2      SPREAD   19:0   spread_step, profile step a fb cycle, in LSBs of F                       0                 RW
0x3      PROFILE  12:0   half_period, fb cycles a half triangle                                   3906              RW
0x4      LOOP     3:0    icp, pump code, N/2 rounded                                              8                 RW
..                7:4    wake_trim, cycles taken off the first modulus after wake                 0                 RW
0x5      WINDOW   7:0    upper_code, upper tracking threshold                                     0                 RW
..                15:8   lower_code, lower tracking threshold                                     0                 RW
..                23:16  band_step, start of the learned step up                                  0                 RW
..                31:24  mid_code, preset level of a search                                       128               RW
0x6      BAND     7:0    override_band                                                            0                 RW
0x7      STATUS   7:0    band                                                                     0                 RO
..                15:8   filter_code, taken at standby entry                                      0                 RO
..                16     locked                                                                   0                 RO
..                17     calibration_failed                                                       0                 RO
..                18     track_bottom, tracking stopped at band 0                                 0                 RO
..                19     track_top, tracking stopped at band 255                                  0                 RO
..                20     lock_lost_seen, loss of lock since enable                                0                 RO
..                27:24  state (section 8.1)                                                      0                 RO
0x8      LEARNED  7:0    learned_step, the learned step up                                        0                 RO
..                31:16  steps_taken, band steps since enable, saturating                         0                 RO
0x9      BOUNDS   7:0    up_bound, most a plain step up moves vctrl                               255               RW
..                15:8   down_bound, least a plain step down moves vctrl                          0                 RW
..                23:16  carry_up_bound, move of a carry up                                       255               RW
..                31:24  carry_down_bound, move of a carry down                                   0                 RW
0xA      STEP     7:0    down_start, start of the learned step down                               0                 RW
..                11:8   carry_bit, lowest band bit whose change makes a carry (8: none)          8                 RW
..                15:12  up_guard, added to the learned step up                                   0                 RW
..                19:16  down_guard, taken from the learned step down                             0                 RW
..                23:20  pull, 64ths of a step up by which vset starts lower                      0                 RW
0xB      PRESET   7:0    preset_cycles, preset held after the band bits change (0 counts as 1)    32                RW
..                11:8   halving_cycles, cycles for each halving of the pull                      0                 RW
..                15:12  lead_cycles, preset ahead of the band bits on a step up (0 counts as 1)  1                 RW
0xC      DOWN     7:0    learned_down, the learned step down                                      0                 RO
=======  =======  =====  =======================================================================  ================  ======

The pump code must follow the ratio. The bandwidth rows are met with icp at
N/2 rounded, halves up (6 at N = 12.8, 8 at N = 16 and 9 at N = 17.6), so
the reset value of 8 suits ratios from 15 to just below 17 only. The
window, bounds, guards, pull and timing fields follow from the corner's
band table and filter. The model's register settings (``chip_settings`` in
model/src/cases/settings.cpp) show how they are worked out.

4. Operating conditions
=======================

The IP is specified over the conditions below.

=============================  =======================================================================
Condition                      Value
=============================  =======================================================================
Supply (vdd)                   0.700 V ±5 % (0.665 to 0.735 V)
Temperature                    −40 to 125 °C
Reference                      250 MHz
Output                         3.2 to 4.4 GHz (N = 12.8 to 17.6), 4.0 GHz nominal
Spread                         triangular down-spread up to 0.5 % at 32 kHz
Mean ratio at full spread      down to 12.74
Divider modulus in use         11 to 19 (8 to 31 available)
Loop bandwidth                 2.5 to 6 MHz, 4 MHz nominal, with icp at N/2 rounded (section 3.4)
Output load                    20 fF clock tree
Passives                       ideal, ±20 % over corners
Wire load                      0.15 fF on each local net
Mismatch                       threshold offset of 15 mV σ for one fin, scaled by 1/√fins
=============================  =======================================================================

4.1 Sign-off corners
--------------------

Every bench runs at the three corners of the sign-off, which are given in
the table below. ``rscale`` and ``cscale`` scale every resistor and capacitor,
``cwire`` is the load on each local net and ``vtsigma`` the threshold σ of
one fin.

=======  =======  =======  ================  ======  ======  ==========  =============
Corner   Process  vdd (V)  Temperature (°C)  rscale  cscale  cwire (fF)  vtsigma (mV)
=======  =======  =======  ================  ======  ======  ==========  =============
tt       tt       0.700    25                1.0     1.0     0.15        15
ss_hot   ss       0.665    125               1.2     1.2     0.15        15
ff_cold  ff       0.735    −40               0.8     0.8     0.15        15
=======  =======  =======  ================  ======  ======  ==========  =============

The kit has no mismatch models in the sign-off, so each mismatch bench loops
over fixed seeds and sets ``delvtrand`` to vtsigma/√nfin on every device. The
pump bench runs 8 seeds, the filter bench 10 and the corrector bench 10.

5. Results
==========

5.1 Rows
--------

The table below gives every row of the sign-off configuration at the three
corners: the specification's rows (spec), the project's own rows (own) and
the stretch rows (stretch), which are printed and gate nothing. Every figure
comes from the clean CI run of 2026-12-23 (section 10.2). The source says
whether the figure comes from a schematic (transistor) run or from the model
on block figures characterised on the schematic at that corner. No analog
figure comes from an extracted layout, because no analog block is drawn on
the kit. Only the flow rows are read on a layout, the control logic's, placed
and routed by the stock flow. Misses
are in bold, and a figure in parentheses is printed by the bench at a corner
where the row is not judged.

=============================  =======  ============  ==========  =========  =======  ==============================================  ==============================
Row                            Kind     Limit         tt          ss_hot     ff_cold  Bench and run                                   Source
=============================  =======  ============  ==========  =========  =======  ==============================================  ==============================
range_low (GHz)                spec     ≤ 3.2         3.199       3.191      3.162    dco                                             schematic
range_high (GHz)               spec     ≥ 4.4         4.419       4.415      4.412    dco                                             schematic
band_overlap (% of a step)     spec     ≥ 30          649         750        549      dco                                             schematic
fine_steps (band steps)        own      ≥ 6           7.70        8.68       6.57     dco                                             schematic
vtoi_pole (MHz)                own      ≥ 40          252         166        402      dco                                             schematic
ref_spur (dBc)                 spec     ≤ −35         −111.3      −101.0     −111.3   pump, worst of 8 seeds                          schematic
pump_mismatch (% σ)            own      ≤ 5           2.19        1.88       2.49     pump, 8 seeds                                   schematic
divider_moduli (errors)        spec     0             0           0          0        divider, 4.4 GHz and the oscillator's top band  schematic
restore_error (mV, 3σ)         own      ≤ 2           1.21        1.09       1.40     filter, 10 seeds                                schematic
vset_step (mV)                 own      ≤ 1.0         0.934       0.887      0.980    filter                                          schematic
vset_low (V)                   own      ≤ 0.225       0.212       0.201      0.223    filter                                          schematic
vset_high (V)                  own      ≥ 0.425       0.450       0.427      0.473    filter                                          schematic
gate_runts (pulses)            own      0             0           0          0        buffer                                          schematic
gate_hold                      own      ≥ 1           1           1          1        buffer                                          schematic
duty_low (%)                   spec     ≥ 48          49.66       49.61      49.72    dcc, worst of 10 seeds and two input duties     schematic
duty_high (%)                  spec     ≤ 52          50.31       50.37      50.32    dcc, the same runs                              schematic
dcc_offset (mV σ)              own      ≤ 4.7         2.98        3.00       2.95     dcc, 10 seeds                                   schematic
lock_typical (ps)              spec     ≤ 10          1.84                            loop, settling run                              schematic
lock (ps)                      spec     ≤ 10          1.84        3.16       1.05     loop, settling run                              schematic
lock_count (cycles)            spec     0             0           0          0        loop, two transistor runs                       schematic
lock_sign (cycles)             spec     0             0           0          0        loop, two transistor runs                       schematic
power (mW)                     spec     ≤ 20          5.36        (4.67)     (6.66)   loop, lagging transistor run                    schematic
agree_phase_step (%)           spec     ≤ 20          0.93        1.05       1.51     loop, settling run and model                    schematic, model
agree_freq_step (%)            spec     ≤ 20          4.11        5.51       4.39     loop, settling run and model                    schematic, model
relock (ns)                    spec     ≤ 1000        604.7       826.7      385.5    model                                           model
relock_fast (ns)               stretch  ≤ 500         **604.7**   **826.7**  385.5    model                                           model
bandwidth_low (MHz)            spec     ≥ 2.5         4.17        2.96       4.96     model                                           model
bandwidth_high (MHz)           spec     ≤ 6.0         4.34        3.42       5.59     model                                           model
phase_margin (°)               spec     ≥ 50          62.1        61.9       61.1     model                                           model
jitter (ps rms)                spec     ≤ 4.0                     2.06                model                                           model estimate
jitter_spread (ps rms)         stretch  ≤ 15                      7.13                model                                           model estimate
spread_reduction (dB)          spec     ≥ 10          11.62       11.66      11.60    model                                           model
spread_deviation (%)           spec     0.45 to 0.55  0.503       0.502      0.506    model                                           model
track_rise (%)                 own      ≤ 0.1         **0.1002**  **0.115**  0.076    model                                           model
track_losses                   own      0             0           0          0        model                                           model
carry_chatter (reversals)      own      0             0           0          0        model                                           model
logic_bench (failures)         spec     0             0                               logic, logic bench                              model with the Verilated logic
logic_reset (unknown outputs)  spec     0             0                               logic, Icarus reset test                        RTL simulation
flow_setup (ps)                spec     ≥ 0           25.46                           flow, slow and fast corners                     extracted layout of the logic
flow_hold (ps)                 spec     ≥ 0           9.17                            flow, slow and fast corners                     extracted layout of the logic
flow_routing (violations)      spec     0             0                               flow, detailed router                           routed layout of the logic
=============================  =======  ============  ==========  =========  =======  ==============================================  ==============================

The project's own rows cover findings of the design review: fine_steps
(DR4), vtoi_pole (RV2), restore_error and vset_step (AR3), gate_runts and
gate_hold (RV4), dcc_offset (DR10), track_rise (AR4), track_losses (RV1) and
carry_chatter (AR1). The jitter rows are judged at ss_hot and the power,
lock_typical and logic rows at tt, as the specification gives them. The flow
rows take the worse of the flow's own slow and fast Liberty corners, timed
on the routed logic with its parasitics extracted by the flow (section 11),
and sit at tt.

5.2 Closed loop
---------------

The loop bench's figures come from two kinds of run, as the specification
allows. The settling run keeps the detector, pump, filter, vset, V-to-I and
bias as transistors and replaces the oscillator and divider by a
phase-domain element fitted at the corner. It starts from preset codes with
about 110 ps of phase error and settles (lock_error_ps over the last ten
cycles before the step). It then takes a reference step of +1.5 MHz, and the
model runs the same stimulus (section 9.6). Two transistor runs of five
reference cycles each have every block on transistors, the corrector
included. One starts with fb lagging and one with fb leading, each several
times the settled offset from lock, so that no cycle lies inside the
detector's static offset. They give count_errors and sign_errors, and the
lagging run gives power_mw.

The loop bench also prints the figures below, which hold no row but show
the state of the loop at each corner. They come from its runs with the
corrector at each corner (``build/loop_tt``, ``build/loop_ss_hot`` and
``build/loop_ff_cold``, schematic, design notes, section 16.15), whose row
figures equal those of the clean CI run.

=======================================================  =====  ======  =======
Figure                                                   tt     ss_hot  ff_cold
=======================================================  =====  ======  =======
band at 4.0 GHz                                          118    170     90
Kvco at lock (MHz/V)                                     904    694     1056
vctrl at lock (V)                                        0.331  0.315   0.319
Icp at code 8 (µA)                                       36.2   29.7    47.2
bandwidth, linear loop (MHz)                             4.44   3.37    5.44
phase margin, linear loop (°)                            62.1   61.9    61.6
phase error at the settling run's start (ps)             109.5  109.6   109.4
static offset of the settled loop (ps)                   −1.77  −2.97   −1.04
zero-charge point of the transistor runs (ps)            −3.46  −2.99   −2.37
nearest cycle of the transistor runs to that point (ps)  5.52   9.50    5.03
element fit error inside the window (MHz)                0.01   0.09    0.14
=======================================================  =====  ======  =======

The bandwidth and phase margin in this table come from a linear third-order
calculation with the measured Kvco, Icp and V-to-I pole, not from the model.

5.3 Jitter
----------

The jitter figures are estimates from the model bench, not random jitter
read from a run (section 9.3). The clean CI run gives 2.06 ps at ss_hot, as
did the model bench's run at ss_hot once the ring's impulse-sensitivity fit
was mended (run ``build/isf-after-sshot``, model). The terms of that run are
listed below, and they are added in power.

=======================  =======
Source                   ps rms
=======================  =======
V-to-I                   1.72
ring                     1.04
R1                       0.36
pump                     0.21
comparator's kick        0.10
reference                0.02
=======================  =======

The reference's term is an assumed floor. The ring's term fell from 1.35 ps
when its impulse-sensitivity fit stopped taking in the ring's start-up edges
(design notes, sections 9.12 and 19.4). ``make trade`` gives relock time
against this estimate for every pump code at ss_hot.

5.4 Duty-cycle corrector
------------------------

The corrector's bench closes its loop around the buffer at 4.0 GHz with the
20 fF clock tree, from stand-in taps of 46.8 and 54.4 % duty at tt (45.0 and
56.3 % at ss_hot) made by inverters of unequal fins. From vskew at vdd/2 it
settles within 0.5 % of duty in 10.1, 15.3 and 7.1 ns at tt, ss_hot and
ff_cold, and it draws 0.072 mW at tt. These figures come from the bench's
runs at each corner in the design notes, section 16 (``build/dcc_tt``,
``build/dcc_ss_hot`` and ``build/dcc_ff_cold``, schematic), whose row figures
equal those of the clean CI run. In the loop's transistor run the corrector
draws 0.052 mW at tt and holds out near 50 %. Over 100 seeds at ss_hot
(``make dcc-seeds``, outside CI, run ``build/dcc_seeds``, schematic) the 3σ
duty error is 0.83 % (design notes, section 16.13).

6. Misses
=========

Every row that is not met and every design item still open is listed in the
table below, with its best figure, the run that gave it and the reason. The
sign-off's pending list (signoff/pending) holds these items, and CI prints
it.

.. list-table::
   :header-rows: 1
   :widths: 20 22 24 34

   * - Item
     - Best figure
     - Run
     - Reason
   * - track_rise, own row, at most 0.1 %
     - 0.1002 % at tt and 0.115 % at ss_hot, met at ff_cold (0.076 %)
     - model bench in the clean CI run (model). 0.139 % at ss_hot with 0.735 V in run ``build/isf-after-sshot-high`` (model)
     - The band steps measured at ss_hot run from 16.8 to 23.0 MHz, so the band-step logic takes bit 2 for a carry bit and the output rises past 0.1 % at a step. With an even band table and the rest as measured the rise is 0.071 % at ss_hot. The fix lies in the logic's band-step rule (design notes, sections 14.7 and 19.4).
   * - relock_fast, stretch row, at most 500 ns
     - 604.7 ns at tt and 826.7 ns at ss_hot, met at ff_cold (385.5 ns)
     - model bench in the clean CI run (model)
     - The wake trim is a whole number of oscillator cycles, so at 3.2 GHz the loop wakes 0.36 cycle (112 ps) early before the wake phases are added. A trim in half cycles would halve that error (design notes, section 13.6). The relock row of 1 µs is met at every corner.
   * - CPU time of CI, about 200 core-minutes in all
     - 177.0 core-minutes in the benches and 23.3 in the reruns of the planted faults, with the divider, model, dcc, dco and flow benches and the faults over their own budgets
     - clean CI run (section 10.1)
     - The same benches gave the same figures in 40 % less CPU time in the clean CI run before, on a machine of the same kind, so the machine moves these figures by that much. The flow's detailed routing takes most of its 28.5 minutes (design notes, section 20.6). The divider's count decks cannot step faster than 2.5 to 5 ps on the kit (design notes, sections 7.6 to 7.11), and the model bench simulates every band of the range (design notes, sections 14.2 and 14.6).
   * - Bandwidth under the pump's current spread
     - 7.66 MHz at ff_cold with Icp at +3σ (× 1.477) against bandwidth_high's 6 MHz, and 1.84 MHz at ss_hot with Icp at −3σ of ff_cold's spread (× 0.523) against 2.5 MHz. With ss_hot's own spread of 8.8 % σ the bandwidth stays within 2.53 to 4.34 MHz. The phase margin stays above 54°
     - model, ``trade`` case on scaled copies of the model bench's parameter files of ``signoff sim`` runs at ss_hot and ff_cold (design notes, section 22.2)
     - Icp spreads by 12.3, 8.8 and 15.9 % σ over the pump bench's eight seeds at tt, ss_hot and ff_cold, mostly from the code mirror (design notes, sections 3.6 and 3.7). The rows are met at the nominal currents.
   * - Crossing of ff devices with passives +20 %
     - fine_steps 4.68 against its own row's 6. The model still calibrates and locks every case, with track_rise at 0.141 % and relock at 865.8 ns
     - ``make crossings`` (schematic), model bench in run ``build/model_ffp`` (model)
     - The V-to-I's gain follows 1/R (design notes, sections 17.3 and 17.4). The sign-off corners hold 6.57 steps or more.
   * - track_rise at doubled wire loads
     - 0.190, 0.231 and 0.112 % at tt, ss_hot and ff_cold
     - ``make wire-margins``, model bench in run ``build/wire-a`` (model)
     - The cause is the one of track_rise at 0.15 fF. The measured band steps differ more, and the band-step logic reads the differences as carries (design notes, section 18.2).
   * - Comparator's kick in the pump bench (design review, AR5)
     - kick term of 0.10 ps in the 2.06 ps jitter estimate at ss_hot
     - model bench in the clean CI run (model)
     - The pump bench does not fire the comparator at the tracking rate, so the kick enters the jitter estimate from the filter bench's figure.

The review of the built logic, model and benches (the design review, section
4) found faults that are still open, and each stands in the pending list.
In the logic, band tracking is slower than the fastest drift of the ranges
(LR1) and fires the comparator in full searches (LR4), a spread depth
rewritten on the falling slope lifts the ratio above its programmed value
(LR2), a word written just before standby lengthens the wake hold (LR3), and
every band step dips the output 0.60 to 0.71 % below its programmed
frequency, which no row bounds yet (LR6). In the benches, the logic bench
cannot see a torn crossing word (LR5), ref_spur is read from seeds with
vctrl held by a source (BR1), and dcc_offset from runs with out and outb
driven by sources (BR2). These two rows' figures are therefore not yet from
runs in which each block is loaded by its real neighbours. In the model, the
jitter estimate adds the comparator's deterministic kick (0.10 of 2.06 ps at
ss_hot, MR1), and the spread rows are not run at N = 12.8 (MR2).

7. Margins
==========

7.1 Doubled wire loads
----------------------

No analog block of this IP is drawn on ASAP7, so this is a margin report at
doubled wire loads, not an extracted layout. ``make wire-margins`` runs every
bench that feeds a row at tt, ss_hot and ff_cold with 0.15 fF and with
0.30 fF on each local net (``signoff sim --at cwire=...``, which leaves the
sign-off configuration untouched), and the model bench runs the model on the
blocks it characterised at each load. The table below was written by
``make wire-table`` (benches/margins.py) from one such sweep, taken in parts
on the circuits of this revision outside CI. Every bench but the loop and
the corrector ran in ``build/wire-a``, the loop with the corrector in its
transistor run in ``build/wire-f``, and the corrector in ``build/wire-c`` and
``build/wire-d``. The model bench's jitter figures in ``build/wire-a``
predate the impulse-sensitivity fit without the ring's start-up edges
(design notes, section 9.12), at both loads. Figures are from the schematic
or from the model on blocks characterised on the schematic. A margin is the
distance to the limit, positive when met, and a move is negative when the
margin shrinks.

=======================  ================  =======  ==========  =========  ==========  =========  ========  ====================================
Row                      Limit             Corner   At 0.15 fF  Margin     At 0.30 fF  Margin     Move      Status
=======================  ================  =======  ==========  =========  ==========  =========  ========  ====================================
fine_steps               at least 6        tt       7.698       +1.698     7.817       +1.817     +0.1186   met
fine_steps               at least 6        ss_hot   8.682       +2.682     8.95        +2.95      +0.2679   met
fine_steps               at least 6        ff_cold  6.574       +0.5742    6.645       +0.6451    +0.0709   met
vtoi_pole                at least 40 MHz   tt       252.3       +212.3     252.3       +212.3     -0.002    met
vtoi_pole                at least 40 MHz   ss_hot   165.6       +125.6     165.6       +125.6     -0.002    met
vtoi_pole                at least 40 MHz   ff_cold  401.5       +361.5     401.5       +361.5     -0.004    met
gate_runts               at most 0         tt       0           0          0           0          0         met
gate_runts               at most 0         ss_hot   0           0          0           0          0         met
gate_runts               at most 0         ff_cold  0           0          0           0          0         met
gate_hold                at least 1        tt       1           0          1           0          0         met
gate_hold                at least 1        ss_hot   1           0          1           0          0         met
gate_hold                at least 1        ff_cold  1           0          1           0          0         met
restore_error            at most 2 mV      tt       1.21        +0.7897    1.213       +0.7866    -0.00313  met
restore_error            at most 2 mV      ss_hot   1.092       +0.9085    1.072       +0.9282    +0.01976  met
restore_error            at most 2 mV      ff_cold  1.397       +0.6025    1.415       +0.585     -0.01746  met
vset_step                at most 1 mV      tt       0.934       +0.06599   0.934       +0.06599   0         met
vset_step                at most 1 mV      ss_hot   0.8873      +0.1127    0.8873      +0.1127    -3e-06    met
vset_step                at most 1 mV      ff_cold  0.9804      +0.0196    0.9804      +0.0196    0         met
vset_low                 at most 0.225 V   tt       0.212       +0.01296   0.212       +0.01296   0         met
vset_low                 at most 0.225 V   ss_hot   0.2013      +0.02372   0.2013      +0.02372   0         met
vset_low                 at most 0.225 V   ff_cold  0.2228      +0.002239  0.2228      +0.002239  0         met
vset_high                at least 0.425 V  tt       0.45        +0.025     0.45        +0.025     0         met
vset_high                at least 0.425 V  ss_hot   0.4272      +0.002204  0.4272      +0.002204  0         met
vset_high                at least 0.425 V  ff_cold  0.4726      +0.04764   0.4726      +0.04764   0         met
track_rise               at most 0.1 %     tt       0.1002      -0.00021   0.1898      -0.08976   -0.08955  missed at 0.15 fF, missed at 0.30 fF
track_rise               at most 0.1 %     ss_hot   0.1153      -0.01525   0.2309      -0.1309    -0.1156   missed at 0.15 fF, missed at 0.30 fF
track_rise               at most 0.1 %     ff_cold  0.0757      +0.0243    0.1115      -0.01147   -0.03577  missed at 0.30 fF
track_losses             at most 0         tt       0           0          0           0          0         met
track_losses             at most 0         ss_hot   0           0          0           0          0         met
track_losses             at most 0         ff_cold  0           0          0           0          0         met
carry_chatter            at most 0         tt       0           0          0           0          0         met
carry_chatter            at most 0         ss_hot   0           0          0           0          0         met
carry_chatter            at most 0         ff_cold  0           0          0           0          0         met
pump_mismatch            at most 5 %       tt       2.19        +2.81      2.191       +2.809     -0.00144  met
pump_mismatch            at most 5 %       ss_hot   1.88        +3.12      1.879       +3.121     +0.0006   met
pump_mismatch            at most 5 %       ff_cold  2.495       +2.505     2.496       +2.504     -0.00075  met
dcc_offset               at most 4.7 mV    tt       2.978       +1.722     2.978       +1.722     0         met
dcc_offset               at most 4.7 mV    ss_hot   3.001       +1.699     3.001       +1.699     0         met
dcc_offset               at most 4.7 mV    ff_cold  2.951       +1.749     2.951       +1.749     0         met
range_low                at most 3.2 GHz   tt       3.199       +0.00084   3.194       +0.0057    +0.00486  met
range_low                at most 3.2 GHz   ss_hot   3.191       +0.00907   3.188       +0.01171   +0.00264  met
range_low                at most 3.2 GHz   ff_cold  3.162       +0.03789   3.199       +0.00067   -0.03722  met
range_high               at least 4.4 GHz  tt       4.419       +0.01861   4.416       +0.01566   -0.00295  met
range_high               at least 4.4 GHz  ss_hot   4.415       +0.01531   4.41        +0.00997   -0.00534  met
range_high               at least 4.4 GHz  ff_cold  4.412       +0.01227   4.409       +0.00854   -0.00373  met
band_overlap             at least 30 %     tt       649         +619       641.6       +611.6     -7.402    met
band_overlap             at least 30 %     ss_hot   749.7       +719.7     758.2       +728.2     +8.49     met
band_overlap             at least 30 %     ff_cold  549.1       +519.1     547.4       +517.4     -1.692    met
relock                   at most 1000 ns   tt       604.7       +395.3     605.8       +394.2     -1.034    met
relock                   at most 1000 ns   ss_hot   826.7       +173.3     825.9       +174.1     +0.797    met
relock                   at most 1000 ns   ff_cold  385.5       +614.5     445         +555       -59.52    met
bandwidth_low            at least 2.5 MHz  tt       4.166       +1.666     4.158       +1.658     -0.00873  met
bandwidth_low            at least 2.5 MHz  ss_hot   2.96        +0.4596    3.24        +0.7399    +0.2804   met
bandwidth_low            at least 2.5 MHz  ff_cold  4.962       +2.462     5.136       +2.636     +0.1748   met
bandwidth_high           at most 6 MHz     tt       4.339       +1.661     4.334       +1.666     +0.00475  met
bandwidth_high           at most 6 MHz     ss_hot   3.424       +2.576     3.419       +2.581     +0.00429  met
bandwidth_high           at most 6 MHz     ff_cold  5.593       +0.4072    5.589       +0.4113    +0.00408  met
phase_margin             at least 50 deg   tt       62.06       +12.06     62.06       +12.06     -0.003    met
phase_margin             at least 50 deg   ss_hot   61.87       +11.87     61.87       +11.87     -0.0002   met
phase_margin             at least 50 deg   ff_cold  61.06       +11.06     61.22       +11.22     +0.1596   met
jitter                   at most 4 ps      ss_hot   2.23        +1.77      2.232       +1.768     -0.00241  met
spread_reduction         at least 10 dB    tt       11.62       +1.623     11.62       +1.623     0         met
spread_reduction         at least 10 dB    ss_hot   11.66       +1.665     11.66       +1.665     0         met
spread_reduction         at least 10 dB    ff_cold  11.6        +1.6       11.6        +1.6       0         met
spread_deviation         0.45 to 0.55 %    tt       0.5031      +0.04692   0.5031      +0.04694   +1.7e-05  met
spread_deviation         0.45 to 0.55 %    ss_hot   0.5016      +0.04842   0.5016      +0.04842   +1e-06    met
spread_deviation         0.45 to 0.55 %    ff_cold  0.5056      +0.04445   0.5056      +0.04441   -4.1e-05  met
jitter_spread (stretch)  at most 15 ps     ss_hot   7.187       +7.813     7.195       +7.805     -0.0084   met
relock_fast (stretch)    at most 500 ns    tt       604.7       -104.7     605.8       -105.8     -1.034    missed at 0.15 fF, missed at 0.30 fF
relock_fast (stretch)    at most 500 ns    ss_hot   826.7       -326.7     825.9       -325.9     +0.797    missed at 0.15 fF, missed at 0.30 fF
relock_fast (stretch)    at most 500 ns    ff_cold  385.5       +114.5     445         +54.98     -59.52    met
ref_spur                 at most -35 dBc   tt       -111.3      +76.31     -108.6      +73.63     -2.68     met
ref_spur                 at most -35 dBc   ss_hot   -101        +66.04     -100.9      +65.87     -0.167    met
ref_spur                 at most -35 dBc   ff_cold  -111.3      +76.32     -108.6      +73.58     -2.734    met
duty_low                 at least 48 %     tt       49.66       +1.664     49.67       +1.668     +0.0041   met
duty_low                 at least 48 %     ss_hot   49.61       +1.61      49.62       +1.621     +0.0112   met
duty_low                 at least 48 %     ff_cold  49.72       +1.717     49.71       +1.707     -0.0098   met
duty_high                at most 52 %      tt       50.31       +1.69      50.3        +1.697     +0.0073   met
duty_high                at most 52 %      ss_hot   50.37       +1.635     50.36       +1.644     +0.0095   met
duty_high                at most 52 %      ff_cold  50.32       +1.676     50.32       +1.684     +0.0076   met
power                    at most 20 mW     tt       5.361       +14.64     5.381       +14.62     -0.02021  met
divider_moduli           at most 0         tt       0           0          0           0          0         met
divider_moduli           at most 0         ss_hot   0           0          0           0          0         met
divider_moduli           at most 0         ff_cold  0           0          0           0          0         met
lock_typical             at most 10 ps     tt       1.84        +8.16      2.139       +7.861     -0.2991   met
lock                     at most 10 ps     tt       1.84        +8.16      2.139       +7.861     -0.2991   met
lock                     at most 10 ps     ss_hot   3.159       +6.841     3.661       +6.339     -0.5024   met
lock                     at most 10 ps     ff_cold  1.048       +8.952     1.256       +8.744     -0.2076   met
lock_count               at most 0         tt       0           0          0           0          0         met
lock_count               at most 0         ss_hot   0           0          0           0          0         met
lock_count               at most 0         ff_cold  0           0          0           0          0         met
lock_sign                at most 0         tt       0           0          0           0          0         met
lock_sign                at most 0         ss_hot   0           0          0           0          0         met
lock_sign                at most 0         ff_cold  0           0          0           0          0         met
agree_phase_step         at most 20 %      tt       0.9328      +19.07     0.9775      +19.02     -0.04475  met
agree_phase_step         at most 20 %      ss_hot   1.054       +18.95     1.031       +18.97     +0.02329  met
agree_phase_step         at most 20 %      ff_cold  1.514       +18.49     1.476       +18.52     +0.03784  met
agree_freq_step          at most 20 %      tt       4.107       +15.89     4.192       +15.81     -0.08567  met
agree_freq_step          at most 20 %      ss_hot   5.509       +14.49     5.605       +14.4      -0.09555  met
agree_freq_step          at most 20 %      ff_cold  4.386       +15.61     4.338       +15.66     +0.04828  met
=======================  ================  =======  ==========  =========  ==========  =========  ========  ====================================

Every row met at 0.15 fF is still met at 0.30 fF except track_rise at
ff_cold, and track_rise doubles at tt and ss_hot. range_low at ff_cold lies
0.7 MHz below its limit, which is no margin of the design. The span starts at
the highest band that reaches 3.2 GHz, so the figure always lies within one
band step (about 40 MHz) below the limit when the row is met, and every band
ran 2 to 6 MHz slower at 0.30 fF (design notes, section 18.3). The logic's
rows take no transistor corner.

7.2 Crossings
-------------

``make crossings`` runs each block's shortest bench once at four crossings
of the specification's ranges: ss at −40 °C (ss_cold), ff at 125 °C and
0.665 V (ff_hot_low_supply), ss devices with passives −20 %
(ss_passives_low) and ff devices with passives +20 % (ff_passives_high). The
rows judged there are given below, from ``make crossings`` on the circuits of
this revision (schematic, design notes, section 17.1). Misses are in bold.

===================  =======  =======  =================  ===============  ================
Row                  Limit    ss_cold  ff_hot_low_supply  ss_passives_low  ff_passives_high
===================  =======  =======  =================  ===============  ================
range_low (GHz)      ≤ 3.2    3.195    3.176              3.182            3.194
range_high (GHz)     ≥ 4.4    4.409    4.403              4.416            4.420
band_overlap (%)     ≥ 30     705      715                924              363
fine_steps           ≥ 6      8.19     8.21               10.52            **4.68**
vtoi_pole (MHz)      ≥ 40     173      379                278              234
ref_spur (dBc)       ≤ −35    −111.8   −87.2              −94.7            −119.7
pump_mismatch (% σ)  ≤ 5      2.59     1.88               1.94             2.76
restore_error (mV)   ≤ 2      1.09     1.31               1.32             1.18
vset_step (mV)       ≤ 1.0    0.887    0.887              0.888            0.980
vset_low (V)         ≤ 0.225  0.2014   0.2015             0.2010           0.2229
vset_high (V)        ≥ 0.425  0.4275   0.4274             0.4269           0.4727
divider_moduli       0        0        0                  0                0
gate_runts           0        0        0                  0                0
gate_hold            1        1        1                  1                1
duty_low (%)         ≥ 48     49.67    49.58              49.39            49.74
duty_high (%)        ≤ 52     50.34    50.37              50.23            50.36
dcc_offset (mV σ)    ≤ 4.7    2.98     2.99               3.09             2.95
===================  =======  =======  =================  ===============  ================

At ff with passives +20 % the V-to-I's gain follows 1/R and the fine range
falls to 4.68 band steps. The model bench there still calibrates and locks
every case, with relock at 865.8 ns, the bandwidth at 3.28 to 3.43 MHz and
track_rise at 0.141 % (design notes, sections 17.3 and 17.4). The filter
bench's stop at ss_cold was mended (design notes, section 17.2). So was the
corrector bench's, where one seed's start kicked vskew past the settling
bound at the end of its first run. A seed still moving now runs on in
further pieces, up to five, and the ss_cold column is from that bench
(``build/dcc_sscold``). The other crossings' corrector figures are from the
bench before that change, in which every seed settled in its first piece
(design notes, sections 16.16 and 17.5).

7.3 Band tables at the ends of the ranges
-----------------------------------------

``make range-ends`` runs the oscillator bench at each corner with either the
temperature or the supply moved to the far end of its range. The rows it
feeds are given below (schematic, one run of the target on this revision,
design notes, section 19).

====================  =====  =========  =========  ==========  ==========  =============  ==============  ==============  ===============
Row                   Limit  tt −40 °C  tt 125 °C  tt 0.665 V  tt 0.735 V  ss_hot −40 °C  ss_hot 0.735 V  ff_cold 125 °C  ff_cold 0.665 V
====================  =====  =========  =========  ==========  ==========  =============  ==============  ==============  ===============
range_low (GHz)       ≤ 3.2  3.168      3.197      3.199       3.177       3.195          3.182           3.197           3.174
range_high (GHz)      ≥ 4.4  4.417      4.417      4.416       4.412       4.409          4.400           4.428           4.421
band_overlap (%)      ≥ 30   608        669        717         603         705            646             627             684
fine_steps            ≥ 6    7.15       7.88       8.36        7.10        8.19           7.65            7.36            7.91
vtoi_pole (MHz)       ≥ 40   258        245        252         252         173            165             378             401
band at 4.0 GHz              108        131        125         113         137            153             108             98
vctrl at 4.0 GHz (V)         0.311      0.330      0.318       0.320       0.338          0.325           0.315           0.323
====================  =====  =========  =========  ==========  ==========  =============  ==============  ==============  ===============

Every row is met at every point. The band at 4.0 GHz is 118, 170 and 90 at
the corners themselves. At ss_hot and ff_cold that band moves at the range
ends by the ring's measured drift per °C and per mV to within 1 %. At tt the
drift is curved, 30 % faster than that line from 25 to −40 °C and 18 %
slower from 25 to 125 °C. range_high lies 0.2 MHz above its limit at ss_hot
with 0.735 V, which is no margin of the design for the reason given in
section 7.1 for range_low. At every point a band holds 4.0 GHz within 14 mV
of the middle of the vctrl window, and the tracking window set at the corner
is not shown to fall short of the point's own band steps (design notes,
section 19.3). The model bench, run at ss_hot with 0.735 V for that check
(run ``build/isf-after-sshot-high``), leaves the ring's start-up edges out of
its impulse-sensitivity fit and runs through. Its estimate gives 1.88 ps of
jitter (ring 0.96 ps, V-to-I 1.56 ps) and 6.53 ps of jitter_spread, with
track_rise at 0.139 % against the row's 0.1 % (design notes, section 19.4).

8. Control logic
================

The control logic is the module beatspread_logic and the modules below it in
rtl/, one module a file, all synthesisable SystemVerilog. It runs in two
clock domains. The reference domain holds the registers, the sequencer, the
band search, the lock detector, the filter-code search (filter_code) and the
size of a band step (step_size). The fb domain holds a Gray counter of fb
cycles (fb_counter), the spread profile and the MASH. The Gray count reaches
the reference domain through two-flop synchronisers (synchroniser). The
ratio and spread words reach the fb domain through a toggle handshake
synchronised the same way, and a word is sent only while the divider runs.
ref and fb are asynchronous.

8.1 Sequencer
-------------

The sequencer's states are listed in the table below, in the order of a
normal start. Three events leave any state. enable low goes to OFF. Loss of
lock in LOCKED, TRACK, SPREAD_STOP or FILTER_CODE goes to SEARCH. A
recalibrate write goes to SEARCH from every state but OFF, BIAS, PARK and
STANDBY.

.. list-table::
   :header-rows: 1
   :widths: 14 6 45 35

   * - State
     - Code
     - Action
     - Left for
   * - OFF
     - 0
     - everything off, preset high
     - BIAS when enable is set
   * - BIAS
     - 1
     - bias and vset on, vset at mid_code, ring stopped
     - SEARCH after 128 cycles
   * - SEARCH
     - 2
     - ring and divider running, gate closed, vctrl preset to mid_code, band search (section 8.2)
     - LOCK_WAIT on a band, SEARCH again on an untrusted count, FAILED on a target outside the bands or after four attempts
   * - LOCK_WAIT
     - 3
     - preset released, pump on, lock detector running
     - LOCKED on lock, SEARCH (or FAILED after four attempts) after 16,384 cycles
   * - LOCKED
     - 4
     - locked asserted, gate and corrector on, spread running if enabled, window checks every 512 cycles if tracking
     - TRACK after two checks beyond the window, SPREAD_STOP on standby
   * - TRACK
     - 5
     - one band step (section 8.4)
     - LOCKED when C1 has been measured after the step
   * - SPREAD_STOP
     - 6
     - spread drained to zero, then 512 cycles of settling
     - FILTER_CODE, or LOCKED if standby is cleared
   * - FILTER_CODE
     - 7
     - filter code searched with the inputs both ways, vset set to it
     - PARK, or LOCKED if standby is cleared
   * - PARK
     - 8
     - preset closed on the filter code, pump and gate off, wake hold armed in the fb domain
     - STANDBY 4 cycles after the fb domain has taken the hold
   * - STANDBY
     - 9
     - ring, divider, pump, gate and corrector off, bias and vset on, preset held
     - LOCK_WAIT when standby is cleared, ring and divider started on one edge
   * - FAILED
     - 10
     - calibration_failed and alarm asserted, ring stopped
     - OFF, or SEARCH on recalibrate

8.2 Calibration
---------------

After enable the sequencer waits 128 reference cycles for the bias, with the
filter preset to mid_code, and then starts the ring and the divider with the
buffer's gate closed. The band search waits 64 cycles for the preset and sets
the band bits from the MSB down. Each trial counts fb over 256 cycles after
8 cycles of settling, and a trial that counts more than 256 loses its bit.
Bands k and k+1 are then counted over 1024 cycles each and the nearer is
kept. If the nearer still misses by more than 12 counts (1.2 %), the target
lies outside the bands when the band is 255 reading slow or 0 reading fast,
and calibration fails. Otherwise the count cannot be trusted and the search
is repeated.

A search that passes ends with a sweep of bands 0, 16, 32 and upward to the
chosen band, 256 cycles each, whose counts must rise and stay at or below
the chosen band's. A fall shows a divider that drops edges at high bands
(design notes, section 12.1), and the search is repeated. Four attempts are
allowed. With band_override set the search takes override_band after the
preset wait.

8.3 Lock detection
------------------

fb clocks a 16-bit Gray counter, which the reference domain reads through
two-flop synchronisers. The lock detector takes a base count and compares
the cumulative count of fb less ref with it on every reference cycle. The
synchronised count can read one edge early or late, so a loop in lock reads
−1 to +1. Four windows of 256 cycles inside ±1 declare lock (4.1 µs). A
reading outside ±1 takes a new base, and once lock is declared it is loss of
lock, which sets lock_lost_seen and starts a new search. The detector also
records which of −1 and +1 it has read since its base. Once one of them has
been read, the other lies a whole cycle away and is loss of lock too, so one
slip is reported at once (design review, DR11). A loop whose reads never
leave one value is still reported only at its second slip in one direction,
but with the modulator running both values appear within a few cycles.

8.4 Band tracking in lock
-------------------------

With track_en set, C1 is checked every 512 reference cycles (2 µs). vset is
set to upper_code and vcomp fires once, then the same is done with
lower_code. A check that follows one beyond the window measures C1 in full
by successive approximation, and two checks in a row beyond the window step
the band by one. The checks therefore fall at 0.49 MHz, inside the loop
bandwidth, where the loop suppresses the comparator's kick.

A band step only ever lowers the output while the filter moves. On a step up
the filter is preset to the neutral point lead_cycles before the band bits
change. On a step down the bits change on the edge that raises the preset.
The neutral point is C1 moved by the learned step of that direction with its
guard, held within up_bound and down_bound, or by the carry bound when the
changing bits reach carry_bit. On a step up vset starts lower by pull/64 of
the move and climbs back in halves every halving_cycles, because C1 still
pulls vctrl through R1 while the preset holds it. The preset holds for
preset_cycles after the bits change. The pump then runs at a quarter of its
code for 128 cycles and at half for 128 more, so that the loop takes back
the step's phase with a small rise.

C1 is measured before the step, after the 256-cycle settle, and once more as
long after. The step is learned from those three codes (B, C and D) as
B + D − 2C for a step up and 2C − B − D for a step down, which removes a
drift that is linear over them, and the learned value of that direction
moves halfway towards it. A carry teaches nothing about plain steps.
Tracking stops at bands 0 and 255 and sets track_bottom or track_top and
alarm.

8.5 Standby and wake
--------------------

Setting standby in lock drains the spread to zero and waits 512 cycles. The
filter code is then found twice by successive approximation of vset against
C1, with vcomp's inputs exchanged the second time, and the rounded mean of
the two codes is kept, which cancels the comparator's offset. vset is set to
that code, the preset closes on vctrl and C1, a hold is armed in the fb
domain, and the ring, divider, pump, gate and corrector stop. The bias and
vset stay on, so vset holds the filter for the whole standby, and the band
and filter codes stay in their registers.

Clearing standby releases the preset, starts the ring and the divider on one
reference edge and opens the buffer's gate. The first modulus after wake is
N_int less wake_trim (no less than 8), which takes up the ring's start
latency, and the loop returns to LOCK_WAIT without a search.

8.6 Spread
----------

The triangle is made in the fb domain. An offset climbs by spread_step on
each fb cycle for half_period cycles and falls back over as many, and it is
subtracted from the whole ratio word {N_int, F} with borrow, so at
N = 16.000 the moduli run 14 to 17. The largest offset is
spread_step × half_period / 2^24 of the ratio, and the mean ratio lies half
of that below N. The reset half period of 3906 fb cycles gives 32.0 kHz at
N = 16. The spread runs only while the loop is locked with spread_en set,
and the MASH runs in fractional mode meanwhile.

8.7 Tests
---------

``make test-logic`` runs the testbenches below in Icarus Verilog 13, each
self-checking, together with the modulator's test, the reset test and its
own test, Verilator lint with -Wall, and a Yosys synthesis of
beatspread_logic that must leave no latch and no warning. The counts are from
a run on 2026-12-22, in which every check passed and synthesis gave 5930
cells.

===================  =====  ===========================================================
Testbench            Cases  Subject
===================  =====  ===========================================================
synchroniser_tb      17     two-flop synchroniser
registers_tb         36     register map, reset values, read-back
fb_counter_tb        22     Gray count and its read in the reference domain
lock_detect_tb       12     lock over four windows, loss, slips
band_search_tb       16     binary search, final compare, sweep, divider dropping edges
filter_code_tb       73     comparator searches both ways, single compares
step_size_tb         25     neutral point, bounds, carry, learned steps
spread_profile_tb    9      triangle, borrow, drain, wake hold
sequencer_tb         34     states, timing, standby and wake, band steps
beatspread_logic_tb  4      wiring of the top module
===================  =====  ===========================================================

The reset test (``make reset-test``) holds the logic's inputs, releases reset
away from the clock edges and counts every output bit (69 in all) that is
unknown in any of the 256 reference cycles that follow, with every register
address read meanwhile. It gives unknown_outputs = 0. Its own test runs it on
a clean copy (0), on a copy with 13 unknown bits, which it must count
exactly, and on garbled, renamed and truncated copies, which must fail.

9. Loop model
=============

The loop model (model/) is a C++17 event-driven simulator of the loop around
the Verilated logic. Its events are the edges of ref and fb, the detector's
inputs and reset, the ring's start and timed changes of the controls.
Between events the filter (R1, C1, C2 and the preset switches to vset) and
the V-to-I's pole form a linear third-order network, which is solved exactly
through its modes, so the step between events does not set the accuracy.
While a pump output is on, a step lasts at most 50 ps, because the pump's
currents follow vctrl. The ring's phase is the integral of f(band, fine),
where fine is vctrl seen through the V-to-I's pole. It is taken by
three-point Gauss-Legendre quadrature over pieces of 0.25 ns, and the
divider's next edge is found where the phase reaches its count. The detector
has its reset pulse and static offset, the pump its currents over code and
vctrl, falling to zero at the rails, and the comparator its offset and the
charge it kicks into C1. The ring drifts with supply and temperature by the
slopes of the parameter file.

The logic is the RTL of beatspread_logic, Verilated with -Wall and clocked on
every ref and fb edge. ref and fb edges closer than an aperture reach it in
an order drawn from a fixed seed, so that the Gray count's capture is
exercised both ways. The model counts any logic output that changes on the
other domain's edge. The response case replaces the logic by fixed codes,
like the loop bench's settling run.

9.1 Parameter file
------------------

The model reads one parameter file, which holds the block figures of one
corner. It is plain text with one record a line, a key followed by its
fields, separated by spaces, and ``#`` starts a comment. The first record
must be ``format beatspread-model 1``. A scalar key appears once, and a table
key once for each row. A file is refused, with its line number, when it
cannot be read, when a required key is missing, or when a key is unknown, a
scalar is given twice, a record has the wrong number of fields, a field is
not a finite number or lies out of its range, or table rows do not rise. The
keys are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Key
     - Fields
     - Content
   * - format
     - 2
     - ``beatspread-model 1``
   * - corner
     - 1
     - corner name
   * - vdd_v, temp_c, wire_f, fref_hz
     - 1 each
     - supply (V), temperature (°C), wire load (F), reference (Hz)
   * - r1_ohm, c1_f, c2_f
     - 1 each
     - filter
   * - leak_a
     - 1
     - leakage into the filter (A)
   * - preset_vctrl_ohm, preset_c1_ohm
     - 1 each
     - preset switches from vset to vctrl and to C1
   * - vset
     - 2 a row
     - DAC code and volts, two rows or more, codes rising
   * - vcomp_offset_v, vcomp_sigma_v
     - 1 each
     - comparator offset and its σ
   * - vcomp_kick_c
     - 1
     - charge a firing puts on C1 (C)
   * - vtoi_pole_hz
     - 1
     - V-to-I pole from vctrl to the fine ring's biases
   * - vctrl_mid_v
     - 1
     - middle of the vctrl window
   * - band
     - 2 a row
     - band code and frequency (Hz), nine rows or more, codes rising
   * - fine
     - 3 a row
     - band, vctrl and frequency, three rows or more a band, vctrl rising
   * - drift_supply_hz_per_v, drift_temp_hz_per_c
     - 1 each
     - ring drift at the 4.0 GHz band
   * - osc_start_s
     - 1
     - ring start latency after dco_en
   * - divider_delay_s, divider_start_cycles, divider_fmax_hz
     - 1 each
     - divider delay, oscillator edges before the first count, highest counting frequency
   * - pfd_reset_s, pfd_offset_s
     - 1 each
     - detector reset pulse and static offset
   * - pump
     - 4 a row
     - code, vctrl, up and down current (A), two rows or more a code
   * - pump_headroom_v
     - 2, optional
     - least voltage across the up source and the down sink at full current
   * - osc_noise
     - 2 a row, optional
     - offset (Hz) and L(f) (dBc/Hz)
   * - pump_noise, vtoi_noise, ref_noise
     - 2 a row, optional
     - offset (Hz) and density: pump output (A²/Hz), referred to vctrl (V²/Hz), reference edge (s²/Hz)

The jitter estimate needs all four noise tables. Past its last rows a fine
curve holds its end value, and each pump current holds until its headroom
and then falls to zero at its rail (design notes, section 13.7). Bands that
are not listed follow a least-squares fit of one weight a bit, which keeps
the binary carries, plus the fit's residual interpolated between listed
bands.

The parameter files in tests/cases/ (model_tt.txt, model_ss_hot.txt,
model_ff_cold.txt and model_ss_hot_curved.txt) hold schematic figures of the
blocks beside assumed values, each marked in the file. They serve the
model's tests and the logic bench. None is a corner's characterised set. The
model bench writes that set from block runs at each corner (section 9.5),
and the loop bench writes one from its own runs for the comparison of
section 9.6.

9.2 Cases
---------

The model is run as ``build/model/beatspread_model PARAMS CASE
[name=value ...]``. It prints its figures as ``name = value`` lines. An
option that the case does not take, an option given twice and a value that
is not a number are refused. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Case
     - Options (default)
     - Run and figures
   * - rows
     - none
     - Relock at N = 12.8, 16 and 17.6 over eight wake phases after 1 s of standby (relock_ns). Bandwidth and phase margin at the same ratios (bw_min_mhz, bw_max_mhz, pm_min_deg). Each ratio of the relock and bandwidth runs has icp at N/2 rounded (section 3.4). Spread at N = 16 and 13 (peak_reduction_db, deviation_pct). Jitter at N = 16, integer mode, icp 8 (jitter_ps with a term for each source, jitter_spread_ps). Band tracking through supply ramps each way and across the largest carry (track_rise_pct, track_losses, carry_reversals and others). The CPU seconds of each part.
   * - response
     - ratio (16), band, icp, vset_code, vctrl_v, c1_v, preset_end_s (0.5 ns), lag_s (110 ps), cycles (200), step_cycle, step_hz, phase_cycle, phase_s, out
     - the loop bench's settling run on fixed codes, with an optional frequency or phase step of the reference. It writes the phase error of every cycle to out (CSV) and prints start_error_ps and lock_error_ps
   * - trade
     - ratio (16)
     - relock over the eight wake phases and the jitter estimate for every pump code, to trade one against the other
   * - calibration
     - from_hz (3.2 GHz), to_hz (4.4 GHz), step_hz (5 MHz)
     - calibrates with the spread on at every target and counts the targets that fail or leave less than 20 mV to the edges of the 0.20 to 0.45 V window over a profile period
   * - check
     - none
     - reads the file and builds every part from it, so that a writer can test a file without running a case
   * - drift
     - ratio (16)
     - prints the band step's register settings, then ramps the supply from 0.735 to 0.665 V and back over 100 µs and the temperature from −40 to 125 °C and back over 1 ms with tracking on (rise, fall, excursion, losses, steps and reversals of each ramp)

The unset options of the response case take the closed-loop codes and the
lock point of the parameter file. Without noise tables the rows case prints
only the comparator's kick term of the jitter.

9.3 Measurements
----------------

The model's measurements are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Measured as
   * - relock
     - time from the wake request, the reference edge after the write, until the phase error stays within ±10 ps of its final value (the mean of the last 100 cycles), interpolated between cycles. The run goes on until that mean moves by less than 1 ps, and fails after 3000 cycles.
   * - bandwidth, phase margin
     - the reference phase is moved by a 10 ps sine from 0.5 to 40 MHz, and the closed-loop transfer is the least-squares fit of the output's phase over the input's at that frequency. The bandwidth lies where it falls to −3 dB, and the margin is read from G = H / (1 − H) where Re H = 1/2, both to 0.2 % in frequency
   * - spectral peak
     - the output phase at every reference edge, carrier removed, is transformed, and the largest power in any 1 MHz window is the peak. The reduction is spread off less spread on, over two profile periods each
   * - deviation
     - highest less lowest mean frequency over windows of 64 reference cycles, in percent of the highest
   * - rms jitter, 10 kHz to 100 MHz
     - an estimate from the ring's phase noise (impulse sensitivity and .noise), the pump's, R1's (4kTR) and the V-to-I's noise and the reference's, each shaped by the loop linearised at its lock point (Icp, Kvco, R1, C1, C2, V-to-I pole) and integrated as power-law segments, added to the comparator's kick, which is the rms output lag of a noiseless run with vcomp firing at the tracking rate
   * - jitter with spread
     - the spread run's phase with the programmed profile removed, in rms over 10 kHz to 100 MHz, added to the estimate above
   * - tracking
     - largest rise above and fall below the programmed frequency over any reference cycle, phase excursion at a step, losses and band reversals

The model's runs are noiseless, so no figure of the model is random jitter
read from a run. Every jitter figure is the estimate above, and the cases
print a note that says so.

9.4 Tests
---------

``make test-model`` builds the model and runs ctest, which runs the eight
test programs and ten command-line tests below. Each measurement is tested on
a signal with a known answer, with unequal values in both orders wherever it
picks a worst, and on a missing or garbled input, which must fail. On
2026-12-22 all 18 passed.

=============  =====  ========================================================================================================================================================
Test           Cases  Subject
=============  =====  ========================================================================================================================================================
measure        31     settling, lock-in, bandwidth, phase margin, spectrum, deviation, jitter, tracking figures, worst-case picks
parameters     6      the parameter file and its refusals
parts          17     filter, oscillator, divider, detector, pump, comparator and DAC, reference
simulator      9      open and closed loop: whole cycles, sign of a correction, settling, fractional mean, comparator kick, standby skip
cases          12     linear loop's figures at tt, response against the linear loop, register settings, calibration, relock, spread, kick term
logic_measure  23     the logic bench's measurements (lock flags, count error, ratio word, moduli, output gate, first slip)
hooks          10     order of coincident edges, fb driven straight into the logic, the logic's probes
bench          6      the logic bench's case file and its refusals
command line   10     a response run and a check run, and a missing file, unknown case, unknown or garbled option, garbled parameter file and garbled case file that must fail
=============  =====  ========================================================================================================================================================

9.5 Model bench
---------------

The sign-off bench ``model`` (benches/model.py) characterises every block on
the schematic at the corner, writes the model's parameter file into its run
folder and runs the rows case on it. Each figure is printed under its own
name, so the rows read model.relock_ns, model.track_rise_pct and so on. The
bench fails when the model is missing, refuses the file or prints no figure
for a row. The runs behind each key are listed in the design notes, section
14, and so are the inputs that are not simulated (divider_fmax_hz,
ref_noise, R1's noise and the V-to-I's split between its two outputs), which
the file's header states as assumptions. The noise runs are made at ss_hot
only, where the jitter row lies. ``make model-bench`` runs the bench at
``CORNER``, and ``make trade`` prints relock time against the jitter estimate
for every pump code at ss_hot, on the file written there.

9.6 Model against the transistors
---------------------------------

The loop bench's settling run and the model's response case run the same
stimulus: preset codes, a phase error of about 110 ps at the detector on the
first reference edge and 200 reference cycles, then a reference step of
+1.5 MHz and 320 cycles more. The model runs on a parameter file that the
loop bench writes from its own runs at the corner, with the element's curve
as the fine curve. At every reference cycle the phase error at the detector
(fb less ref) is read from both. phase_step_error_pct is the largest
difference between the two over cycles 0 to 199, as a percentage of the
largest excursion of the transistors' error over those cycles from its
settled value (the mean of cycles 190 to 199). freq_step_error_pct is the
same over cycles 200 to 519, with the excursion taken from the same settled
value, the one just before the step. Both compare raw phase errors, so a
difference in static offset counts against the model.

9.7 Logic bench
---------------

The logic bench (build/model/logic_bench, sources in model/bench/) closes the
logic's loops around the model. It reads a case file whose first record is
``format beatspread-logic-bench 1``, followed by the parameter file, the seed
that orders coincident edges, the aperture inside which they count as
coincident, and one case a line with its kind and settings. Every setting of
every case is checked before the first case runs, and a file with a missing
or unknown record is refused. A case whose run raises an error fails, and
the bench goes on. Each case prints PASS or FAIL with its figures against
their limits, and the last line is ``failures = N``. The sign-off bench
``logic`` runs the bench on tests/cases/logic_bench.txt and the Icarus reset
test, and its figures failures and unknown_outputs are held by the rows
logic_bench and logic_reset.

The cases of tests/cases/logic_bench.txt are listed below with their
results. They come from a run of ``make logic-bench`` on 2026-12-22 after the
lock detector's first-slip rule, which is the model with the Verilated logic
on the test parameter file at tt (model_tt.txt, section 9.1), seed 20731 and
an aperture of 5 ps. Every case passes (failures = 0), so the row
logic_bench is met, and the Icarus reset test gives unknown_outputs = 0, so
logic_reset is met.

.. list-table::
   :header-rows: 1
   :widths: 14 26 26 26 8

   * - Case
     - Run
     - Checks
     - Figures
     - Verdict
   * - cold_3200
     - cold start and calibration at N = 12.8, spread on
     - band nearest the target, vctrl inside the tracking window over a profile period, no loss
     - band 91, 24.8 mV inside, lock after 27.9 µs
     - pass
   * - cold_4000
     - as above at N = 16
     - as above
     - band 118, 30.0 mV inside, lock after 30.2 µs
     - pass
   * - cold_4400
     - as above at N = 17.6
     - as above
     - band 131, 16.9 mV inside, lock after 31.1 µs
     - pass
   * - no_band_above
     - bands halved (band 255 at 4.02 GHz), target 4.4 GHz
     - calibration fails: FAILED, calibration_failed, alarm, gate never open, no lock
     - all as required
     - pass
   * - no_band_below
     - bands raised by 2.5 GHz (band 0 at 3.03 GHz), target 2.25 GHz
     - as above
     - all as required
     - pass
   * - hold_3200
     - lock at N = 12.8 with spread on, held 400 µs (DR11)
     - no loss, loss bit clear, locked at the end
     - no loss in 390 windows, both −1 and +1 read
     - pass
   * - hold_4000
     - as above at N = 16
     - as above
     - as above
     - pass
   * - hold_4400
     - as above at N = 17.6
     - as above
     - as above
     - pass
   * - fb_0.50
     - fb driven straight at 0.5 fref for 20,000 cycles (DR2, DR3)
     - count read within 1 of the fb edges, no lock, no modulus the MASH did not send
     - count error 0, no lock
     - pass
   * - fb_0.99
     - as above at 0.99 fref
     - as above
     - count error 0, no lock
     - pass
   * - fb_1.01
     - as above at 1.01 fref
     - as above
     - count error 0, no lock
     - pass
   * - fb_1.50
     - as above at 1.5 fref
     - as above
     - count error 0, no lock
     - pass
   * - fb_swept
     - fb at fref swept ±320 ps about ref, ratio word rewritten between 15.99 and 16.01, 10,000 windows in lock (DR2)
     - no false loss, loss bit clear, count error at most 1, no modulus the MASH did not send
     - no false loss, count error 1, 39,782 coincident edges ordered by draw
     - pass
   * - slip_400
     - fb slipping one cycle in 400 for 40,000 cycles (DR3)
     - never lock
     - no lock in 156 windows
     - pass
   * - divider_drops
     - divider counting every second edge above 4.17 GHz (DR5)
     - the loop never closes on a wrong band
     - 0 cycles closed on a wrong band, calibration failed after 26,468 search cycles
     - pass
   * - spread_16
     - 0.5 % spread at N = 16.000 (DR1)
     - mean word within 1 LSB of the programmed mean, least ratio at least 0.995 N, moduli 14 to 17
     - mean error 0 LSB, least ratio 15.9201, moduli 14 to 17
     - pass
   * - spread_13
     - 0.5 % spread at N = 13.000 (DR1)
     - as above, moduli 11 to 14
     - mean error 0 LSB, least ratio 12.935, moduli 11 to 14
     - pass
   * - search_gate
     - cold start at N = 12.8, then a recalibration in lock, spread on (RV4)
     - gate closed through every search, no output cycle above the programmed frequency by more than a band step, no runt
     - none of each, 1056 fast trial cycles held behind the gate
     - pass
   * - loss_recal
     - two reference edges dropped in lock
     - loss bit, loss within 256 cycles, relock on the right band, gate closed through the search
     - loss after 6 cycles, relock on band 118 in 29.5 µs
     - pass
   * - standby_wake
     - standby entry, 10 µs of standby, wake (DR6)
     - ring, divider, pump, gate and corrector off and preset on in standby, relock without a search on the same band, gate open within 2 cycles of wake, no fast cycle or runt
     - all as required, gate open after 2 cycles, lock declared 4.12 µs after wake
     - pass
   * - writes_locked
     - writes of icp, window, spread, profile, control and a ratio of 16.05 in lock
     - read-back, icp taken, no loss, mean ratio within 50 ppm
     - no error, icp taken, −0.21 ppm
     - pass
   * - track_supply_down
     - supply from 0.735 to 0.665 V over 100 µs, tracking on (RV1, AR4)
     - rise above the programmed frequency at most 0.1 % over any reference cycle, no loss, no band reversal
     - rise 0.045 %, 10 band steps
     - pass
   * - track_supply_up
     - supply from 0.665 to 0.735 V over 100 µs (RV1, AR4)
     - as above
     - rise 0.016 %, 10 band steps
     - pass
   * - track_carry
     - band walked across the two-step carry from 127 to 128, spread on, ten profile periods (AR1)
     - no band reversal, no loss
     - none, 1 step, rise 0.091 %
     - pass
   * - drift_loss_hot
     - calibration at 25 °C, spread on, tracking off, ramp to 125 °C over 1 ms, 100 µs hold (DR11)
     - loss within 256 cycles of the first slip, loss bit, relock, band within one of the nearest
     - first slip at 368.04 µs, loss 5 cycles later, 2 losses, relock on band 128
     - pass
   * - drift_track_hot
     - as above with tracking on (DR11, RV1)
     - no loss, vctrl within 0.20 to 0.45 V, locked at the end
     - no loss, vctrl 0.302 to 0.385 V, 14 band steps from 118 to 132
     - pass

The cases run on one parameter file with assumed values beside the tt
figures, so they show the logic's behaviour, not a corner's margins.

10. Runs and bench times
========================

10.1 Bench times
----------------

The CPU minutes of each bench at each corner, as .ci/run printed them from
each bench's cpu_min figure (process and simulations) in the run of section
10.2, are given below. The reruns of the planted faults are read from the
cpu_min figure of each rerun's bench log in the same run (section 12).

================================  =====  ======  =======  ======  ===============
Bench                             tt     ss_hot  ff_cold  Sum     Budget a corner
================================  =====  ======  =======  ======  ===============
buffer                            1.91   1.69    1.92     5.53    2
dcc                               3.66   3.86    3.95     11.47   3
dco                               3.57   4.43    3.92     11.92   4
divider                           5.16   5.73    5.84     16.72   4
filter                            2.33   2.01    2.59     6.93
flow                              28.48                   28.48   10 (once)
logic                             0.46                    0.46    2 (once)
loop                              22.30  20.83   24.35    67.48   32
model                             5.83   8.13    6.07     20.02   5
pump                              2.38   2.22    3.37     7.97    4
total of the benches                                      176.98
fault gate_stack_one_fin, buffer  1.99   1.73    1.83     5.55
fault mash_wrong_carry, logic     0.40                    0.40
fault pump_code_msb, model        5.18   6.92    5.27     17.37
total of the faults                                       23.32   22
================================  =====  ======  =======  ======  ===============

The benches and the faults' reruns total 200.3 core-minutes. The logic
fault's build of the logic bench in its copy adds about 1.7 and the model's
builds and the tests a few more, against the 200 core-minutes that a
two-core CI machine allows in 120 minutes. The same benches gave the same
figures in the clean CI run before this one, on a machine of the same kind,
in about 40 % less CPU time (105.8 core-minutes for the benches without the
flow), so the machine's speed and the load of eight benches at once move
these figures by that much. The divider, model, dcc, dco and flow benches
and the faults are over their budgets (section 6). The benches pfd, bias,
dco_noise, dco_drift, kit_mos and kit_delay hold no row, so
``signoff run`` does not run them. They are run with ``make bench`` and the
targets of section 10.3.

10.2 The run behind the figures
-------------------------------

Every figure of the table of section 5.1, of the CPU table of section 10.1
and of sections 11 and 12 comes from one run of ``.ci/run`` on 2026-12-23,
on a fresh clone with an empty HOME, on an otherwise idle eight-core
machine. The clone was of the revision that took the logic through the
stock flow and planted the three faults, and the later commits change only
the documents, the plots and the reasons in the pending list. It ran the unit tests (471), the logic's tests,
the element's tests and the model's 20 ctest tests, all passing, and then
``signoff run``, which ended SIGNOFF OPEN with every failed row on the
pending list (section 6). The spec check passed 38 of its 39 items in
2,199 s, the faults check caught all three faults in 630 s, and the whole
run took 49.5 minutes. Every row's figure equals that of the clean CI run
before it, which ran the same benches on the revision before the flow and
the faults.

The release check, ``signoff run signoff/beatspread.toml --release``, ran
once afterwards in the same clone, on the same revision. It ended SIGNOFF
FAIL, because a release admits no open row. Its spec check passed 38 of its
39 items in 1,902 s and failed track_rise alone (0.1002 % at tt and 0.115 %
at ss_hot, the same figures), and its faults check caught all three faults
in 586 s. Every figure that its benches printed, the CPU and run times
aside, equals that of the CI run.

10.3 Make targets
-----------------

``make check`` runs ``make test``, then ``signoff run signoff/beatspread.toml``,
and prints signoff/pending whatever the verdict. The targets that
``make test`` runs are listed below.

=====================  ====================================================================================================================================================================
Target                 Runs
=====================  ====================================================================================================================================================================
``make test-unit``     unit tests of the bench measurements (Python unittest, tests/unit/); builds the model first, which the parameter-file tests run
``make test-logic``    the logic's ten Icarus testbenches, the modulator's test, the reset test and the reset test's own test, Verilator lint and a Yosys synthesis that must hold no latch
``make test-element``  tests of the phase-domain element of the loop bench
``make test-model``    builds the model (``make model``) and runs its tests with ctest
=====================  ====================================================================================================================================================================

The sign-off's ``logic`` bench runs the logic bench binary and fails if it is
missing, so the model must be built before ``signoff run``. ``make check``
builds it through ``make test-model``. The targets below build or run one
part at a time, or make design runs outside CI whose results are recorded in
the design notes.

=======================================  ===================================================================================================================================
Target                                   Run
=======================================  ===================================================================================================================================
``make model``                           configures and builds build/model/ with CMake (model, logic bench, tests)
``make logic-bench``                     the logic bench on tests/cases/logic_bench.txt (section 9.7)
``make logic-bench-fresh``               builds the logic bench in build/fresh and puts it in build/model, for a planted fault in a copied tree
``make reset-test``                      the Icarus reset test of the logic alone
``make test-rtl``                        the modulator's Icarus test alone
``make cpu-table``                       the CPU minutes of the last sign-off run, by bench and corner
``make model-bench``                     the model bench at ``CORNER`` (section 9.5)
``make trade``                           relock time against jitter, and bandwidth and phase margin, for every pump code at ss_hot (section 9.5)
``make plots RUN=folder``                 the datasheet's plots in doc/plots/ from a sign-off run (needs python3-matplotlib)
``make kit-tables``                      regenerates the kit tables from the kit benches
``make dco-noise``                       impulse sensitivity and .noise of the ring at ss_hot (DR8)
``make dco-drift``                       oscillator drift per °C and per mV at each corner (RV1)
``make bench BENCH=name CORNER=corner``  one bench at one corner
``make dcc-seeds``                       the corrector bench over 100 seeds at ss_hot (DR10)
``make wire-margins``                    every bench that feeds a row at every corner, at 0.15 and 0.30 fF of wire a net, and the margin table (section 7.1)
``make crossings``                       each block's shortest bench at the four crossings of the ranges (section 7.2)
``make range-ends``                      the oscillator bench at each corner with the temperature or the supply at the far end of its range, and the row table (section 7.3)
=======================================  ===================================================================================================================================

11. Logic through the stock flow
================================

The control logic (``beatspread_logic`` and the modules below it) is taken
through the kit's stock OpenROAD-flow-scripts flow for asap7 by
``flow/run.sh`` and its configuration ``flow/config.mk`` and
``flow/constraint.sdc``, up to the finish stage. Yosys reads the RTL with its
own ``read_slang``. The flow times a slow corner (the platform's WC Liberty,
0.63 V and 100 °C) and a fast one (BC, 0.77 V and 25 °C) with a derate of
0.95 on early and 1.05 on late delays at both, and repairs hold to a margin
of 10 ps. The flow's ``make lvs`` fails as installed, so it is not called.
The sign-off bench ``flow`` runs the script from an empty work folder and
reads the worst setup and hold slack of each corner and the detailed
router's violations (DRC errors and antenna nets) from the flow's own
reports.

The clocks are set as below. The fb domain is timed at the highest fb that
a band search can produce, band 255 at ff_cold with vctrl at the top of its
window (9.54 GHz) over the smallest modulus of 8. ref_clk and fb are
asynchronous, and each domain's ports carry 20 % of its period as external
delay.

=========  ==========  ===========================================================
Clock      Period      Source
=========  ==========  ===========================================================
ref_clk    4000 ps     the 250 MHz reference
fb         838 ps      9.407 GHz at band 255 and mid-window, plus 125 mV at 1056 MHz/V
=========  ==========  ===========================================================

The table below gives the flow bench's figures in the clean CI run (section
10.2), read on the routed logic with the parasitics that the flow extracts.

========.. list-table::
   :header-rows: 1
   :widths: 16 34 14 26 10

   * - Fault
     - Slip
     - Row
     - Figure at tt, ss_hot, ff_cold
     - CPU minutes
   * - mash_wrong_carry
     - the two arms of the modulator's carry select swapped (rtl/mash.sv)
     - logic_bench
     - 11 failed cases (0 clean), at tt only
     - 0.40, and 1.7 to build
   * - gate_stack_one_fin
     - the clock gate's series nmos pair drawn at 1 fin for 8 (circuits/buffer.sp)
     - gate_runts
     - 154, 147 and 46 runt pulses (0 clean)
     - 5.55
   * - pump_code_msb
     - the pump code mirror's top bit typed at 48 fins for 24 (circuits/pump.sp)
     - bandwidth_high
     - 8.43, 6.38 and 10.30 MHz (4.34, 3.42 and 5.59 clean)
     - 17.37

The buffer fault is caught at tt and ss_hot by a wide margin, and at
ff_cold its pulses lie just under the 40 % limit. The pump fault reaches the
model through the model bench's own measurement of the pump's currents at
every code, so the model's bandwidth follows the slip (design notes,
section 21).

13. Plots
=========

The plots below are made by ``make plots RUN=folder`` (doc/plots/plots.py,
which reads the bench folders through doc/plots/plotdata.py) from the sign-off run folder of the clean CI run
(section 10.2).
Each plot names its run and says whether it comes from the schematic or the
model.

.. figure:: plots/tuning.png
   :width: 80 %

   Band table at both ends of the vctrl window at tt, ss_hot and ff_cold
   (dco bench, schematic).

.. figure:: plots/lock.png
   :width: 80 %

   Lock transient of the loop bench's settling run at tt, with the
   reference step of +1.5 MHz, and the model's response to the same stimulus
   (settling run on the schematic blocks and the phase-domain element;
   model dashed).

.. figure:: plots/phase_noise.png
   :width: 80 %

   Phase noise by source at ss_hot, 4.0 GHz, N = 16, integer mode (model
   estimate from the impulse sensitivity and .noise of the schematic
   blocks).

.. figure:: plots/trade.png
   :width: 80 %

   Relock time against jitter over the pump code at ss_hot (model,
   ``make trade``).

.. figure:: plots/spectrum.png
   :width: 80 %

   Output spectrum at 1 MHz resolution bandwidth with the spread off and on,
   4.0 GHz (model). The peak falls by more at 4.0 GHz than at 3.25 GHz, and
   the row spread_reduction reads the lower of the two.
