# ----------------------------------------------------------------------------
# flow.py   control logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import spice  # noqa: E402
from beatbench.flowreport import FlowReportError, read_run  # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/run.sh"


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowReportError("not run under signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    work = folder / "flow"

    # a stale run would leave make nothing to do and its reports in place
    shutil.rmtree(work, ignore_errors=True)

    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    wall = (time.monotonic() - start) / 60
    if done.returncode != 0:
        raise FlowReportError(f"flow exit {done.returncode} ({folder / 'flow.log'})")

    for name, value in read_run(work):
        spice.figure(name, value)
    spice.figure("wall_min", wall)
    spice.figure("num_cores", float(os.environ.get("NUM_CORES") or len(os.sched_getaffinity(0))))


if __name__ == "__main__":
    try:
        main()
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())
