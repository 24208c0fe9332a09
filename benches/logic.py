# ----------------------------------------------------------------------------
# logic.py   logic bench around the model, and the Icarus reset test
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import spice  # noqa: E402
from beatbench.tally import TallyError, run_count  # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
BENCH  = ROOT / "build/model/logic_bench"
CASES  = ROOT / "tests/cases/logic_bench.txt"
RESET  = ROOT / "tests/rtl/run_reset_test.sh"


def echo(output, name):
    """The run's own lines, set off so that only this script's figures are read."""
    for line in output.splitlines():
        if not line.startswith(f"{name} = "):
            print(f"| {line}")


def main():
    # the model is built by make before sign-off, never here
    if not BENCH.is_file():
        raise TallyError(f"{BENCH.relative_to(ROOT)} is missing: build the model first (make model)")
    failures, output = run_count([str(BENCH), str(CASES)], "failures", ROOT)
    echo(output, "failures")
    unknown, output = run_count(["bash", str(RESET)], "unknown_outputs", ROOT)
    echo(output, "unknown_outputs")

    spice.figure("failures", failures)
    spice.figure("unknown_outputs", unknown)


if __name__ == "__main__":
    try:
        main()
    except TallyError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())
