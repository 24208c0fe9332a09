<!-- ---------------------------------------------------------------------------
     README.md   beatspread spread-spectrum clock generator
     ----------------------------------------------------------------------- -->

# beatspread

beatspread is a 4.0 GHz spread-spectrum clock generator for the main clock of
a system-on-chip, designed at transistor level on the ASAP7 predictive FinFET
models at 0.7 V ±5 % from −40 to 125 °C. A 250 MHz reference drives a
charge-pump loop whose oscillator is built from eight binary-weighted
parallel tristate rings on three shared nodes, with a ninth, current-starved
ring for fine tuning through a V-to-I converter. A fractional divider driven
by a second-order MASH modulator sets the ratio and the triangular
down-spread, and an output buffer with a glitch-free gate and a duty-cycle
corrector drives the chip's clock tree. Synthesisable control logic searches
the band, detects lock and its loss, steps the band in lock as the ring
drifts with supply and temperature, and stores the filter in standby.

This is a pre-layout design, judged on schematic and model. No analog block
is drawn on this kit, so no analog figure comes from an extracted layout,
and the fourth planted fault that the specification asks for, one in the
layout, has nothing to be planted in and is not built. Every analog block
exists as a hand-written subcircuit on the kit. The control logic is
SystemVerilog that passes its testbenches, lint and synthesis, and goes
through the kit's stock OpenROAD flow with positive setup and hold slack at
its slow and fast corners and a clean route. Three planted faults, one in
the logic, one in the output buffer and one in the pump that moves a row of
the model, are each caught by the sign-off. A C++ loop model runs the
Verilated logic on block figures characterised at each corner, and it
follows the transistors' step responses within 6 %. In simulation the loop
settles into lock at all three corners, and ten reference cycles with every
block on transistors count right and correct with the right sign at each of
them.

The datasheet (doc/datasheet.rst) describes the function, ports, registers
and operating conditions, and gives every figure with its run, the margins,
the logic, the model and the bench times. The design notes
(doc/design_notes.rst) record each design failure met, with its cause and
fix, and the design review (doc/design_review.rst) holds the review findings
and the runs that cover them.

## 1. Block diagram

The diagram below shows the loop as built. The blocks and their ports are
listed in the datasheet, section 3.

```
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
```

## 2. Getting started

The first command builds the model and runs the main job, the closed-loop
bench at the typical corner (18.5 minutes on a fresh clone with nothing
built, 17.7 CPU minutes of them in the bench). The second runs every test and the
whole sign-off, and is what continuous integration calls.

```
make loop
make check
```

The project needs the tools below on the path. The versions in parentheses
are those of the build machine.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, whose last line is the verdict (only SIGNOFF PASS signs off) |
| ngspice 45 with OSDI and XSPICE | every bench |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the logic's testbenches and reset test, the modulator's co-simulation in the loop bench |
| Verilator 5 (5.046) | lint of the logic, and the Verilated logic inside the loop model |
| Yosys with the slang front end (0.69) | synthesis check of the logic (`read_slang`, `synth`) |
| CMake 3.19 or later (3.31) and g++ with C++17 (12.4) | the loop model, the logic bench and their tests |
| Python 3 with NumPy (`/usr/bin/python3`) | bench scripts and their unit tests |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models and the compiled OSDI library |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD (`openroad`) | the logic through the stock flow for asap7 |
| KLayout's Python module (`$PYTHON_EXE`) and python3-matplotlib | only for the layout picture and the plots of the datasheet, outside CI |

`make check` runs the unit tests, the logic's tests, the element's tests and
the model's tests, then `signoff run signoff/beatspread.toml`, and prints
`signoff/pending` whatever the verdict. `.ci/run` installs NumPy, make, CMake
and g++ from Debian where they are missing, and fails unless `signoff`,
`ngspice`, `iverilog`, `vvp`, `verilator`, `yosys`, `openroad` and `klayout`
are on the path, ASAP7 lies under `$PDK_ROOT` (`/opt/pdk` by default) and
the flow under `$FLOW_HOME`. It then runs
`make check` and prints the CPU minutes of every bench at every corner. The
other make targets are listed in the datasheet, section 10.3.

## 3. Results

The table below gives every row of the sign-off configuration once, with its
limit and its worst figure over the corners at which it is judged. Every
figure comes from the clean CI run of 2026-12-23 (the datasheet, section
10.2), whose `signoff run` ended SIGNOFF OPEN on the misses of section 4.
The source says whether a figure comes from a schematic (transistor) run,
from the model on block figures characterised on the schematic, or from the
control logic as the stock flow placed and routed it. Misses are in bold. The full table by corner, with the bench and run of each figure, is
in the datasheet, section 5.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| range_low (GHz) | ≤ 3.2 | 3.199 | tt | schematic |
| range_high (GHz) | ≥ 4.4 | 4.412 | ff_cold | schematic |
| band_overlap (% of a step) | ≥ 30 | 549 | ff_cold | schematic |
| fine_steps (band steps), own row | ≥ 6 | 6.57 | ff_cold | schematic |
| vtoi_pole (MHz), own row | ≥ 40 | 166 | ss_hot | schematic |
| ref_spur (dBc) | ≤ −35 | −101.0 | ss_hot | schematic |
| pump_mismatch (% σ), own row | ≤ 5 | 2.49 | ff_cold | schematic |
| divider_moduli (errors) | 0 | 0 | every corner | schematic |
| restore_error (mV, 3σ), own row | ≤ 2 | 1.40 | ff_cold | schematic |
| vset_step (mV), own row | ≤ 1.0 | 0.980 | ff_cold | schematic |
| vset_low (V), own row | ≤ 0.225 | 0.223 | ff_cold | schematic |
| vset_high (V), own row | ≥ 0.425 | 0.427 | ss_hot | schematic |
| gate_runts (pulses), own row | 0 | 0 | every corner | schematic |
| gate_hold, own row | ≥ 1 | 1 | every corner | schematic |
| duty_low (%) | ≥ 48 | 49.61 | ss_hot | schematic |
| duty_high (%) | ≤ 52 | 50.37 | ss_hot | schematic |
| dcc_offset (mV σ), own row | ≤ 4.7 | 3.00 | ss_hot | schematic |
| lock_typical (ps) | ≤ 10 | 1.84 | tt | schematic |
| lock (ps) | ≤ 10 | 3.16 | ss_hot | schematic |
| lock_count (cycles) | 0 | 0 | every corner | schematic |
| lock_sign (cycles) | 0 | 0 | every corner | schematic |
| power (mW) | ≤ 20 | 5.36 | tt | schematic |
| agree_phase_step (%) | ≤ 20 | 1.51 | ff_cold | schematic against model |
| agree_freq_step (%) | ≤ 20 | 5.51 | ss_hot | schematic against model |
| relock (ns) | ≤ 1000 | 826.7 | ss_hot | model |
| relock_fast (ns), stretch | ≤ 500 | **826.7** | ss_hot | model |
| bandwidth_low (MHz) | ≥ 2.5 | 2.96 | ss_hot | model |
| bandwidth_high (MHz) | ≤ 6.0 | 5.59 | ff_cold | model |
| phase_margin (°) | ≥ 50 | 61.1 | ff_cold | model |
| jitter (ps rms) | ≤ 4.0 | 2.06 | ss_hot | model estimate |
| jitter_spread (ps rms), stretch | ≤ 15 | 7.13 | ss_hot | model estimate |
| spread_reduction (dB) | ≥ 10 | 11.60 | ff_cold | model |
| spread_deviation (%) | 0.45 to 0.55 | 0.506 | ff_cold | model |
| track_rise (%), own row | ≤ 0.1 | **0.115** | ss_hot | model |
| track_losses, own row | 0 | 0 | every corner | model |
| carry_chatter (reversals), own row | 0 | 0 | every corner | model |
| logic_bench (failures) | 0 | 0 | tt | model with the Verilated logic |
| logic_reset (unknown outputs) | 0 | 0 | tt | RTL simulation |
| flow_setup (ps) | ≥ 0 | 25.46 | slow | routed logic, flow's extraction |
| flow_hold (ps) | ≥ 0 | 9.17 | fast | routed logic, flow's extraction |
| flow_routing (violations) | 0 | 0 | | routed logic |

The jitter figures are estimates from the ring's impulse sensitivity and
device noise, not random jitter read from a run. The logic rows take no
transistor corner and sit at tt.

## 4. Open items

The release check, `signoff run signoff/beatspread.toml --release`, was run
once on the clone of the clean CI run after that run. It ended SIGNOFF FAIL,
because a release admits no open row: its spec check passed 38 of its 39
items and failed track_rise alone, with the figures of the list below, and
its faults check caught all three planted faults. No release is cut while
that row stands open.

The items below are the misses of the datasheet, section 6, where each has
its run and reason. `signoff/pending` lists them, and CI prints it.

- track_rise is 0.115 % at ss_hot and 0.1002 % at tt against 0.1 % (model
  bench, model), because the band-step logic reads uneven measured band
  steps as carries (design notes, section 14.7).
- The stretch row relock_fast is 826.7 ns at ss_hot and 604.7 ns at tt
  against 500 ns (model bench, model), because the wake trim is a whole
  number of oscillator cycles (design notes, section 13.6).
- CI took 177.0 core-minutes in its benches and 23.3 in the reruns of the
  planted faults, against about 200 for the whole of CI, with the divider,
  model, dcc, dco and flow benches over their own budgets (clean CI run, the
  datasheet, section 10.1).
- With the pump's current at ±3σ of its spread over mismatch, the model's
  bandwidth reaches 7.66 MHz at ff_cold, and 1.84 MHz at ss_hot with
  ff_cold's spread, against 2.5 to 6 MHz (model, design notes, section
  22.2).
- With ff devices and passives +20 %, fine_steps is 4.68 against 6
  (`make crossings`, schematic, design notes, section 17.3).
- At doubled wire loads track_rise reaches 0.231 % at ss_hot
  (`make wire-margins`, model, design notes, section 18.2).
- The pump bench does not fire the comparator at the tracking rate, so the
  kick's jitter term (0.10 ps at ss_hot, model) comes from the filter
  bench's figure (design review, AR5).
- The review of the built logic, model and benches found faults still open
  (the design review, section 4). In the logic: band tracking slower than
  the fastest drift (LR1), full comparator searches while tracking (LR4), a
  spread depth rewritten on the falling slope lifting the ratio (LR2), a
  write before standby lengthening the wake hold (LR3) and a dip of 0.60 to
  0.71 % at every band step (LR6). In the benches: a torn crossing word that
  the logic bench cannot see (LR5), ref_spur read with vctrl held by a
  source (BR1) and dcc_offset read with out and outb driven by sources
  (BR2). In the model: the comparator's kick added into the random jitter
  estimate (MR1) and the spread rows not run at N = 12.8 (MR2).
