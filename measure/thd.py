# =============================================================================
# thd.py  Harmonic distortion of a transient from ngspice
# =============================================================================

import argparse
import sys

import numpy as np

from measure import raw


class RecordError(Exception):
    """A record too short or too coarse for the asked analysis."""


def harmonics(time, signal, fundamental, periods, count=9, samples_per_period=400):
    """Amplitudes of the fundamental and its harmonics over the last whole periods.

    The record is resampled evenly over exactly `periods` periods at its end,
    and each harmonic is read by a least-squares fit of its sine and cosine.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 8:
        raise RecordError("time and signal must be equal vectors")
    if np.any(np.diff(time) <= 0):
        raise RecordError("time must rise")
    span = periods / fundamental
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise RecordError(f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods")
    steps = np.max(np.diff(time[time >= time[-1] - span]))
    if steps > 1 / (fundamental * 2 * (count + 1)):
        raise RecordError(f"time step {steps:g} s is too coarse for harmonic {count}")

    total = periods * samples_per_period
    grid = time[-1] - span + np.arange(total) * span / total
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * fundamental * (grid - grid[0])
    columns = [np.ones_like(grid)]
    for order in range(1, count + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return np.hypot(fit[1::2], fit[2::2])


def tone_harmonics(time, signal, fundamental, base, periods, count=9):
    """Harmonics of a tone fitted over whole periods of a base that divides it.

    With a 50 Hz base under a 100 Hz tone, the mains and its odd harmonics
    get their own terms in the fit and stay out of the tone's harmonics.
    """
    base = fundamental if base is None else base
    ratio = fundamental / base
    if base <= 0 or ratio < 1 or abs(ratio - round(ratio)) > 1e-9:
        raise RecordError(f"the tone at {fundamental:g} Hz is no harmonic of the base at {base:g} Hz")
    ratio = int(round(ratio))
    return harmonics(time, signal, base, periods, ratio * count)[ratio - 1::ratio]


def thd_percent(amplitudes):
    if not amplitudes[0] > 0:
        raise RecordError("no fundamental")
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of a transient in an ngspice raw file")
    parser.add_argument("raw")
    parser.add_argument("--signal", default="v(out)")
    parser.add_argument("--reference", default=None, help="vector subtracted from the signal (VREF)")
    parser.add_argument("--fundamental", type=float, default=100.0)
    parser.add_argument("--base", type=float, default=None,
                        help="frequency whose whole periods are fitted, a fraction of the fundamental (50 Hz mains)")
    parser.add_argument("--periods", type=int, default=4, help="whole periods of the base")
    parser.add_argument("--count", type=int, default=9)
    parser.add_argument("--name", default="thd_pct")
    arguments = parser.parse_args(argv)

    try:
        plots = raw.read(arguments.raw)
        time = np.real(raw.vector(plots, "time"))
        signal = np.real(raw.vector(plots, arguments.signal.lower()))
        if arguments.reference:
            signal = signal - np.real(raw.vector(plots, arguments.reference.lower()))
        amplitudes = tone_harmonics(time, signal, arguments.fundamental, arguments.base, arguments.periods,
                                    arguments.count)
        value = thd_percent(amplitudes)
    except (raw.RawError, RecordError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"fundamental_mv = {amplitudes[0] * 1e3:.6g}")
    print(f"{arguments.name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
