# =============================================================================
# simulators.py  Builds and runs the model in Icarus and Verilator
# =============================================================================

import resource
import subprocess
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
SOURCES = [MODEL / "sasexg_noise.sv", MODEL / "sasexg_channel.sv", MODEL / "sasexg_tb.sv"]
SIMULATORS = ("icarus", "verilator")


class SimulatorError(Exception):
    """A simulator that failed to build or to run."""


def parameter_file(path, values):
    """Writes the model parameters of one corner as SystemVerilog localparams."""
    lines = ["// sasexg model parameters, written by the model bench from block simulations", ""]
    width = max(len(name) for name in values)
    for name, value in values.items():
        kind = "int unsigned" if isinstance(value, int) else "real        "
        text = str(value) if isinstance(value, int) else f"{value:.12e}"
        lines.append(f"localparam {kind} {name:{width}s} = {text};")
    Path(path).write_text("\n".join(lines) + "\n")


def stimulus_file(path, positive, negative, reset=None):
    """One line a step: inp inn rst."""
    reset = np.zeros(len(positive), dtype=int) if reset is None else np.asarray(reset, dtype=int)
    table = np.column_stack((positive, negative))
    with open(path, "w") as handle:
        for (first, second), flag in zip(table, reset):
            handle.write(f"{first:.12e} {second:.12e} {flag:d}\n")


def _run(command, folder, log):
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(map(str, command)) + "\n")
        handle.flush()
        result = subprocess.run(list(map(str, command)), cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulatorError(f"{command[0]} exited with {result.returncode}, see {log}")


def build(simulator, folder, include):
    """Compiles the model with the parameter folder on the include path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    log.write_text("")
    if simulator == "icarus":
        _run(["iverilog", "-g2012", "-Wall", "-I", include, "-s", "sasexg_tb", "-o", "sasexg_tb.vvp", *SOURCES],
             folder, log)
        return ["vvp", "-n", folder / "sasexg_tb.vvp"]
    if simulator == "verilator":
        _run(["verilator", "--binary", "-Wall", "-I" + str(include), "--top-module", "sasexg_tb",
              "-o", "sasexg_tb", "--Mdir", "verilated", *SOURCES], folder, log)
        return [folder / "verilated" / "sasexg_tb"]
    raise SimulatorError(f"unknown simulator {simulator}")


def run(command, folder, stimulus, response):
    """Runs a built model on a stimulus file; returns the output record and the CPU seconds."""
    folder = Path(folder)
    log = folder / "run.log"
    before = _children()
    _run([*command, f"+stimulus={stimulus}", f"+response={response}"], folder, log)
    seconds = _children() - before
    steps = np.loadtxt(response, ndmin=1)
    if steps.size == 0:
        raise SimulatorError(f"{response} is empty")
    return steps, seconds


def _children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
