# =============================================================================
# test_measure.py  Known-answer tests of the bench measurements
# =============================================================================

import math
import shutil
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
from measure import element, noise, raw, settle, thd  # noqa: E402

BOLTZMANN = 1.380649e-23


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in text.splitlines()) if value}


# noise integrator

@pytest.mark.parametrize("binary", [True, False])
def test_flat_density(tmp_path, binary):
    path = tmp_path / "flat.raw"
    rawcases.noise_case(path, lambda f: np.full(f.shape, 10e-9), binary=binary)
    plots = raw.read(path)
    value = noise.integrate(raw.vector(plots, "frequency"), raw.vector(plots, "onoise_spectrum"), 1, 1000)
    assert value == pytest.approx(10e-9 * math.sqrt(999), rel=1e-9)


def test_one_over_f_density(tmp_path):
    path = tmp_path / "flicker.raw"
    rawcases.noise_case(path, lambda f: np.sqrt(4e-12 / f))
    plots = raw.read(path)
    value = noise.integrate(raw.vector(plots, "frequency"), raw.vector(plots, "onoise_spectrum"), 1, 1000)
    assert value == pytest.approx(math.sqrt(4e-12 * math.log(1000)), rel=1e-9)


def test_band_edges_between_points():
    frequency = np.array([0.5, 3.0, 200.0, 5000.0])
    density = np.sqrt(1e-12 / frequency)
    assert noise.integrate(frequency, density, 1, 1000) == pytest.approx(math.sqrt(1e-12 * math.log(1000)), rel=1e-9)
    # one decade less must read lower, not the same
    assert noise.integrate(frequency, density, 10, 1000) < noise.integrate(frequency, density, 1, 1000)


def test_swapped_band_fails():
    frequency = np.logspace(-1, 4, 51)
    with pytest.raises(noise.BandError):
        noise.integrate(frequency, np.full(frequency.shape, 1e-8), 1000, 1)
    with pytest.raises(noise.BandError):
        noise.integrate(frequency, np.full(frequency.shape, 1e-8), 100, 100)


def test_band_outside_sweep_fails():
    frequency = np.logspace(0.5, 4, 51)
    with pytest.raises(noise.BandError):
        noise.integrate(frequency, np.full(frequency.shape, 1e-8), 1, 1000)


def test_input_referred_divides_by_gain(tmp_path):
    rawcases.noise_case(tmp_path / "n.raw", lambda f: np.full(f.shape, 2e-6))
    rawcases.gain_case(tmp_path / "g.raw", 100.0)
    result = run("noise", tmp_path / "n.raw", tmp_path / "g.raw")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_mid"] == pytest.approx(100.0, rel=1e-9)
    assert values["input_uvrms"] == pytest.approx(2e-6 * math.sqrt(999) / 100 * 1e6, rel=1e-6)


def test_resistor_noise_from_ngspice(tmp_path):
    shutil.copy(CASES / "resistor_noise.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "resistor_noise.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    plots = raw.read(tmp_path / "resistor_noise.raw")
    value = noise.integrate(np.real(raw.vector(plots, "frequency")), raw.vector(plots, "onoise_spectrum"), 1, 1000)
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3 * 999)
    assert value == pytest.approx(expected, rel=2e-3)


# THD extractor

@pytest.mark.parametrize("binary", [True, False])
def test_planted_third_harmonic(tmp_path, binary):
    path = tmp_path / "tone.raw"
    rawcases.tone_case(path, [(1, 0.125, 0.2), (3, 0.00125, 1.1)], binary=binary)
    result = run("thd", path, "--reference", "v(vref)")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["thd_pct"] == pytest.approx(1.0, abs=1e-4)


def test_uneven_steps_and_several_harmonics(tmp_path):
    path = tmp_path / "tone.raw"
    rawcases.tone_case(path, [(1, 0.1, 0.0), (2, 0.002, 0.4), (3, 0.001, -0.7)], step=2e-6, jitter=True)
    plots = raw.read(path)
    amplitudes = thd.harmonics(raw.vector(plots, "time"), raw.vector(plots, "v(out)"), 100.0, 4)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-3)
    assert thd.thd_percent(amplitudes) == pytest.approx(100 * math.hypot(0.002, 0.001) / 0.1, rel=1e-2)


def test_tone_under_mains_reads_its_own_harmonics(tmp_path):
    path = tmp_path / "tone.raw"
    rawcases.tone_case(path, [(2, 0.125, 0.2), (6, 0.00125, 1.1), (1, 0.01, 0.3), (3, 0.004, -0.5)],
                       fundamental=50.0, periods=4)
    result = run("thd", path, "--fundamental", "100", "--base", "50", "--periods", "2")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["thd_pct"] == pytest.approx(1.0, abs=1e-4)
    assert figures(result.stdout)["fundamental_mv"] == pytest.approx(125.0, rel=1e-6)


def test_tone_off_the_base_fails(tmp_path):
    path = tmp_path / "tone.raw"
    rawcases.tone_case(path, [(2, 0.125, 0.2)], fundamental=50.0, periods=4)
    result = run("thd", path, "--fundamental", "100", "--base", "30")
    assert result.returncode != 0 and "harmonic" in result.stderr


def test_short_record_fails(tmp_path):
    path = tmp_path / "tone.raw"
    rawcases.tone_case(path, [(1, 0.1, 0.0)], periods=2)
    result = run("thd", path, "--periods", "4")
    assert result.returncode != 0 and "shorter" in result.stderr


# raw reader

@pytest.mark.parametrize("module, arguments", [
    ("noise", ["{missing}", "{missing}"]),
    ("thd", ["{missing}"]),
    ("settle", ["{missing}", "--ramp-end", "1e-6", "--current", "i(branch0)=1e-6"]),
])
def test_missing_raw_fails(tmp_path, module, arguments):
    result = run(module, *[word.format(missing=tmp_path / "absent.raw") for word in arguments])
    assert result.returncode != 0 and "absent.raw" in result.stderr


def test_garbled_raw_fails():
    with pytest.raises(raw.RawError):
        raw.read(CASES / "garbled.raw")
    result = run("thd", CASES / "garbled.raw")
    assert result.returncode != 0


def test_truncated_binary_fails(tmp_path):
    path = tmp_path / "cut.raw"
    rawcases.noise_case(path, lambda f: np.full(f.shape, 1e-8))
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_empty_raw_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "empty.raw")


# settling time

def test_settles_before_ramp_end_reads_zero(tmp_path):
    rawcases.ramp_case(tmp_path / "r.raw", [8e-6, 9e-6], ramp_end=1000e-6, stop=1200e-6)
    result = run("settle", tmp_path / "r.raw", "--ramp-end", "1000e-6",
                 "--current", "i(branch0)=1e-6", "--current", "i(branch1)=1e-6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_us"] == 0


def test_settles_after_ramp_end(tmp_path):
    rawcases.ramp_case(tmp_path / "r.raw", [30e-6], stop=200e-6)
    result = run("settle", tmp_path / "r.raw", "--ramp-end", "10e-6", "--current", "i(branch0)=1e-6")
    assert result.returncode == 0, result.stderr
    # the current steps into its band at 30 us
    assert figures(result.stdout)["settle_us"] == pytest.approx(30 - 10, abs=0.6)


@pytest.mark.parametrize("order", [(20e-6, 60e-6), (60e-6, 20e-6)])
def test_latest_of_unequal_currents(tmp_path, order):
    rawcases.ramp_case(tmp_path / "r.raw", list(order), finals=[1e-6, 5e-6])
    result = run("settle", tmp_path / "r.raw", "--ramp-end", "10e-6",
                 "--current", "i(branch0)=1e-6", "--current", "i(branch1)=5e-6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_us"] == pytest.approx(60 - 10, abs=0.6)


def test_dead_current_fails(tmp_path):
    rawcases.ramp_case(tmp_path / "r.raw", [20e-6], finals=[0.2e-6])
    result = run("settle", tmp_path / "r.raw", "--ramp-end", "10e-6", "--current", "i(branch0)=1e-6")
    assert result.returncode != 0 and "below half" in result.stderr


def test_unsettled_at_end_fails():
    time = np.linspace(0, 1e-4, 101)
    current = np.where(time < 0.95e-4, 1e-6, 2e-6)
    with pytest.raises(settle.SettleError):
        settle.last_exit(time, current)


# tone gain

def test_tone_gain_beside_common_mode(tmp_path):
    step = 5e-6
    time = np.arange(0, 0.1 + step / 2, step)
    source = 1.25e-3 * np.sin(2 * np.pi * 100 * time)
    common = 0.05 * np.sin(2 * np.pi * 50 * time + 0.3)
    output = 0.37 + 100 * source + 0.02 * common
    rawcases.write(tmp_path / "t.raw", "Transient Analysis", [
        ("time", "time", time), ("v(out)", "voltage", output), ("vind", "voltage", source)])
    result = run("tone", tmp_path / "t.raw")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == pytest.approx(40.0, abs=1e-4)


def test_tone_gain_sign_of_attenuation(tmp_path):
    step = 5e-6
    time = np.arange(0, 0.1 + step / 2, step)
    source = 1e-3 * np.sin(2 * np.pi * 100 * time)
    rawcases.write(tmp_path / "t.raw", "Transient Analysis", [
        ("time", "time", time), ("v(out)", "voltage", 0.5 * source), ("vind", "voltage", source)])
    result = run("tone", tmp_path / "t.raw")
    assert figures(result.stdout)["gain_db"] == pytest.approx(-6.0206, abs=1e-3)


# ---------------------------------------------------------------------------- element bench

ELEMENT_LOG = """element_r_tohm = 150.5
case 0.125 1 shift_mv -0.14 repeat_gap_mv 0.02 drift_mv 0.1
case 0.125 100 shift_mv 1.27 repeat_gap_mv 0.32 drift_mv 0.2
case 0.125 1000 shift_mv 1.01 repeat_gap_mv 0.05 drift_mv 0.05
case 0.15 1 shift_mv -3.25 repeat_gap_mv 0.11 drift_mv 0.3
case 0.15 100 shift_mv 1.26 repeat_gap_mv 0.04 drift_mv 0.17
case 0.15 1000 shift_mv 1.33 repeat_gap_mv 0.21 drift_mv 0.02
"""


def test_element_worst_cases(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(ELEMENT_LOG)
    assert element.main([str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["shift_mv"]) == pytest.approx(3.25)
    assert float(printed["repeat_gap_mv"]) == pytest.approx(0.32)
    assert float(printed["period_drift_mv"]) == pytest.approx(0.3)
    assert float(printed["shift_150mv_1hz_mv"]) == pytest.approx(-3.25)


def test_element_missing_case_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(ELEMENT_LOG.splitlines()[:-1]) + "\n")
    assert element.main([str(log)]) == 1


def test_element_unparsed_case_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(ELEMENT_LOG.replace("shift_mv 1.27", "shift_mv nan?"))
    assert element.main([str(log)]) == 1
