# ----------------------------------------------------------------------------
# divider.py   divider decks, counts, delay and counting speed
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np

from . import measure, spice

ROOT = Path(__file__).resolve().parents[2]
SEQUENCER = ROOT / "benches" / "divider_sequencer.v"
SEQUENCE_FILE = "divider_sequence.hex"
DONE = 0x20
WORDS = 1024

# ---------------------------------------------------------------- stimulus
# Every modulus 8 to 31, a new one each period. The run from 16 to 15 holds
# 11 to 19 in an order that crosses the three/four-cell boundary both ways and
# takes the largest steps. 8 is followed by a ratio below 16 because its word
# must be settled within one clk period (see the divider's sampling rule).
SEQUENCE = [8, 9, 10, 16, 11, 19, 11, 17, 12, 18, 13, 14, 15, *range(20, 32)]
CHANGING = SEQUENCE[3:13]

MAX_STEP      = 2.5e-12    # delay and power, which read 1.2 ps high at 5 ps
COUNT_STEPS   = (5e-12, 3.5e-12, 2.5e-12)  # counts only, tried in turn: ff_cold stalls at 4 ps and above
SOURCE_OHMS   = 2e3
WIRE_LOAD     = 1e-15      # mod lines and the clock source node
MOD_EDGE      = 20e-12
MOD_DELAY     = 85e-12     # with the bridge ramp and the source resistor, fb to mod is about 100 ps
RESET_RELEASE = 0.3e-9
SUPPLY_RAMP   = 0.1e-9
ENABLE        = 0.2e-9
VCTRL         = 0.325      # the middle of the 0.20 to 0.45 V window
START_CYCLES  = 16         # reset release to the first fb edge takes the first word and a few periods more


# ---------------------------------------------------------------- measurements
def period_counts(clock_edges, fb_edges, periods):
    """Clock edges in each of the first periods intervals between successive fb edges.

    Periods that the run did not reach are returned as 0 so that they count as errors.
    """
    fb_edges = np.asarray(fb_edges, float)
    if periods < 1:
        raise measure.MeasureError("ask for one or more periods")
    if np.any(np.diff(np.asarray(clock_edges, float)) <= 0):
        raise measure.MeasureError("clock edges do not increase")
    counts = np.zeros(periods, int)
    if fb_edges.size >= 2:
        found = measure.counts_between(clock_edges, fb_edges)[:periods]
        counts[:found.size] = found
    return counts


def modulus_errors(counts, words):
    """Periods whose count differs from the word that should have set it."""
    counts, words = np.asarray(counts), np.asarray(words)
    if counts.shape != words.shape or counts.ndim != 1 or counts.size == 0:
        raise measure.MeasureError("counts and words must be vectors of one length")
    if np.any((words < 8) | (words > 31)):
        raise measure.MeasureError("a word lies outside the moduli 8 to 31")
    return int(np.count_nonzero(counts != words))


def clock_to_fb(clock_edges, fb_edges):
    """Mean delay from the clock rising edge to the fb rising edge that it causes.

    The cause is the last clock edge before each fb edge. A delay within a tenth of a clock
    period of zero or of a whole period cannot be told from its neighbour, so it raises.
    """
    clock_edges, fb_edges = np.asarray(clock_edges, float), np.asarray(fb_edges, float)
    if clock_edges.size < 3 or fb_edges.size < 1:
        raise measure.MeasureError("need three or more clock edges and one or more fb edges")
    period = float(np.median(np.diff(clock_edges)))
    index = np.searchsorted(clock_edges, fb_edges) - 1
    if np.any(index < 0):
        raise measure.MeasureError("an fb edge comes before the first clock edge")
    delay = fb_edges - clock_edges[index]
    if np.any(delay < 0.1 * period) or np.any(delay > 0.9 * period):
        raise measure.MeasureError("the delay is too near a whole clock period to be told apart")
    return float(np.mean(delay))


def start_cycles(clock_edges, fb_edges, release, modulus):
    """Clock edges counted before the first count after a reset release.

    The first fb edge is caused by the last clock edge before it, and the clock edges after
    release up to that one hold the first modulus and the start. Fewer edges than the
    modulus raises.
    """
    clock_edges, fb_edges = np.asarray(clock_edges, float), np.asarray(fb_edges, float)
    if clock_edges.size < 2 or fb_edges.size < 1 or np.any(np.diff(clock_edges) <= 0):
        raise measure.MeasureError("need increasing clock edges and one or more fb edges")
    cause = int(np.searchsorted(clock_edges, fb_edges[0])) - 1
    first = int(np.searchsorted(clock_edges, release, side="right"))
    counted = cause - first + 1
    if cause < 0 or counted < modulus:
        raise measure.MeasureError(f"{counted} clock edges from the release to the first fb edge, "
                                   f"fewer than the modulus {modulus}")
    return counted - modulus


def highest_counting_frequency(errors_by_frequency):
    """The highest clock frequency below which every tested frequency counted every period right."""
    if not errors_by_frequency:
        raise measure.MeasureError("no frequencies tested")
    table = sorted(errors_by_frequency.items())
    if not all(np.isfinite(frequency) and frequency > 0 and errors >= 0 for frequency, errors in table):
        raise measure.MeasureError("a frequency or an error count is not valid")
    if table[0][1] != 0:
        raise measure.MeasureError(f"the divider fails already at {table[0][0] / 1e9:.3g} GHz")
    best = table[0][0]
    for frequency, errors in table:
        if errors:
            break
        best = frequency
    return best


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn through a supply source between two times (ngspice's current sign).

    The window's ends are interpolated, because a window that starts on an fb edge would
    otherwise drop part of that edge's charge.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise measure.MeasureError("the power window lies outside the run")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError("too few samples in the power window")
    ends = np.interp([start, stop], time, current)
    charge = np.trapezoid(np.concatenate(([ends[0]], current[inside], [ends[1]])),
                          np.concatenate(([start], time[inside], [stop])))
    return -vdd * charge / (stop - start)


# ---------------------------------------------------------------- decks
def words_file(folder, words):
    """Write the sequencer's words, then the last word again and marked words that end the run.

    The mark goes up on the fb edge after the one that closes the last period.
    """
    if not 0 < len(words) < WORDS - 1:
        raise measure.MeasureError(f"{len(words)} words, the sequencer holds {WORDS - 2} at most")
    folder.mkdir(parents=True, exist_ok=True)
    padded = list(words) + [words[-1]] + [words[-1] | DONE] * (WORDS - len(words) - 1)
    (folder / SEQUENCE_FILE).write_text("".join(f"{word:02x}\n" for word in padded))


def compile_sequencer(folder):
    """Compile the sequencer for d_cosim into the run folder and return the program's path."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "divider_sequencer.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(SEQUENCER)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not program.is_file():
        raise spice.SimulationError(f"iverilog failed: {done.stderr.strip()}")
    return program


def stop_time(words, frequency):
    """Longest run that covers the start and every word at a clock frequency or above.

    The run itself stops when the sequencer marks its end.
    """
    cycles = sum(words) + 2 * words[0] + START_CYCLES
    return RESET_RELEASE + cycles / frequency


def common(program, vdd):
    """Supplies, reset, sequencer and the loads on fb, shared by both decks."""
    mod_lines = "\n".join(
        f"Rmod{bit} mod{bit}_source mod{bit} {SOURCE_OHMS:g}\nCmod{bit} mod{bit} 0 {WIRE_LOAD:g}"
        for bit in range(4, -1, -1))
    return f"""
* XSPICE parts lower trtol to 1 unless xtrtol is set. 7 is ngspice's default.
.options method=trap klu xtrtol=7

* ---------------------------------------------------------------- supplies and reset
Vdd   vdd   0 pwl(0 0 {SUPPLY_RAMP:g} {vdd})
Vdiv  vdiv  0 pwl(0 0 {SUPPLY_RAMP:g} {vdd})
Vrstb rstb_source 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + MOD_EDGE:g} {vdd})
Rrstb rstb_source rstb {SOURCE_OHMS:g}
Crstb rstb 0 {WIRE_LOAD:g}

* ---------------------------------------------------------------- divider
Xdivider clk mod4 mod3 mod2 mod1 mod0 rstb fb vdiv 0 divider

* ---------------------------------------------------------------- fb loads
* the detector's fb input and a clock pin of the fb-domain logic
Npfd  fb_pfd   fb vdd vdd pmos_slvt nfin=4 l=20n
Nnfd  fb_pfd   fb 0   0   nmos_slvt nfin=4 l=20n
Nplog fb_logic fb vdd vdd pmos_rvt  nfin=2 l=20n
Nnlog fb_logic fb 0   0   nmos_rvt  nfin=2 l=20n
Cpfd  fb_pfd   0 {WIRE_LOAD:g}
Clog  fb_logic 0 {WIRE_LOAD:g}

* ---------------------------------------------------------------- sequencer
afb  [fb] [fb_digital] divider_adc
aseq [fb_digital] [done_digital word4 word3 word2 word1 word0] divider_words
amod [done_digital word4 word3 word2 word1 word0] [done mod4_source mod3_source mod2_source mod1_source mod0_source] divider_dac
.model divider_adc   adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12)
.model divider_words d_cosim simulation="ivlng" sim_args=["{program}"] delay={MOD_DELAY:g}
.model divider_dac   dac_bridge(out_low=0 out_high={vdd} t_rise={MOD_EDGE:g} t_fall={MOD_EDGE:g})
{mod_lines}
"""


def control(name, stop, nodes, vdd, step):
    """Transient from zero under the supply ramp, ended by the sequencer's mark.

    The deck skips the operating point because the dynamic nodes leave it singular at ff_cold.
    Only the probes and the mark are kept in memory.
    """
    probes = " ".join(nodes)
    return f"""
.control
save {probes} v(done)
stop when v(done) > {vdd / 2:.4f}
tran 1e-12 {stop:.6e} 0 {step:g} uic
wrdata {name}.txt {probes}
echo beatbench_end
.endc
"""


def source_deck(name, program, vdd, frequency, words, step=MAX_STEP):
    """The divider clocked at a frequency from a sine source through a resistor and two kit inverters."""
    stop = stop_time(words, frequency)
    body = common(program, vdd) + f"""
* ---------------------------------------------------------------- clock source
* a sine sets no breakpoints, and the inverters give clk its edges
Vclk clk_source 0 sin({vdd / 2:g} {vdd / 2:g} {frequency:.6e} 0 0 -90)
Rclk clk_source clk_in {SOURCE_OHMS:g}
Cclk clk_in 0 {WIRE_LOAD:g}
Npsh clk_mid clk_in  vdd vdd pmos_rvt nfin=2 l=20n
Nnsh clk_mid clk_in  0   0   nmos_rvt nfin=2 l=20n
Npdr clk     clk_mid vdd vdd pmos_rvt nfin=4 l=20n
Nndr clk     clk_mid 0   0   nmos_rvt nfin=4 l=20n
""" + control(name, stop, ["v(clk)", "v(fb)", "i(vdiv)"], vdd, step)
    return body, stop


def oscillator_deck(name, program, vdd, words, frequency_guess, step=MAX_STEP):
    """The divider clocked by the oscillator at band 255 with vctrl mid-window through the V-to-I."""
    stop = stop_time(words, frequency_guess)
    bands = " ".join(["vdd"] * 8)
    body = common(program, vdd) + f"""
* ---------------------------------------------------------------- oscillator at its top band
* en rises after the supply so that the ring starts from its stopped state
Ven   en_source 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + MOD_EDGE:g} {vdd})
Ren   en_source en {SOURCE_OHMS:g}
Cen   en 0 {WIRE_LOAD:g}
Xbias vdd ibias_cp ibias_vtoi ibias_dcc vdd 0 bias
Vvctrl vctrl_source 0 {VCTRL:g}
Rvctrl vctrl_source vctrl {{9.4k*rscale}}
Cvctrl vctrl 0 {WIRE_LOAD:g}
Xvtoi vctrl en ibias_vtoi pfine nfine vdd 0 vtoi
Xdco {bands} pfine nfine en clk tap_buf vdd 0 dco
* the output buffer's input stage, and diodes that take the other bias currents
Npbuf buffer_in tap_buf vdd vdd pmos_rvt nfin=5 l=20n
Nnbuf buffer_in tap_buf 0   0   nmos_rvt nfin=4 l=20n
Cbuf  buffer_in 0 {WIRE_LOAD:g}
Npcp  ibias_cp  ibias_cp  vdd vdd pmos_rvt nfin=2 l=20n
Npdcc ibias_dcc ibias_dcc vdd vdd pmos_rvt nfin=2 l=20n
""" + control(name, stop, ["v(clk)", "v(fb)", "i(vdiv)"], vdd, step)
    return body, stop


def run_case(name, folder, body, stop, words, vdd):
    """Run one deck with its words and return the clock and fb rising edges and the waveforms.

    A run ends at the sequencer's mark or at the stop time. Periods that it did not reach
    count as errors.
    """
    words_file(folder, words)
    log = spice.run(name, body, folder=folder)
    if "mismatched" in log or "Unable to open" in log:
        raise spice.SimulationError(f"{name}: the sequencer did not load")
    marked = "condition met" in log
    wave = spice.read_wrdata(folder / f"{name}.txt", ["clk", "fb", "current"],
                             stop=None if marked else stop)
    band = 0.1 * vdd
    clock = measure.crossings(wave["time"], wave["clk"], vdd / 2, "rise", band)
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise", band)
    return clock, fb, wave


def run_counts(name, folder, deck, words, vdd):
    """run_case at each of COUNT_STEPS in turn until a run does not stall.

    deck(step) gives the body and stop time. A stall at the last step raises, and a line
    starting with # names each step that stalled.
    """
    for step, finer in zip(COUNT_STEPS, [*COUNT_STEPS[1:], None]):
        body, stop = deck(step)
        try:
            return run_case(name, folder, body, stop, words, vdd)
        except spice.SimulationError as error:
            if "imestep too small" not in str(error) or finer is None:
                raise
            print(f"# {name}: stalled at a {step * 1e12:g} ps step, rerun at {finer * 1e12:g} ps", flush=True)
