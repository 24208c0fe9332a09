#!/usr/bin/python3
# ----------------------------------------------------------------------------
# pfd.py   detector bench: reset pulse, transfer and enable
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import measure, pfd, spice  # noqa: E402

def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    wave, reference, feedback, up, down = pfd.bench_run(corner)
    time, half, band = wave["time"], vdd / 2, 0.1 * vdd

    # transfer and reset pulse
    errors, nets = pfd.transfer(reference, feedback, up, down)
    chosen = [index for index, (_, use) in enumerate(pfd.CYCLES) if use == "transfer"]
    reset, offset = pfd.zero_error(reference, feedback, up, down)
    for index in chosen:
        print(f"# error {errors[index] * 1e12:8.2f} ps   up - dn {nets[index] * 1e12:8.2f} ps")

    # held off while en is low
    start, stop = pfd.EN_FALL + pfd.EN_SETTLE, pfd.EN_RETURN
    held = all([pfd.held(time, wave["up"], start, stop, band, below=True),
                pfd.held(time, wave["dn"], start, stop, band, below=True),
                pfd.held(time, wave["upb"], start, stop, vdd - band, below=False),
                pfd.held(time, wave["dnb"], start, stop, vdd - band, below=False)])

    # complement timing
    span = 20e-12
    gaps = [pfd.skew(up[:, 0], measure.crossings(time, wave["upb"], half, "fall", band), span),
            pfd.skew(up[:, 1], measure.crossings(time, wave["upb"], half, "rise", band), span),
            pfd.skew(down[:, 0], measure.crossings(time, wave["dnb"], half, "fall", band), span),
            pfd.skew(down[:, 1], measure.crossings(time, wave["dnb"], half, "rise", band), span)]

    # The net width at zero error is the static offset and is printed on its own. It is taken
    # out before the gain is judged, because 0.5 ps of offset reads as 10 % at 5 ps of error.
    spice.figure("reset_ps", reset * 1e12)
    spice.figure("offset_ps", offset * 1e12)
    spice.figure("gain_error_pct", abs(pfd.deviation(errors[chosen], nets[chosen] - offset, pfd.SMALLEST)))
    spice.figure("sign_errors", pfd.sign_errors(errors[chosen], nets[chosen], pfd.SMALLEST))
    spice.figure("en_off_ok", 1 if held else 0)
    spice.figure("skew_ps", abs(measure.worst(gaps)) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())
