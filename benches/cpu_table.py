#!/usr/bin/python3
# ----------------------------------------------------------------------------
# cpu_table.py   CPU minutes of a sign-off run, by bench and corner
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import cputable  # noqa: E402


def main(run):
    try:
        text, total = cputable.render(cputable.collect(run))
    except cputable.TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print("CPU minutes of each bench (process and simulations), from its cpu_min figure")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/beatspread"))
