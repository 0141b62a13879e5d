# =============================================================================
# steady.py  Output shift, swing and THD of a long tone
# =============================================================================

import argparse
import sys

import numpy as np

from measure import raw
from measure.thd import RecordError, harmonics, thd_percent


def window(time, values, end, span):
    """Samples of the span that ends at `end`, resampled evenly."""
    grid = end - span + np.arange(400 * int(round(span * 100))) * span / (400 * int(round(span * 100)))
    return np.interp(grid, time, values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output DC shift, extremes and THD at the end of a long tone")
    parser.add_argument("raw")
    parser.add_argument("--fundamental", type=float, default=100.0)
    parser.add_argument("--periods", type=int, default=10, help="whole periods read at the end")
    parser.add_argument("--every", type=float, default=0.5, help="seconds between points of the shift's history")
    arguments = parser.parse_args(argv)

    try:
        plots = raw.read(arguments.raw)
        time = np.real(raw.vector(plots, "time"))
        out = np.real(raw.vector(plots, "v(out)"))
        vref = np.real(raw.vector(plots, "v(vref)"))
        span = arguments.periods / arguments.fundamental
        if time[-1] - time[0] < 2 * span:
            raise RecordError("record shorter than twice the read window")
        last = window(time, out - vref, time[-1], span)
        amplitudes = harmonics(time, out - vref, arguments.fundamental, arguments.periods)
    except (raw.RawError, RecordError) as error:
        print(f"steady: {error}", file=sys.stderr)
        return 1

    for end in np.arange(span + arguments.every, time[-1], arguments.every):
        shift = np.mean(window(time, out - vref, end, span))
        print(f"history t_s {end:.2f} shift_mv {shift * 1e3:.3f}")
    print(f"hold_s = {time[-1]:.6g}")
    print(f"shift_mv = {np.mean(last) * 1e3:.6g}")
    print(f"out_min_v = {np.min(window(time, out, time[-1], span)):.6g}")
    print(f"out_max_v = {np.max(window(time, out, time[-1], span)):.6g}")
    print(f"fundamental_mv = {amplitudes[0] * 1e3:.6g}")
    print(f"thd_pct = {thd_percent(amplitudes):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
