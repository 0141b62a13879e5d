# =============================================================================
# test_ecg.py  Known-answer tests of the synthetic ECG and its figures
# =============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import rawcases  # noqa: E402
from model import ecg  # noqa: E402

STEP = ecg.STEP_S


@pytest.fixture(scope="module")
def record():
    return ecg.ecg()


def pulses(duration, height, period=0.8, width=0.01, level=0.0, step=STEP):
    """Gaussian pulses of one height on a flat level, the first at 0.4 s."""
    time = np.arange(int(round(duration / step))) * step
    values = np.full(time.shape, level)
    for centre in np.arange(0.4, duration, period):
        values += height * np.exp(-0.5 * ((time - centre) / width) ** 2)
    return time, values


def mains(time, peak, phase):
    return peak * np.cos(2 * math.pi * ecg.MAINS_HZ * time + phase)


# ---------------------------------------------------------------------------- generator

def test_record_length_and_start(record):
    time, signal = record
    assert len(time) == int(round(ecg.RECORD_S / STEP))
    assert time[1] - time[0] == pytest.approx(STEP)
    assert abs(signal[0]) < 1e-9


def test_r_amplitude_near_one_millivolt(record):
    _, signal = record
    assert ecg.r_amplitude(signal) == pytest.approx(1e-3, rel=0.03)


def test_beat_rate(record):
    _, signal = record
    times, scales = ecg.beats()
    inside = times[times < ecg.RECORD_S]
    assert 60 / np.mean(np.diff(inside)) == pytest.approx(ecg.BEATS_PER_MINUTE, abs=3)
    assert 0.9 < scales.min() and scales.max() < 1.1

    # the peaks found are the beats drawn
    peaks, _ = ecg.r_peaks(signal)
    drawn = inside[inside > ecg.SKIP_S + 0.01]
    assert len(peaks) == len(drawn)
    assert np.max(np.abs(peaks * STEP - drawn)) < 1e-3


def test_same_seed_same_record(record):
    _, signal = record
    _, again = ecg.ecg()
    _, other = ecg.ecg(seed=ecg.SEED + 1)
    assert np.array_equal(signal, again)
    assert not np.array_equal(signal, other)


def test_first_second_is_the_record_start(record):
    _, signal = record
    _, second = ecg.ecg(1.0)
    assert np.array_equal(second, signal[:len(second)])


def test_electrodes(record):
    time, signal = record
    positive, negative = ecg.electrodes(time, signal)
    assert np.allclose(positive - negative, ecg.ELECTRODE_OFFSET + signal)
    common = (positive + negative) / 2 - ecg.VREF
    assert np.max(common) - np.min(common) == pytest.approx(2 * ecg.MAINS_PEAK, rel=1e-3)


def test_pwl_file(tmp_path):
    path = tmp_path / "ecg.txt"
    ecg.pwl_file(path, 0.05)
    table = np.loadtxt(path)
    assert table.shape == (5001, 3)
    assert table[-1, 0] == pytest.approx(0.05)
    assert table[0, 1] - table[0, 2] == pytest.approx(ecg.ELECTRODE_OFFSET)


# ---------------------------------------------------------------------------- measurements

def test_r_amplitude_known_answer():
    _, values = pulses(6.0, 2.5e-3, level=0.3)
    assert ecg.r_amplitude(values) == pytest.approx(2.5e-3, rel=0.005)


def test_r_amplitude_under_noise_and_drift():
    time, values = pulses(6.0, 2.5e-3, level=0.3)
    noise = np.random.default_rng(3).normal(0.0, 10e-6, time.shape)
    drifted = values + 0.5e-3 * time + noise
    assert ecg.r_amplitude(drifted) == pytest.approx(2.5e-3, rel=0.01)


def test_mains_phasor_known_answer(record):
    time, signal = record
    phasor = ecg.mains_phasor(signal + 0.3 + mains(time, 30e-6, 0.7))
    assert abs(phasor) == pytest.approx(30e-6, rel=0.02)
    assert np.angle(phasor) == pytest.approx(0.7, abs=0.02)


def test_channel_figures_known_answer(record):
    time, signal = record
    source = ecg.ELECTRODE_OFFSET + signal
    output = ecg.VREF + 1e-3 + 98.0 * (signal + mains(time, 8e-6, 0.3))
    figures = ecg.channel_figures(output, source)
    assert figures["r_ratio"] == pytest.approx(0.98, rel=1e-3)
    assert figures["mains_residue_uv"] == pytest.approx(8.0, rel=0.02)
    tail = int(round(ecg.BASELINE_LAST_S / STEP))
    assert figures["baseline_mv"] == pytest.approx(1.0 + 98e3 * np.median(signal[-tail:]), abs=0.01)


def test_one_second_windows(record):
    time, signal = record
    count = int(round(1.0 / STEP))
    output = ecg.VREF + 100.0 * signal[:count]
    figures = ecg.channel_figures(output, signal[:count], skip=ecg.SECOND_SKIP_S, last=ecg.SECOND_LAST_S)
    assert figures["r_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["mains_residue_uv"] < 1e-6


@pytest.mark.parametrize("values", [
    np.array([]),
    np.full(100, 0.37),
    np.where(np.arange(600000) == 1000, np.nan, 0.37),
    np.random.default_rng(5).normal(0.37, 1e-3, 600000),
    np.full(600000, 0.37),
], ids=["empty", "short", "nan", "noise", "flat"])
def test_r_amplitude_fails_on_garbled(values):
    with pytest.raises(ecg.RecordError):
        ecg.r_amplitude(values)


def test_r_amplitude_fails_on_a_fast_rate():
    _, values = pulses(6.0, 2.5e-3, period=0.27)
    with pytest.raises(ecg.RecordError):
        ecg.r_amplitude(values)


@pytest.mark.parametrize("values", [np.array([]), np.full(int(2.01 / STEP), 0.37), np.array([[0.37, 0.37]])],
                         ids=["empty", "under_a_period", "matrix"])
def test_mains_phasor_fails_on_garbled(values):
    with pytest.raises(ecg.RecordError):
        ecg.mains_phasor(values)


def test_channel_figures_fail_on_unequal_records(record):
    _, signal = record
    with pytest.raises(ecg.RecordError):
        ecg.channel_figures(100 * signal[:-1], signal)


# ---------------------------------------------------------------------------- transistor run

def test_transistor_post(tmp_path, record):
    time, signal = record
    count = int(round(1.0 / STEP)) + 1

    # uneven steps, as ngspice gives, on the first second
    steps = np.arange(0, 1.0 + STEP / 2, 4 * STEP)
    steps[1:-1] += np.sin(np.arange(1, len(steps) - 1)) * STEP
    source = ecg.ELECTRODE_OFFSET + np.interp(steps, time[:count], np.append(signal, 0.0)[:count])
    output = ecg.VREF + 2e-3 + 99.0 * (source - ecg.ELECTRODE_OFFSET) + mains(steps, 400e-6, 0.0)
    path = tmp_path / "ecg.raw"
    rawcases.write(path, "Transient Analysis", [
        ("time", "time", steps), ("v(out)", "voltage", output), ("vind", "voltage", source)])
    log = tmp_path / "run.log"
    log.write_text("Transient analysis time = 1234.5\nTotal analysis time (seconds) = 1300.25\n")

    done = subprocess.run([sys.executable, "model/ecg.py", "transistors", str(path), "--log", str(log)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = {name.strip(): float(value) for name, _, value in
               (line.partition("=") for line in done.stdout.splitlines())}
    assert figures["r_ratio"] == pytest.approx(0.99, rel=2e-3)
    assert figures["mains_residue_uv"] == pytest.approx(400 / 99, rel=0.03)
    tail = signal[count - int(round(ecg.SECOND_LAST_S / STEP)):count]
    assert figures["baseline_mv"] == pytest.approx(2.0 + 99e3 * np.median(tail), abs=0.05)
    assert figures["cpu_s"] == 1300.25
    assert figures["tran_cpu_s"] == 1234.5


def test_transistor_post_fails_without_cpu_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 3.0\n")
    with pytest.raises(ecg.RecordError):
        ecg.ngspice_seconds(log)
