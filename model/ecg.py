# =============================================================================
# ecg.py  Synthetic ECG record and its channel figures
# =============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import raw  # noqa: E402

# ---------------------------------------------------------------------------- record

STEP_S           = 10e-6
RECORD_S         = 10.0
SEED             = 20
BEATS_PER_MINUTE = 70.0
FIRST_R_S        = 0.4
RR_SPREAD        = 0.03
AMPLITUDE_SPREAD = 0.03

# bench conditions, as benches/sasexg_params.spice gives them
VREF             = 0.37
ELECTRODE_OFFSET = 0.3
MAINS_HZ         = 50.0
MAINS_PEAK       = 50e-3

# waves of one beat: centre from the R peak (s), Gaussian width (s), height (V)
WAVES = {
    "P": (-0.200, 0.025,  0.15e-3),
    "Q": (-0.040, 0.010, -0.10e-3),
    "R": ( 0.000, 0.010,  1.00e-3),
    "S": ( 0.040, 0.010, -0.20e-3),
    "T": ( 0.300, 0.040,  0.30e-3),
}

# ---------------------------------------------------------------------------- figures

SKIP_S           = 2.0
BASELINE_LAST_S  = 2.0
REFRACTORY_S     = 0.25
SMOOTH_S         = 2e-3
BASELINE_WINDOWS = ((-0.13, -0.08), (0.08, 0.13))
PEAK_OVER_SPREAD = 10.0
RR_RANGE_S       = (0.3, 2.0)
NOMINAL_GAIN     = 100.0


class RecordError(Exception):
    """A record that holds no ECG or no whole mains period to measure."""


def beats(duration=RECORD_S, seed=SEED):
    """R-peak times and the height scale of each beat."""
    generator = np.random.default_rng(seed)
    times, scales = [], []
    time = FIRST_R_S
    while time < duration + 0.5:
        times.append(time)
        scales.append(1.0 + AMPLITUDE_SPREAD * generator.standard_normal())
        time += 60.0 / BEATS_PER_MINUTE * (1.0 + RR_SPREAD * generator.standard_normal())
    return np.array(times), np.array(scales)


def ecg(duration=RECORD_S, step=STEP_S, seed=SEED):
    """Time and the differential ECG in volts."""
    time = np.arange(int(round(duration / step))) * step
    signal = np.zeros_like(time)
    for peak, scale in zip(*beats(duration, seed)):
        for centre, width, height in WAVES.values():
            where = slice(max(0, int((peak + centre - 6 * width) / step)),
                          max(0, int((peak + centre + 6 * width) / step) + 1))
            signal[where] += scale * height * np.exp(-0.5 * ((time[where] - peak - centre) / width) ** 2)
    return time, signal


def electrodes(time, signal):
    """Electrode voltages under the electrode offset and mains common mode."""
    mains = MAINS_PEAK * np.sin(2 * math.pi * MAINS_HZ * time)
    positive = VREF + ELECTRODE_OFFSET / 2 + signal / 2 + mains
    negative = VREF - ELECTRODE_OFFSET / 2 - signal / 2 + mains
    return positive, negative


def pwl_file(path, duration=1.0, seed=SEED):
    """Electrodes for an ngspice filesource, one line a step, through the end time."""
    time, signal = ecg(duration + STEP_S, STEP_S, seed)
    positive, negative = electrodes(time, signal)
    np.savetxt(path, np.column_stack((time, positive, negative)), fmt="%.9e")


# ---------------------------------------------------------------------------- measurements

def _checked(values, step, skip):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise RecordError("the record is empty or not one vector")
    if not np.all(np.isfinite(values)):
        raise RecordError("the record holds values that are not finite")
    if not step > 0:
        raise RecordError("the step must be positive")
    start = int(round(skip / step))
    if values.size - start < int(round(1.0 / MAINS_HZ / step)):
        raise RecordError(f"the record ends within a mains period of {skip:g} s")
    return values, start


def r_peaks(values, step=STEP_S, skip=SKIP_S):
    """Indices of the R peaks after skip, and each peak's height over its local baseline."""
    values, start = _checked(values, step, skip)

    # The mains tone is taken out, and a short moving average keeps the
    # output's noise from lifting the peaks. The average lowers a 10 ms wide
    # R wave by under 0.2 %, the same at both ends.
    values = without_mains(values, step, skip)
    width = max(1, int(round(SMOOTH_S / step)))
    padded = np.pad(values, (width // 2, width - 1 - width // 2), mode="edge")
    values = np.convolve(padded, np.ones(width) / width, mode="valid")

    # stand-out test on the record without its drift
    body = values[start:]
    height = body - np.polyval(np.polyfit(np.arange(body.size), body, 1), np.arange(body.size))
    top = float(np.max(height))
    spread = float(np.median(np.abs(height)))
    if not top > PEAK_OVER_SPREAD * spread or top <= 0:
        raise RecordError("no R wave stands out of the record")

    # one peak per group of samples above half the tallest
    above = np.flatnonzero(height > 0.5 * top)
    groups = np.split(above, np.flatnonzero(np.diff(above) > REFRACTORY_S / step) + 1)
    peaks = np.array([start + group[np.argmax(height[group])] for group in groups])

    # local baseline, midway between the PR and ST segments, so that a drift cancels
    windows = [(int(round(first / step)), int(round(last / step))) for first, last in BASELINE_WINDOWS]
    peaks = peaks[(peaks + windows[0][0] >= 0) & (peaks + windows[-1][1] <= values.size)]
    if peaks.size == 0:
        raise RecordError("no R peak has its PR and ST segments inside the record")
    heights = np.array([values[peak] - np.mean([np.median(values[peak + first:peak + last])
                                                for first, last in windows]) for peak in peaks])
    if peaks.size > 1:
        intervals = np.diff(peaks) * step
        if intervals.min() < RR_RANGE_S[0] or intervals.max() > RR_RANGE_S[1]:
            raise RecordError(f"R peaks {intervals.min():.3g} s to {intervals.max():.3g} s apart")
    return peaks, heights


def r_amplitude(values, step=STEP_S, skip=SKIP_S):
    """Mean R peak over its local baseline, in the record's unit."""
    return float(np.mean(r_peaks(values, step, skip)[1]))


def mains_phasor(values, step=STEP_S, skip=SKIP_S):
    """Peak phasor of the mains tone, least squares over whole periods after skip."""
    values, start = _checked(values, step, skip)
    period = 1.0 / MAINS_HZ / step
    count = int(math.floor((values.size - start) / period) * period)
    time = (start + np.arange(count)) * step
    phase = 2 * math.pi * MAINS_HZ * time

    # tone, level and a slope for the baseline's drift
    design = np.column_stack((np.cos(phase), np.sin(phase), np.ones(count), time - time.mean()))
    solution = np.linalg.lstsq(design, values[start:start + count], rcond=None)[0]
    return complex(solution[0], -solution[1])


def without_mains(values, step=STEP_S, skip=SKIP_S):
    """The record less the mains tone fitted after skip."""
    values = np.asarray(values, dtype=float)
    phase = 2 * math.pi * MAINS_HZ * np.arange(values.size) * step
    tone = mains_phasor(values, step, skip)
    return values - tone.real * np.cos(phase) + tone.imag * np.sin(phase)


def channel_figures(output, source, step=STEP_S, skip=SKIP_S, last=BASELINE_LAST_S, vref=VREF):
    """R ratio, mains residue at the input and output baseline of one output record."""
    output, source = np.asarray(output, dtype=float), np.asarray(source, dtype=float)
    if output.shape != source.shape:
        raise RecordError(f"output of {output.size} steps for an input of {source.size}")
    gain = r_amplitude(output, step, skip) / r_amplitude(source, step, skip)

    # the ECG's own 50 Hz line is taken out with the input's fit
    residue = abs(mains_phasor(output, step, skip) / gain - mains_phasor(source, step, skip))
    tail = int(round(last / step))
    if tail < 1 or tail > output.size:
        raise RecordError(f"the record is shorter than the last {last:g} s")
    return {
        "r_ratio":          gain / NOMINAL_GAIN,
        "mains_residue_uv": residue * 1e6,
        "baseline_mv":      (float(np.median(without_mains(output, step, skip)[-tail:])) - vref) * 1e3,
    }


# ---------------------------------------------------------------------------- transistor run

# The transistor run is measured over its one second with shorter settling
# and baseline windows, and the model's first second is measured the same way.
SECOND_SKIP_S = 0.2
SECOND_LAST_S = 0.5


def ngspice_seconds(log):
    """Transient and total analysis CPU seconds from ngspice's rusage lines."""
    text = Path(log).read_text(errors="replace")
    found = {}
    for key, label in (("tran_cpu_s", "Transient analysis time"),
                       ("cpu_s", "Total analysis time (seconds)")):
        values = re.findall(re.escape(label) + r"\s*=\s*(\S+)", text)
        if not values:
            raise RecordError(f"{log} has no '{label}' line")
        found[key] = float(values[-1])
    return found


def transistor_figures(path, step=STEP_S):
    """Figures of the transistor run's raw file, resampled to the model's step."""
    plots = raw.read(path)
    time = np.real(raw.vector(plots, "time"))
    count = int(math.floor(time[-1] / step + 1e-6)) + 1
    grid = np.arange(count) * step
    output = np.interp(grid, time, np.real(raw.vector(plots, "v(out)")))
    source = np.interp(grid, time, np.real(raw.vector(plots, "vind")))
    return channel_figures(output, source, step, SECOND_SKIP_S, SECOND_LAST_S)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthetic ECG record and figures")
    commands = parser.add_subparsers(dest="command", required=True)
    pwl = commands.add_parser("pwl", help="write the electrodes for an ngspice filesource")
    pwl.add_argument("path", type=Path)
    pwl.add_argument("--seconds", type=float, default=1.0)
    measured = commands.add_parser("transistors", help="figures of a transistor run")
    measured.add_argument("raw", type=Path)
    measured.add_argument("--log", type=Path, help="ngspice log with the rusage lines")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "pwl":
            arguments.path.parent.mkdir(parents=True, exist_ok=True)
            pwl_file(arguments.path, arguments.seconds)
            return 0
        figures = transistor_figures(arguments.raw)
        if arguments.log:
            figures |= ngspice_seconds(arguments.log)
    except (RecordError, raw.RawError, OSError) as error:
        print(f"ecg: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
