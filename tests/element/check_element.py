#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_element.py   phase element against its own equations
# ----------------------------------------------------------------------------
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from beatbench import element, measure, spice  # noqa: E402

FOLDER = ROOT / "build" / "element"
FIT = {"v0": 0.325, "fit0": 4.0e9, "fit1": 840e6, "fit2": -300e6, "fit3": 200e6}
TDIV = 60e-12
VDD = 0.7
ROUT = 1.5e3
CLOAD = 1e-15
PERIOD_LIMIT = 0.1e-12
E_STEP = 2.0 ** -12             # E reaches theta in steps of 2^-12 cycles

# The 1 fF load at fb holds less charge than the default chgtol, so the
# truncation-error control would not resolve the RC edge at the pin.
OPTIONS = ".options method=trap chgtol=1e-18"


class Miss(AssertionError):
    pass


# ---------------------------------------------------------------- runs
def simulate(name, source, stop, n_int=16, fraction=0, latency=1, options=OPTIONS, tmax="4n"):
    """Run the element alone into a 1 fF load. Returns fb and drive edges, the trace and CPU s."""
    element.probe(FOLDER / element.VVP)
    trace = FOLDER / "mash_trace.txt"
    trace.unlink(missing_ok=True)
    body = element.lines("el", ("pfine", "nfine", "fb", "vdd", "0"), n_int, fraction, latency, trace=True,
                         tdiv=TDIV, rout=ROUT, **FIT)
    deck = FOLDER / f"{name}.sp"
    deck.write_text(f"""* {name}
.include "{element.SUBCIRCUIT}"
{options}
{body}
Vdd vdd 0 {VDD}
Vn nfine 0 {source}
Vp pfine 0 0.35
Cload fb 0 {CLOAD}
.control
tran 10p {stop:.6g} 0 {tmax}
wrdata {name}.txt v(fb) v(xel.drive)
echo {spice.END_MARK}
.endc
.end
""")
    before = _cpu()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True, text=True)
    cpu = _cpu() - before
    log = done.stdout + done.stderr
    (FOLDER / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if spice.ERRORS.search(line)]
    if done.returncode != 0 or bad:
        raise spice.SimulationError(f"{name}: ngspice exit {done.returncode}: {bad[0] if bad else 'no message'}")
    if spice.END_MARK not in log:
        raise spice.SimulationError(f"{name}: the run stopped before its end")
    waves = spice.read_wrdata(FOLDER / f"{name}.txt", ["fb", "drive"], stop)
    edges = {key: measure.crossings(waves["time"], waves[key], VDD / 2, "rise", 0.1) for key in ("fb", "drive")}
    mods = np.loadtxt(trace, ndmin=2) if trace.is_file() else np.zeros((0, 3))
    return edges, mods, cpu


def _cpu():
    """User and system CPU seconds of finished children. The co-simulation switches stacks
    through the kernel, so system time is part of the cost."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def level_for(freq):
    """nfine that gives freq on the test curve, by bisection on its rising part."""
    low, high = 0.0, 0.8
    if not element.frequency(FIT, low) <= freq <= element.frequency(FIT, high):
        raise Miss(f"{freq / 1e9:.3f} GHz is off the test curve")
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if element.frequency(FIT, middle) < freq else (low, middle)
    return 0.5 * (low + high)


# ---------------------------------------------------------------- checks
def constant_input():
    """Integer mode: every period N0/f(v) and the first edge at 8/f + tdiv, at u < 0, 0 and > 0."""
    for volts in (0.22, 0.325, 0.45):
        freq = element.frequency(FIT, volts)
        edges, _, _ = simulate(f"constant_{volts:.3f}", volts, 420e-9)
        for key in ("fb", "drive"):
            periods = np.diff(edges[key])[1:101]
            if periods.size < 100:
                raise Miss(f"v = {volts}: {periods.size} periods at {key}, expected 100")
            worst = np.max(np.abs(periods - 16 / freq))
            if worst > PERIOD_LIMIT:
                raise Miss(f"v = {volts}: a period at {key} is off by {worst * 1e12:.4f} ps")
        first = edges["drive"][0] - (8 / freq + TDIV)
        if abs(first) > PERIOD_LIMIT:
            raise Miss(f"v = {volts}: first edge off by {first * 1e12:.3f} ps, divider delay wrong")
        print(f"      v = {volts:.3f} V: 100 periods within {worst * 1e12:.4f} ps of {16e12 / freq:.3f} ps")


def fractional_words():
    """Each period holds the modulus the MASH sent, and the mean period is N0/f within the MASH bound."""
    cases = ((12, 12415140, 1, 0.0), (17, 10066330, 1, None), (15, 15435039, 1, None), (15, 15435039, 2, None))
    for n_int, fraction, latency, volts in cases:
        ratio = n_int + fraction / element.ONE
        volts = level_for(min(ratio * 250e6, element.frequency(FIT, 0.8))) if volts is None else volts
        freq = element.frequency(FIT, volts)
        edges, mods, _ = simulate(f"word_{n_int}_{fraction}_{latency}", volts, 820e-9, n_int, fraction, latency)
        rises = edges["fb"]
        sent = {int(row[0]): int(row[1]) for row in mods}
        if len(sent) < rises.size - 1:
            raise Miss(f"N = {ratio:.6f}: {len(sent)} moduli traced for {rises.size} edges")
        if min(sent.values()) < n_int - 1 or max(sent.values()) > n_int + 2:
            raise Miss(f"N = {ratio:.6f}: moduli {sorted(set(sent.values()))} outside N_int - 1 to N_int + 2")

        # count k runs from edge k to edge k + 1 and uses the mod sent at edge k + 1 - latency,
        # within one E step because E is rounded at both of its edges
        counts = np.array([sent.get(k + 1 - latency, ratio) for k in range(1, rises.size)], float)
        errors = np.diff(rises) - counts / freq
        worst = np.max(np.abs(errors))
        if worst > E_STEP / freq + 0.01e-12:
            raise Miss(f"N = {ratio:.6f}, latency {latency}: a period is off its modulus by {worst * 1e12:.4f} ps")

        # any run of K moduli sums to K N0 within 2 cycles, the bound of a MASH 1-1
        periods = rises.size - 2
        mean = (rises[-1] - rises[1]) / periods - ratio / freq
        bound = (2 + E_STEP) / (periods * freq)
        if abs(mean) > bound:
            raise Miss(f"N = {ratio:.6f}: mean period off by {mean * 1e12:.4f} ps, bound {bound * 1e12:.4f} ps")
        print(f"      N = {ratio:.6f}, latency {latency}: periods within {worst * 1e12:.4f} ps of m/f, "
              f"mean within {abs(mean) * 1e12:.4f} ps (bound {bound * 1e12:.3f})")


def input_step():
    """A step of nfine moves each later edge as theta predicts, early for a rise and late for a fall."""
    start, moment = 0.325, 203.3e-9
    for target, sign in ((0.345, 1.0), (0.305, -1.0)):
        source = f"pwl(0 {start} {moment} {start} {moment + 1e-12} {target})"
        edges, _, _ = simulate(f"step_{target:.3f}", source, 400e-9)
        rises = edges["drive"]
        before, after = element.frequency(FIT, start), element.frequency(FIT, target)
        crossings = rises - TDIV
        last = crossings[crossings < moment][-1]
        later = crossings[crossings > moment]
        progress = (moment - last) * before / 16
        predicted = moment + (np.arange(1, later.size + 1) - progress) * 16 / after
        worst = np.max(np.abs(later - predicted))
        if worst > PERIOD_LIMIT:
            raise Miss(f"step to {target} V: an edge is {worst * 1e12:.4f} ps off theta")
        unstepped = last + np.arange(1, later.size + 1) * 16 / before
        lead = sign * (unstepped - later)
        if np.any(lead <= 0) or np.any(np.diff(lead) <= 0):
            raise Miss(f"step to {target} V: the phase does not ramp with the sign of the step")
        print(f"      step to {target:.3f} V: edges within {worst * 1e12:.4f} ps of theta, "
              f"phase {'leads' if sign > 0 else 'lags'} by {lead[-1] * 1e12:.1f} ps after {later.size} edges")


def broken_models():
    """A missing, garbled, cut or foreign .vvp, or a word out of range, makes the run fail."""
    target = FOLDER / element.VVP
    good = target.read_bytes()
    cases = {
        "missing": None,
        "garbled": b"this is not a compiled design\n" * 8,
        "cut": good[: len(good) // 2],
    }
    try:
        for name, content in cases.items():
            target.unlink(missing_ok=True)
            if content is not None:
                target.write_bytes(content)
            expect_failure(f"{name} model", lambda: simulate(f"bad_{name}", 0.325, 40e-9))

        # a design that compiles but is not the wrapper
        subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "rtl" / "mash.sv")], check=True)
        expect_failure("foreign model", lambda: simulate("bad_foreign", 0.325, 40e-9))
    finally:
        target.write_bytes(good)

    # a word the wrapper refuses, passed past the deck helper
    original = element.lines

    def forged(*arguments, **settings):
        return original(*arguments, **settings).replace("+latency=1", "+latency=0")

    element.lines = forged
    try:
        expect_failure("latency 0", lambda: simulate("bad_latency", 0.325, 40e-9))
    finally:
        element.lines = original


def expect_failure(what, action):
    try:
        action()
    except (element.ElementError, spice.SimulationError, measure.MeasureError) as error:
        print(f"      {what}: fails as it must ({str(error).splitlines()[0][:90]})")
        return
    raise Miss(f"{what}: the run passed")


def cost():
    """CPU seconds per simulated microsecond, the element alone, 2 us, with and without the small chgtol."""
    for label, options in (("default options", ".options method=trap"), ("chgtol 1e-18", OPTIONS)):
        _, _, seconds = simulate(f"cost_{label.split()[0]}", 0.325, 2e-6, options=options)
        print(f"      {label}: {seconds / 2:.3f} CPU s per simulated us (2 us run, tmax 4 ns)")


# ---------------------------------------------------------------- main
def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    element.build(FOLDER)
    misses = 0
    for check in (constant_input, fractional_words, input_step, broken_models, cost):
        try:
            check()
        except (Miss, element.ElementError, spice.SimulationError, measure.MeasureError) as error:
            misses += 1
            print(f"MISS  {check.__name__}: {error}")
        else:
            print(f"ok    {check.__name__}")
    print(f"{'FAIL' if misses else 'PASS'} check_element: {misses} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
