#!/usr/bin/python3
# ----------------------------------------------------------------------------
# divider.py   divider bench: counts, delay, power and top-band run
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import divider, measure, spice  # noqa: E402

# ---------------------------------------------------------------- cases
SOURCE_FREQUENCY = 4.4e9
POWER_FREQUENCY  = 4.0e9
POWER_WORDS      = [16] * 2      # one period to settle, one to measure
POWER_FROM       = 1
SLOWEST_TOP_BAND = 3.0e9         # bounds the run, which ends at the sequencer's mark


def counted(name, clock, fb, words):
    counts = divider.period_counts(clock, fb, len(words))
    errors = divider.modulus_errors(counts, words)
    print(f"# {name}: {errors} of {len(words)} periods wrong, counts {' '.join(str(count) for count in counts)}, "
          f"{spice.cpu_minutes():.2f} CPU minutes so far", flush=True)
    return errors


def main():
    corner = spice.corner()
    vdd, folder = corner["vdd"], corner["dir"]
    program = divider.compile_sequencer(folder)
    words = divider.SEQUENCE

    # delay and power at 4.0 GHz, N = 16
    body, stop = divider.source_deck("power", program, vdd, POWER_FREQUENCY, POWER_WORDS)
    clock, fb, wave = divider.run_case("power", folder / "power", body, stop, POWER_WORDS, vdd)
    errors = counted("source at 4.0 GHz", clock, fb, POWER_WORDS)
    settled = fb[POWER_FROM:len(POWER_WORDS) + 1]
    if settled.size < 2:
        raise measure.MeasureError("the 4.0 GHz run gave too few fb edges for delay and power")
    spice.figure("divider_delay_ps", divider.clock_to_fb(clock, settled) * 1e12)
    spice.figure("power_mw", divider.mean_power(wave["time"], wave["current"], vdd, settled[0], settled[-1]) * 1e3)

    # clock source at 4.4 GHz
    deck = lambda step: divider.source_deck("source", program, vdd, SOURCE_FREQUENCY, words, step)
    clock, fb, _ = divider.run_counts("source", folder / "source", deck, words, vdd)
    errors += counted("source at 4.4 GHz", clock, fb, words)

    # oscillator at its top band
    deck = lambda step: divider.oscillator_deck("oscillator", program, vdd, words, SLOWEST_TOP_BAND, step)
    clock, fb, _ = divider.run_counts("oscillator", folder / "oscillator", deck, words, vdd)
    errors += counted("oscillator at band 255", clock, fb, words)

    if fb.size < 2:
        raise measure.MeasureError("the oscillator run gave fewer than two fb edges")
    spice.figure("f_top_ghz", measure.frequency(clock, after=fb[0]) / 1e9)
    spice.figure("modulus_errors", errors)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())
