# =============================================================================
# element.py  Worst cases of the element bench
# =============================================================================

import argparse
import math
import re
import sys

CASE = re.compile(r"^case (\S+) (\S+) shift_mv (\S+) repeat_gap_mv (\S+) drift_mv (\S+)\s*$")
EXPECTED_CASES = 6


def main(argv=None):
    parser = argparse.ArgumentParser(description="Predicted output shift of the element bench, worst of its cases")
    parser.add_argument("log")
    arguments = parser.parse_args(argv)

    cases = []
    with open(arguments.log) as log:
        for line in log:
            if line.startswith("case "):
                match = CASE.match(line)
                try:
                    values = [float(value) for value in match.groups()]
                    if not all(math.isfinite(value) for value in values):
                        raise ValueError
                    cases.append(values)
                except (AttributeError, ValueError):
                    print(f"element: unparsed line: {line.strip()}", file=sys.stderr)
                    return 1
    if len(cases) != EXPECTED_CASES:
        print(f"element: {len(cases)} cases in the log, expected {EXPECTED_CASES}", file=sys.stderr)
        return 1

    for amplitude, frequency, shift, gap, drift in cases:
        name = f"{round(amplitude * 1e3)}mv_{frequency:g}hz"
        print(f"shift_{name}_mv = {shift:.6g}")
    print(f"shift_mv = {max(abs(case[2]) for case in cases):.6g}")
    print(f"repeat_gap_mv = {max(case[3] for case in cases):.6g}")
    print(f"period_drift_mv = {max(case[4] for case in cases):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
