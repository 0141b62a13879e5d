# =============================================================================
# bench.py  Model bench: block simulations, parameters, both simulators
# =============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import raw  # noqa: E402
from measure.thd import RecordError  # noqa: E402
from measure.tone import tone_gain  # noqa: E402
from model import fit, simulators  # noqa: E402

BENCHES = ROOT / "benches"
STEP_S = 10e-6
TONE_S = 0.3
MAINS_PERIODS = 10

# bench parameters, as benches/sasexg_params.spice gives them
VREF = 0.37
ELECTRODE_OFFSET = 0.3
TONE_HZ = 100.0
TONE_PP = 2.5e-3
MAINS_HZ = 50.0
MAINS_PEAK = 50e-3
CLOAD = 5e-12

# devices of the drawn core, by model, gate and the two channel nets
LNA_DEVICES = {
    "tail":   ("sg13_lv_pmos", "vbp", {"vdd", "xota_tail"}),
    "source": ("sg13_lv_pmos", "vbp", {"vdd", "out"}),
    "sink":   ("sg13_lv_nmos", "xota_stage1", {"out", "vss"}),
}
LNA_CAPACITORS = {
    "compensation": {"xota_zero", "out"},
    "feedback":     {"fb", "gn"},
}
DRIVER_PROBES = {
    "i_tail":     "@n.xdut.xdrv.xm5.nsg13_lv_pmos[ids]",
    "i_source":   "@n.xdut.xdrv.xm7.nsg13_lv_pmos[ids]",
    "vdsat_pair": "@n.xdut.xdrv.xm1.nsg13_lv_pmos[vdss]",
    "vdsat_tail": "@n.xdut.xdrv.xm5.nsg13_lv_pmos[vdss]",
    "vdsat_source": "@n.xdut.xdrv.xm7.nsg13_lv_pmos[vdss]",
    "vdsat_sink": "@n.xdut.xdrv.xm6.nsg13_lv_nmos[vdss]",
    "cc":         "@c.xdut.xdrv.xcc.c1[capacitance]",
}
ELEMENT_DEVICES = ("xeb", "xer", "xep", "xed", "xf")


class BenchError(Exception):
    """A simulation or a figure that the bench could not get."""


# ---------------------------------------------------------------------------- ngspice

def spiceinit(folder):
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(deck, folder, header, netlist):
    """The deck with the corner's models and cells ahead of its own lines."""
    lines = deck.read_text().splitlines()
    composed = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match and (deck.parent / match.group(1)).exists():
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        composed.append(line)
    target = folder / deck.name
    target.write_text("\n".join(composed) + "\n")
    return target


def ngspice(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if re.match(r"\s*error", line, re.IGNORECASE)
               or re.search(r"timestep too small|aborted|failed", line, re.IGNORECASE)]
    if result.returncode != 0 or trouble:
        raise BenchError(f"ngspice on {deck.name}: exit {result.returncode}; " + "; ".join(trouble[:3]))
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def vector(plots, name):
    values = raw.vector(plots, name.lower())
    if len(values) == 0:
        raise BenchError(f"vector {name} is empty")
    return values


# ---------------------------------------------------------------------------- extracted core

def lna_instances(netlist):
    """Instances of the drawn core as (nets, model, parameters)."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt sasexg_lna .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError(f"{netlist} has no sasexg_lna")
    instances = []
    for line in body.group(0).splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            nets = [word.lower() for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            instances.append((nets[:-1], nets[-1], parameters))
    return instances


def core_replicas(netlist):
    """Replica lines of the drawn core's output devices and capacitors, by role.

    The devices are found by their nets in the extracted netlist and copied
    with their own geometry onto the fixture's nodes, so that no probe
    reaches inside the drawn cell.
    """
    fixture_nets = {"vdd": "vdd", "vbp": "vbp", "xota_tail": "tail", "xota_stage1": "stage1", "out": "out",
                    "vss": "0"}
    replicas = {}
    instances = lna_instances(netlist)
    for role, (model, gate, channel) in LNA_DEVICES.items():
        found = [(nets, parameters) for nets, kind, parameters in instances
                 if kind == model and len(nets) == 4 and nets[1] == gate and {nets[0], nets[2]} == channel]
        if not found:
            raise BenchError(f"no {model} with gate {gate} between {sorted(channel)} in the drawn core")
        replicas[role] = [(f"xr_{role}_{index}", " ".join(fixture_nets[net] for net in nets), model, parameters)
                          for index, (nets, parameters) in enumerate(found)]
    for role, plates in LNA_CAPACITORS.items():
        found = [parameters for nets, kind, parameters in instances if kind == "cap_cmim" and set(nets) == plates]
        if not found:
            raise BenchError(f"no cap_cmim between {sorted(plates)} in the drawn core")
        replicas[role] = [(f"xr_{role}_{index}", "out 0", "cap_cmim", parameters)
                          for index, parameters in enumerate(found)]
    return replicas


def replica_file(path, replicas, voltages):
    lines = [".param " + " ".join(f"{name}_op={value:.9g}" for name, value in voltages.items())]
    for members in replicas.values():
        for name, nets, model, parameters in members:
            lines.append(f"{name} {nets} {model} {' '.join(parameters)}")
    for role in LNA_DEVICES:
        for name, _, model, _ in replicas[role]:
            lines.append(f".save @n.{name}.n{model}[ids] @n.{name}.n{model}[vdss]")
    for role in LNA_CAPACITORS:
        lines += [f".save @c.{name}.c1[capacitance]" for name, _, _, _ in replicas[role]]
    path.write_text("\n".join(lines) + "\n")


def probe_file(path):
    """Device probes of the driver, which is not drawn."""
    path.write_text("".join(f".save {name}\n" for name in DRIVER_PROBES.values()))


def element_file(path):
    """The settling element and its bias, as the schematic of sasexg_lna has them."""
    lines = [line for line in (ROOT / "cells/sasexg_lna.spice").read_text().splitlines()
             if line.split() and line.split()[0] in ELEMENT_DEVICES]
    if len(lines) != len(ELEMENT_DEVICES):
        raise BenchError("cells/sasexg_lna.spice lacks a device of the settling element")
    path.write_text("\n".join(line.split("$")[0].rstrip() for line in lines) + "\n")


# ---------------------------------------------------------------------------- block figures

def block_figures(folder, header, netlist, vdd):
    spiceinit(folder)
    replicas = core_replicas(netlist)
    probe_file(folder / "model_probes.spice")
    element_file(folder / "model_element_devices.spice")
    figures = {}

    # channel: operating point, transfer, common mode, noise
    ngspice(compose(BENCHES / "model.sp", folder, header, netlist))
    operating = raw.read(folder / "model_op.raw")

    def value(name, plots=operating):
        vectors = next(iter(plots.values()))
        for key in (name, f"i({name})", f"v({name})"):
            if key.lower() in vectors:
                return float(np.real(vectors[key.lower()])[-1])
        raise BenchError(f"the operating point has no {name}")

    figures["offset_v"] = value("v(out)") - value("v(vref)")

    # the drawn core's output devices, as replicas at its node voltages
    voltages = {"vdd": value("v(vdd)"), "vbp": value("v(xdut.vbp)"), "tail": value("v(xdut.xlna.xota_tail)"),
                "stage1": value("v(xdut.xlna.xota_stage1)"), "out": value("v(xdut.lna_out)")}
    replica_file(folder / "model_replica_devices.spice", replicas, voltages)
    ngspice(compose(BENCHES / "model_replicas.sp", folder, header, netlist))
    fixture = raw.read(folder / "model_replicas.raw")

    def total(role, parameter):
        model = replicas[role][0][2]
        probe = f"@n.{{}}.n{model}[{parameter}]" if model != "cap_cmim" else "@c.{}.c1[capacitance]"
        return [abs(value(probe.format(name), fixture)) for name, _, _, _ in replicas[role]]

    lna = {
        "i1": sum(total("tail", "ids")),
        "i2": sum(total("source", "ids")),
        "cc": sum(total("compensation", "")),
        "cf": sum(total("feedback", "")),
        "vdsat_source": max(total("source", "vdss")),
        "vdsat_sink": max(total("sink", "vdss")),
    }
    driver = {key: abs(value(name)) for key, name in DRIVER_PROBES.items()}

    # slew limit of each stage, min(I1 / Cc, I2 / (Cc + CL)); the LNA drives Cf
    lna_slew = min(lna["i1"] / lna["cc"], lna["i2"] / (lna["cc"] + lna["cf"]))
    driver_slew = min(driver["i_tail"] / driver["cc"], driver["i_source"] / (driver["cc"] + CLOAD))
    figures.update(lna_i1_ua=lna["i1"] * 1e6, lna_i2_ua=lna["i2"] * 1e6, lna_cc_pf=lna["cc"] * 1e12,
                   drv_i1_ua=driver["i_tail"] * 1e6, drv_i2_ua=driver["i_source"] * 1e6,
                   drv_cc_pf=driver["cc"] * 1e12, slew_v_s=min(lna_slew, driver_slew),
                   lna_slew_v_s=lna_slew, drv_slew_v_s=driver_slew)

    # output window, every device of both output paths saturated
    lna_out = value("v(xdut.lna_out)")
    lows = [lna["vdsat_sink"],
            lna_out - (value("v(xdut.xdrv.tail)") - value("v(xdut.xdrv.stage1)") - driver["vdsat_pair"]),
            driver["vdsat_sink"]]
    highs = [vdd - lna["vdsat_source"],
             lna_out + (vdd - value("v(xdut.xdrv.tail)") - driver["vdsat_tail"]),
             vdd - driver["vdsat_source"]]
    figures.update(window_low_v=max(lows), window_high_v=min(highs))

    # transfer; the midband gain is the one at the tone, as the gain row reads it
    plots = raw.read(folder / "model_ac.raw")
    frequency = np.real(vector(plots, "frequency"))
    response = vector(plots, "v(out)") / vector(plots, "vind")
    at_tone = np.argmin(abs(np.log(frequency / TONE_HZ)))
    if abs(frequency[at_tone] / TONE_HZ - 1) > 1e-6:
        raise BenchError("the transfer has no point at the tone")
    level = abs(response[at_tone])
    f_low = fit.edge(frequency, response, level / math.sqrt(2), "low")
    f_high = fit.edge(frequency, response, level / math.sqrt(2), "high")

    # plateau gain behind the edges, refined once with the fitted pole pair
    gain = level
    for _ in range(2):
        f_pole, q = fit.pole_pair(frequency, response, gain, f_low, f_high)
        gain = level / abs(fit.band_pass(TONE_HZ, 1.0, f_low, f_pole, q))
    model_response = fit.band_pass(frequency, gain, f_low, f_pole, q)
    band = (frequency >= 1) & (frequency <= 1000)
    division = vector(plots, "v(xdut.xlna.gp)") / vector(plots, "v(inp)")
    figures.update(gain=gain, f_low_hz=f_low, f_high_hz=f_high, f_pole_hz=f_pole, pole_q=q,
                   transistor_gain_db=20 * math.log10(level),
                   band_error_db=float(np.max(np.abs(20 * np.log10(np.abs(model_response[band] / response[band]))))),
                   input_division=float(abs(division[at_tone])))

    # common mode over differential at the mains frequency, signed by its real part
    common = raw.read(folder / "model_cm.raw")
    mains = np.real(vector(common, "frequency"))[0]
    differential = np.interp(np.log(mains), np.log(frequency), np.real(response)) + \
        1j * np.interp(np.log(mains), np.log(frequency), np.imag(response))
    ratio = (vector(common, "v(out)")[0] / vector(common, "v(sp)")[0]) / differential
    figures["cm_ratio"] = float(math.copysign(abs(ratio), np.real(ratio)))

    # noise density referred to the differential input
    noise = raw.read(folder / "model_noise.raw")
    noise_frequency = np.real(vector(noise, "frequency"))
    magnitude = np.interp(np.log(noise_frequency), np.log(frequency), np.abs(response))
    density = (np.abs(vector(noise, "onoise_spectrum")) / magnitude) ** 2
    white, flicker, exponent = fit.noise_density(noise_frequency, density)
    figures.update(white_v2_hz=white, flicker_v2=flicker, flicker_exponent=exponent)

    # restore phases, restore block alone, and the settling element
    timing = ngspice(compose(BENCHES / "timing.sp", folder, header, netlist))
    element = ngspice(compose(BENCHES / "model_element.sp", folder, header, netlist))
    for name in ("hold_ms", "settle_phase_ms"):
        if name not in timing:
            raise BenchError(f"timing deck printed no {name}")
    if "settle_ohm" not in element:
        raise BenchError("element deck printed no settle_ohm")
    figures.update(hold_s=timing["hold_ms"] * 1e-3, settle_s=timing["settle_phase_ms"] * 1e-3,
                   settle_tau_s=element["settle_ohm"] * lna["cf"])
    return figures


# ---------------------------------------------------------------------------- model

def parameters(figures):
    return {
        "STEP_S":         STEP_S,
        "VREF_V":         VREF,
        "GAIN":           figures["gain"],
        "INPUT_DIVISION": figures["input_division"],
        "F_LOW_HZ":       figures["f_low_hz"],
        "F_POLE_HZ":      figures["f_pole_hz"],
        "POLE_Q":         figures["pole_q"],
        "CM_RATIO":       figures["cm_ratio"],
        "WHITE_V2_HZ":    figures["white_v2_hz"],
        "FLICKER_V2":     figures["flicker_v2"],
        "FLICKER_EXPONENT": figures["flicker_exponent"],
        "SEED":           1,
        "OFFSET_V":       figures["offset_v"],
        "SLEW_V_S":       figures["slew_v_s"],
        "WINDOW_LOW_V":   figures["window_low_v"],
        "WINDOW_HIGH_V":  figures["window_high_v"],
        "HOLD_S":         figures["hold_s"],
        "SETTLE_S":       figures["settle_s"],
        "SETTLE_TAU_S":   figures["settle_tau_s"],
    }


def tone(folder):
    """Tone of the channel bench: 100 Hz on the electrode offset under mains common mode."""
    time = np.arange(int(round(TONE_S / STEP_S))) * STEP_S
    differential = TONE_PP / 4 * np.sin(2 * math.pi * TONE_HZ * time)
    mains = MAINS_PEAK * np.sin(2 * math.pi * MAINS_HZ * time)
    positive = VREF + ELECTRODE_OFFSET / 2 + differential + mains
    negative = VREF - ELECTRODE_OFFSET / 2 - differential + mains
    path = folder / "tone.txt"
    simulators.stimulus_file(path, positive, negative)
    return path, time, positive - negative


def model_runs(folder, values):
    include = folder / "include"
    include.mkdir(exist_ok=True)
    simulators.parameter_file(include / "sasexg_params.svh", values)
    stimulus, time, source = tone(folder)
    results = {}
    for simulator in simulators.SIMULATORS:
        command = simulators.build(simulator, folder / simulator, include)
        output, seconds = simulators.run(command, folder / simulator, stimulus, folder / simulator / "tone_out.txt")
        if len(output) != len(time):
            raise BenchError(f"{simulator} wrote {len(output)} steps for {len(time)}")
        gain, _, _ = tone_gain(time, output, source, MAINS_HZ, int(TONE_HZ / MAINS_HZ), MAINS_PERIODS)
        results[simulator] = (output, 20 * math.log10(gain), seconds)
    return results


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 2

    try:
        figures = block_figures(folder, header, netlist, vdd)
        results = model_runs(folder, parameters(figures))
    except (BenchError, fit.FitError, raw.RawError, RecordError, simulators.SimulatorError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # block figures that the model takes
    print(f"transistor_gain_db = {figures['transistor_gain_db']:.6g}")
    print(f"f_low_hz = {figures['f_low_hz']:.6g}")
    print(f"f_high_hz = {figures['f_high_hz']:.6g}")
    print(f"f_pole_hz = {figures['f_pole_hz']:.6g}")
    print(f"pole_q = {figures['pole_q']:.6g}")
    print(f"band_error_db = {figures['band_error_db']:.6g}")
    noise = fit.integrated_noise(figures["white_v2_hz"], figures["flicker_v2"], figures["flicker_exponent"])
    print(f"noise_uvrms = {noise * 1e6:.6g}")
    print(f"white_nv_rthz = {math.sqrt(figures['white_v2_hz']) * 1e9:.6g}")
    print(f"flicker_nv_rthz_1hz = {math.sqrt(figures['flicker_v2']) * 1e9:.6g}")
    print(f"flicker_exponent = {figures['flicker_exponent']:.6g}")
    print(f"cmrr_db = {-20 * math.log10(max(abs(figures['cm_ratio']), 1e-30)):.6g}")
    print(f"offset_mv = {figures['offset_v'] * 1e3:.6g}")
    print(f"slew_v_per_us = {figures['slew_v_s'] * 1e-6:.6g}")
    print(f"lna_slew_v_per_us = {figures['lna_slew_v_s'] * 1e-6:.6g}")
    print(f"drv_slew_v_per_us = {figures['drv_slew_v_s'] * 1e-6:.6g}")
    for name in ("lna_i1_ua", "lna_i2_ua", "lna_cc_pf", "drv_i1_ua", "drv_i2_ua", "drv_cc_pf"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"window_low_mv = {(VREF - figures['window_low_v']) * 1e3:.6g}")
    print(f"window_high_mv = {(figures['window_high_v'] - VREF) * 1e3:.6g}")
    print(f"hold_ms = {figures['hold_s'] * 1e3:.6g}")
    print(f"settle_phase_ms = {figures['settle_s'] * 1e3:.6g}")
    print(f"settle_tau_ms = {figures['settle_tau_s'] * 1e3:.6g}")
    print(f"settle_time_constants = {figures['settle_s'] / figures['settle_tau_s']:.6g}")

    # the tone through the model in both simulators
    reference = figures["transistor_gain_db"]
    icarus, verilator = results["icarus"], results["verilator"]
    print(f"gain_db = {icarus[1]:.6g}")
    print(f"gain_verilator_db = {verilator[1]:.6g}")
    print(f"simulator_gap_uv = {np.max(np.abs(icarus[0] - verilator[0])) * 1e6:.6g}")
    print(f"icarus_cpu_s = {icarus[2]:.3g}")
    print(f"verilator_cpu_s = {verilator[2]:.3g}")
    print(f"gain_error_db = {max(abs(icarus[1] - reference), abs(verilator[1] - reference)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
