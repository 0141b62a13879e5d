# =============================================================================
# test_model.py  Known-answer tests of the real-number model and its fits
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit, simulators  # noqa: E402

STEP = 10e-6
VREF = 0.37
BASE = {
    "STEP_S": STEP, "VREF_V": VREF, "GAIN": 100.0, "INPUT_DIVISION": 0.97, "F_LOW_HZ": 0.5,
    "F_POLE_HZ": 20e3, "POLE_Q": 0.4, "CM_RATIO": 0.0, "WHITE_V2_HZ": 0.0, "FLICKER_V2": 0.0, "FLICKER_EXPONENT": 1.0, "SEED": 1,
    "OFFSET_V": 0.0, "SLEW_V_S": 1e6, "WINDOW_LOW_V": 0.0, "WINDOW_HIGH_V": 1.2,
    "HOLD_S": 1e-3, "SETTLE_S": 8e-3, "SETTLE_TAU_S": 0.2e-3,
}


def simulate(folder, changes, positive, negative, reset=None, simulator="icarus"):
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / "include"
    include.mkdir(exist_ok=True)
    simulators.parameter_file(include / "sasexg_params.svh", {**BASE, **changes})
    simulators.stimulus_file(folder / "stimulus.txt", positive, negative, reset)
    command = simulators.build(simulator, folder / simulator, include)
    output, _ = simulators.run(command, folder / simulator, folder / "stimulus.txt", folder / simulator / "out.txt")
    return output


def sine_amplitude(time, signal, frequency):
    columns = np.column_stack((np.ones_like(time), np.cos(2 * np.pi * frequency * time),
                               np.sin(2 * np.pi * frequency * time)))
    fit_values = np.linalg.lstsq(columns, signal, rcond=None)[0]
    return math.hypot(fit_values[1], fit_values[2])


# fits

def test_band_pass_parameters_recovered():
    frequency = np.logspace(-5, 6, 221)
    response = fit.band_pass(frequency, 100.0, 0.01, 12e3, 0.6)
    gain = 100.0
    f_low = fit.edge(frequency, response, gain / math.sqrt(2), "low")
    f_high = fit.edge(frequency, response, gain / math.sqrt(2), "high")
    assert f_low == pytest.approx(0.01, rel=1e-3)
    assert f_high == pytest.approx(fit.pole_pair_edge(12e3, 0.6), rel=2e-3)
    f_pole, q = fit.pole_pair(frequency, response, gain, f_low, f_high)
    assert f_pole == pytest.approx(12e3, rel=1e-4)
    assert q == pytest.approx(0.6, rel=1e-4)


def test_edges_apart_and_in_order():
    frequency = np.logspace(-5, 6, 221)
    response = fit.band_pass(frequency, 50.0, 2.0, 5e3, 0.3)
    level = 50.0 / math.sqrt(2)
    assert fit.edge(frequency, response, level, "low") < 2.1 < 1000 < fit.edge(frequency, response, level, "high")


def test_edge_outside_sweep_fails():
    frequency = np.logspace(0, 3, 61)
    with pytest.raises(fit.FitError):
        fit.edge(frequency, fit.band_pass(frequency, 100.0, 10.0, 20e3, 0.5), 100 / math.sqrt(2), "high")


@pytest.mark.parametrize("exponent", [1.0, 1.3])
def test_noise_density_recovered(exponent):
    frequency = np.logspace(-0.3, 3.3, 37)
    white, flicker, fitted = fit.noise_density(frequency, 4e-16 + 3e-13 / frequency ** exponent)
    assert fitted == pytest.approx(exponent, abs=1e-9)
    assert white == pytest.approx(4e-16, rel=1e-6)
    assert flicker == pytest.approx(3e-13, rel=1e-6)


def test_integrated_noise_known_values():
    assert fit.integrated_noise(4e-16, 3e-13) == pytest.approx(math.sqrt(4e-16 * 999 + 3e-13 * math.log(1000)))
    assert fit.integrated_noise(0.0, 3e-13, 2.0) == pytest.approx(math.sqrt(3e-13 * (1 - 1e-3)))


def test_noise_band_outside_sweep_fails():
    frequency = np.logspace(2, 4, 21)
    with pytest.raises(fit.FitError):
        fit.noise_density(frequency, np.full(frequency.shape, 1e-16))


# model

def test_tone_gain_matches_transfer(tmp_path):
    time = np.arange(30000) * STEP
    tone = 0.5e-3 * np.sin(2 * np.pi * 100 * time)
    output = simulate(tmp_path, {}, VREF + 0.15 + tone, VREF - 0.15 - tone)
    measured = sine_amplitude(time[10000:], output[10000:], 100) / 1e-3
    assert measured == pytest.approx(abs(fit.band_pass(np.array(100.0), 100.0, 0.5, 20e3, 0.4)), rel=2e-3)


def test_simulators_agree(tmp_path):
    time = np.arange(20000) * STEP
    tone = 0.5e-3 * np.sin(2 * np.pi * 100 * time) + 0.05 * np.sin(2 * np.pi * 50 * time)
    changes = {"WHITE_V2_HZ": 1e-15, "FLICKER_V2": 1e-12, "CM_RATIO": 1e-3, "SLEW_V_S": 2e3}
    icarus = simulate(tmp_path, changes, VREF + 0.15 + tone, VREF - 0.15 + tone, simulator="icarus")
    verilator = simulate(tmp_path, changes, VREF + 0.15 + tone, VREF - 0.15 + tone, simulator="verilator")
    assert len(icarus) == len(verilator) == len(time)
    assert np.max(np.abs(icarus - verilator)) < 1e-12


def test_step_on_negative_electrode_decays_with_lower_edge(tmp_path):
    time = np.arange(100000) * STEP
    step = np.where(time > 0.01, 1e-3, 0.0)
    output = simulate(tmp_path, {}, np.full(time.shape, VREF + 0.15), VREF - 0.15 + step)
    jump = VREF - output[int(0.0102 / STEP)]
    later = VREF - output[int(0.51 / STEP)]
    assert jump == pytest.approx(0.1, rel=2e-2)
    assert later / jump == pytest.approx(math.exp(-2 * math.pi * 0.5 * 0.5), rel=2e-2)


def test_slew_and_window_bound_the_output(tmp_path):
    time = np.arange(2000) * STEP
    step = np.where(time > 5e-3, 5e-3, 0.0)
    output = simulate(tmp_path, {"SLEW_V_S": 1e3, "WINDOW_HIGH_V": 0.6}, VREF + 0.15 + step,
                      np.full(time.shape, VREF - 0.15))
    rate = np.max(np.abs(np.diff(output))) / STEP
    assert rate == pytest.approx(1e3, rel=1e-6)
    assert np.max(output) == pytest.approx(0.6, abs=1e-12)


def test_restore_returns_output_to_offset(tmp_path):
    time = np.arange(5000) * STEP
    reset = (time > 5e-3) & (time < 6e-3)
    step = np.where(time > 1e-3, 1e-3, 0.0)
    output = simulate(tmp_path, {"OFFSET_V": 2e-3}, VREF + 0.15 + step, np.full(time.shape, VREF - 0.15),
                      reset=reset)
    assert output[int(4e-3 / STEP)] - VREF == pytest.approx(0.102, rel=1e-2)
    assert output[int(6.5e-3 / STEP)] == pytest.approx(VREF, abs=1e-12)
    assert output[-1] - VREF == pytest.approx(2e-3, rel=1e-2)


@pytest.mark.parametrize("exponent", [1.0, 1.4])
def test_noise_integrates_to_its_density(tmp_path, exponent):
    white, flicker = 1e-15, 4e-12
    time = np.arange(400000) * STEP
    quiet = np.zeros(time.shape)
    output = simulate(tmp_path, {"WHITE_V2_HZ": white, "FLICKER_V2": flicker, "FLICKER_EXPONENT": exponent,
                                 "F_LOW_HZ": 0.01},
                      VREF + 0.15 + quiet, VREF - 0.15 + quiet)
    referred = (output - np.mean(output)) / 100.0
    segments = referred[: 8 * 50000].reshape(8, 50000)
    window = np.hanning(50000)
    spectra = np.abs(np.fft.rfft((segments - segments.mean(axis=1, keepdims=True)) * window, axis=1)) ** 2
    density = 2 * spectra.mean(axis=0) * STEP / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(50000, STEP)
    band = (frequency >= 1) & (frequency <= 1000)
    measured = math.sqrt(np.sum(density[band]) * (frequency[1] - frequency[0]))
    assert measured == pytest.approx(fit.integrated_noise(white, flicker, exponent), rel=0.15)


def test_garbled_stimulus_fails(tmp_path):
    include = tmp_path / "include"
    include.mkdir()
    simulators.parameter_file(include / "sasexg_params.svh", BASE)
    (tmp_path / "stimulus.txt").write_text("0.52 0.22 0\n0.52 volts 0\n")
    command = simulators.build("icarus", tmp_path / "icarus", include)
    with pytest.raises(simulators.SimulatorError):
        simulators.run(command, tmp_path / "icarus", tmp_path / "stimulus.txt", tmp_path / "out.txt")


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(simulators.SimulatorError):
        simulators.build("nosim", tmp_path, tmp_path)
