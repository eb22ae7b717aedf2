# Deliberate test fault: a tap lost from a test row. The middle pinch_tap_1 of
# the first row of the GDS given is removed in place, by the function that
# also writes the tap_removed case. ROW.TAP of the row deck must catch it.
import importlib.util
import sys
from pathlib import Path

ROWS = Path(__file__).resolve().parents[1] / "cases" / "rows" / "rows.py"


def main(argv):
    if len(argv) != 2:
        print("usage: remove_tap.py ROW.gds", file=sys.stderr)
        return 2
    spec = importlib.util.spec_from_file_location("case_rows", ROWS)
    rows = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rows)
    try:
        x = rows.remove_tap_file(argv[1])
    except rows.RowError as error:
        print(f"remove_tap.py: {error}", file=sys.stderr)
        return 1
    print(f"{argv[1]}: removed {rows.TAP} at x = {x:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
