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
by a second-order MASH modulator sets the ratio, and an output buffer with a
glitch-free gate drives the chip's clock tree.

This is a pre-layout design. Every analog block exists as a hand-written
subcircuit on the kit. The second-order MASH exists as synthesisable
SystemVerilog. In simulation the loop settles into lock at all three
corners, and ten reference cycles with every block on transistors count
right at each of them. The duty-cycle corrector, the control logic and the C++ loop model are not built
yet (section 5).

## 1. Getting started

The first command runs the main job, the closed-loop bench at the typical
corner (about 40 minutes of one core). The second runs every test and the
whole sign-off, and is what continuous integration calls.

```
make loop
make check
```

The project needs the tools below on the path.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with OSDI and XSPICE | every bench |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the modulator's test and its co-simulation in the loop |
| Python 3 with NumPy (`/usr/bin/python3`) | bench scripts and their unit tests |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models and the compiled OSDI library |

`.ci/run` installs NumPy and make from Debian where they are missing, checks
that the rest are there and runs `make check`. `make check` runs the unit tests of the
bench measurements, the modulator's Icarus test and the phase-domain
element's tests, then `signoff run signoff/beatspread.toml`, and prints
`signoff/pending`.

## 2. Block diagram

The diagram below shows the loop as built. The logic and the corrector are
shown dashed where they are not built yet.

```
            +-----+ up/dn +------+ vctrl +--------+ pfine/nfine +-------------------+ tap_buf +---------+
 ref ------>| PFD |------>| pump |---+-->| V-to-I |------------>| DCO 8 band rings  |-------->| buffer  |---> clk_out
 250 MHz    +-----+       +------+   |   +--------+             | + 1 fine ring     |         | gate,   |
               ^ fb        ^ icp[3:0]+--[filter R1 C1 | C2]    +-------------------+         | skew    |
               |                     |   preset from vset        ^ band[7:0]   | tap_div     +---------+
          +----------+  +------+  +------+  +-------+            |             |              ^ en  ^ vskew
          | divider  |  | bias |  | vset |  | vcomp |--> above   |             |           + - - - - -+
          | 2/3 x4+1 |  +------+  | DAC  |  +-------+            |             |           |   DCC    |
          +----------+            +------+                       |             |           + - - - - -+
               ^ mod[4:0]  ^ clk <-----------------------------------------------+
          +---------+   + - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - +
          | MASH 1-1|   | sequencer, band search, lock detector, standby, registers  |
          +---------+   + - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - +
```

The blocks and their ports are listed in the following table, in netlist
order.

| Block | File | Ports |
|---|---|---|
| pfd | circuits/pfd.sp | ref fb en up upb dn dnb vdd vss |
| pump | circuits/pump.sp | up upb dn dnb en icp[3:0] ibias vctrl vdd vss |
| filter | circuits/filter.sp | vctrl vset preset vdd vss |
| vset | circuits/vset.sp | code[5:0] en vset vdd vss |
| vcomp | circuits/vcomp.sp | clk vctrl vset above vdd vss |
| vtoi | circuits/vtoi.sp | vctrl en ibias pfine nfine vdd vss |
| dco | circuits/dco.sp | band[7:0] pfine nfine en tap_div tap_buf vdd vss |
| divider | circuits/divider.sp | clk mod[4:0] rstb fb vdd vss |
| bias | circuits/bias.sp | en ibias_cp ibias_vtoi ibias_dcc vdd vss |
| buffer | circuits/buffer.sp | in en vskew out outb vdd vss |
| mash | rtl/mash.sv | fb rstb load fractional ratio[28:0] mod[4:0] |

Resistors and capacitors are ideal and scaled by the corner's `rscale` and
`cscale`, and every local net carries `cwire` (0.15 fF). Devices are sized from the kit tables (section 4), and the reason for
each size is given beside the device.

## 3. Results

The table below gives each row of the specification that has a figure
today, at the three corners of the sign-off (tt: 0.700 V, 25 °C; ss_hot:
0.665 V, 125 °C, passives +20 %; ff_cold: 0.735 V, −40 °C, passives −20 %).
Every figure comes from a schematic (transistor) run of the named bench,
among the runs of section 3.1. No figure here comes from the model, which
is not built yet, and none from an extracted layout.

| Row | Limit | tt | ss_hot | ff_cold | Bench and run |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.2 | 3.199 | 3.191 | 3.162 | dco |
| range_high (GHz) | ≥ 4.4 | 4.419 | 4.415 | 4.412 | dco |
| band_overlap (% of a step) | ≥ 30 | 649 | 750 | 549 | dco |
| fine_steps (band steps) | ≥ 6 | 7.70 | 8.68 | 6.57 | dco (own row, DR4) |
| vtoi_pole (MHz) | ≥ 40 | 252 | 166 | 402 | dco (own row, RV2) |
| ref_spur (dBc) | ≤ −35 | −119.9 | −101.1 | −126.0 | pump, with the Kvco it measures |
| divider_moduli (errors) | 0 | 0 | 0 | 0 | divider, 4.4 GHz and the oscillator's top band |
| lock_typical, lock (ps) | ≤ 10 | 2.20 | 4.18 | 1.19 | loop, settling run (lock_typical at tt only) |
| lock_count (cycles) | 0 | 0 | 0 | 0 | loop, transistor run |
| lock_sign (cycles) | 0 | 0 | 0 | **1** | loop, transistor run |
| power (mW) | ≤ 20 | 5.51 | 4.78 | 6.88 | loop, transistor run, corrector not built (row at tt only) |
| gate_runts (pulses) | 0 | 0 | 0 | 0 | buffer (own row, RV4) |
| gate_hold | 1 | 1 | 1 | 1 | buffer (own row, RV4) |

Rows of the model (relock, bandwidth, phase margin, jitter, spread), of the
corrector (duty), of the logic and its flow, and the model's agreement with
the transistors have no figure yet and are listed as open.

The loop bench also prints the figures below, which hold no row but show
the state of the loop at each corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band at 4.0 GHz | 118 | 170 | 90 |
| Kvco at lock (MHz/V) | 904 | 694 | 1056 |
| vctrl at lock (V) | 0.331 | 0.315 | 0.319 |
| Icp at code 8 (µA) | 35.7 | 29.0 | 46.7 |
| bandwidth, linear loop (MHz) | 4.38 | 3.29 | 5.39 |
| phase margin, linear loop (°) | 62.1 | 62.0 | 61.6 |
| phase error at the settling run's start (ps) | 109.6 | 109.6 | 109.4 |
| element fit error inside the window (MHz) | 0.01 | 0.09 | 0.14 |

The bandwidth and phase margin in this table come from a linear
third-order calculation with the measured Kvco, Icp and V-to-I pole, not
from the model.

The loop bench's figures come from two runs, as the specification allows.
The settling run keeps the detector, pump, filter, vset, V-to-I and bias as
transistors and replaces the oscillator and divider by a phase-domain
element fitted at the corner (lock_error_ps). The transistor run has every
block on transistors for ten reference cycles, started in lock
(count_errors, sign_errors, power_mw).

### 3.1 The run behind the figures

Each figure above was made on 2026-12-22 by one run of
`signoff sim signoff/beatspread.toml BENCH --corner CORNER` (what
`make bench` calls) for each bench and corner, on the circuits and benches
of this revision, with the corner's fixed seed. `make check` makes the same
runs again inside `signoff run`, which judges them. The bench names above
are those of signoff/beatspread.toml. The one miss among them, lock_sign
at ff_cold, is explained in section 11.6 of the design notes.

### 3.2 Bench times

Each bench's run time at each corner, from the same run, is given in the
table below (review finding DR7).

| Bench | tt | ss_hot | ff_cold | Measured as |
|---|---|---|---|---|
| dco | 6 | 13 | 10 | wall minutes |
| divider | 23 | 25 | 21 | wall minutes |
| pump | 9 | 9 | 13 | wall minutes |
| buffer | 4 | 4 | 4 | wall minutes |
| loop | 40.6 | 36.9 | 42.8 | CPU minutes that the bench prints |
| loop, of which the settling run | 19.2 | 17.0 | 20.4 | CPU minutes |
| loop, of which the transistor run | 16.4 | 15.0 | 18.2 | CPU minutes |

Up to eleven of these runs shared eight cores, so the wall times are upper
bounds. Each run is one ngspice thread, and `signoff run` runs the benches
in parallel, so the longest loop run sets its length. That is over the
30 minutes that the plan aims at, mainly in the loop bench and in the
divider's changing-modulus case.

The benches below hold no row of the specification's. They are run with
`make bench` and the targets of section 6, and their times come from their
last runs, on 2026-12-21. Of the circuits they use, only vcomp has changed
since, after the filter bench's run.

| Bench | tt | ss_hot | ff_cold | Measured as |
|---|---|---|---|---|
| pfd | 1.0 to 1.3 | 1.0 to 1.3 | 1.0 to 1.3 | minutes |
| filter | about 4 | about 4 | about 4 | minutes |
| bias | not recorded | not recorded | not recorded | |
| dco_noise | | 7.6 | | minutes |
| dco_drift | 4.8 | 3.8 | 7.9 | minutes |
| kit_mos | 0.05 | 0.05 | 1.1 | minutes |
| kit_delay | 0.5 | 0.5 | 0.5 | minutes |

## 4. Design documents

| Document | Contents |
|---|---|
| doc/design_review.rst | review findings DR1 to DR11 and RV1 to RV4, their fixes, covering runs and status |
| doc/design_notes.rst | each design failure met, with cause and fix, and the oscillator's phase-noise figures |
| doc/kit_tables.rst | gm/ID, current density and delay tables of the kit (generated by `make kit-tables`) |

## 5. Misses and open items

Every row not yet met and every part not yet built stands in
`signoff/pending`, which CI prints. In short:

- lock_sign misses by one cycle at ff_cold, where the transistor run
  crosses zero phase error and one cycle's error lies inside the
  detector's static offset (section 11.6 of the design notes).
- The C++ loop model does not exist, so every model row (relock,
  bandwidth, phase margin, jitter, spread reduction and deviation) and the
  model's agreement with the transistors on a phase and a frequency step are
  unmet.
- The duty-cycle corrector does not exist, so the duty rows are unmet, and
  the power figure above leaves the corrector out.
- The logic (sequencer, band search, lock detector, filter code, registers,
  fb counter, spread profile) and its flow do not exist, so the logic and
  flow rows are unmet. Without the logic nothing yet holds the buffer's
  gate through a band search, steps the band as the ring drifts (RV1) or
  cancels the comparator's offset (RV3).
- Random mismatch of the pump was run outside its bench, over 10 fixed
  seeds at tt, and gave a 25 % σ of up/down mismatch. No row covers it yet.
- vset's span follows the supply. At ss_hot it reaches only 0.187 to
  0.417 V, so a vctrl above 0.417 V cannot be stored in standby.
- No planted fault exists yet.
- CI takes longer than the 30 minutes that the plan aims at (section 3.2).

## 6. Other make targets

The targets below are design runs outside CI. Their results are recorded in
the design notes.

| Target | Run |
|---|---|
| `make kit-tables` | regenerates doc/kit_tables.rst from the kit benches |
| `make dco-noise` | impulse sensitivity and .noise of the ring at ss_hot (DR8) |
| `make dco-drift` | oscillator drift per °C and per mV at each corner (RV1) |
| `make bench BENCH=name CORNER=corner` | one bench at one corner |
