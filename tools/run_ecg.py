# =============================================================================
# run_ecg.py  Synthetic ECG through the model at three corners
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ecg, simulators  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
SECOND_CORNER = "tt"
PLOT_WINDOW_S = (2.0, 6.0)


class RunError(Exception):
    """A model run or a transistor figure that could not be had."""


def stimulus(folder, duration):
    time, signal = ecg.ecg(duration)
    positive, negative = ecg.electrodes(time, signal)
    path = folder / f"stimulus_{duration:g}s.txt"
    simulators.stimulus_file(path, positive, negative)
    return path, time, positive - negative


def model_run(folder, simulator, command, path, count):
    output, seconds = simulators.run(command, folder / simulator, path, folder / simulator / f"{path.stem}_out.txt")
    if len(output) != count:
        raise RunError(f"{simulator} at {folder.name} wrote {len(output)} steps for {count}")
    return output, seconds


def report(prefix, figures):
    for name, value in figures.items():
        print(f"{prefix} {name} = {value:.6g}")


def transistor_figures(path):
    """Figures that the post script of the ecg bench printed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from error
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE)}
    missing = [name for name in ("r_ratio", "mains_residue_uv", "baseline_mv", "cpu_s", "tran_cpu_s")
               if name not in figures]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    return figures


def plot(path, time, source, outputs, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    window = (time >= PLOT_WINDOW_S[0]) & (time < PLOT_WINDOW_S[1])
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.grid(True, which="both", linewidth=0.3)
    for corner, output in outputs.items():
        axes.plot(time[window], (output[window] - ecg.VREF) * 1e3, linewidth=0.7, label=f"output, {corner}")
    axes.plot(time[window], (source[window] - ecg.ELECTRODE_OFFSET) * ecg.NOMINAL_GAIN * 1e3,
              color="black", linewidth=0.7, linestyle="--", label="input x 100")
    axes.set_xlabel("Time (s)")
    axes.set_ylabel("Voltage from VREF (mV)")
    axes.set_ylim(-40, 130)
    axes.legend(loc="upper right", fontsize=7, ncol=2)
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthetic ECG through the model at three corners")
    parser.add_argument("folder", type=Path, help="folder holding CORNER/sasexg_params.svh")
    parser.add_argument("--transistors", type=Path,
                        help="figures of the transistor run, as model/ecg.py transistors prints them")
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--source", default="model", help="run named on the plot")
    arguments = parser.parse_args(argv)
    folder = arguments.folder.resolve()
    status = 0

    try:
        record, time, source = stimulus(folder, ecg.RECORD_S)
        second, _, second_source = stimulus(folder, 1.0)
    except OSError as error:
        print(f"run_ecg: {error}", file=sys.stderr)
        return 1

    # whole record, each corner in both simulators
    plotted, model_second = {}, {}
    for corner in CORNERS:
        outputs, commands = {}, {}
        try:
            for simulator in simulators.SIMULATORS:
                commands[simulator] = simulators.build(simulator, folder / corner / simulator, folder / corner)
                output, seconds = model_run(folder / corner, simulator, commands[simulator], record, len(time))
                outputs[simulator] = output
                report(f"{corner} {simulator}", {**ecg.channel_figures(output, source), "cpu_s": seconds})
            gap = np.max(np.abs(outputs["icarus"] - outputs["verilator"]))
            print(f"{corner} simulator_gap_uv = {gap * 1e6:.6g}")
            plotted[corner] = outputs["icarus"]

            # first second alone, for the transistors' run
            if corner == SECOND_CORNER:
                for simulator in simulators.SIMULATORS:
                    output, seconds = model_run(folder / corner, simulator, commands[simulator], second,
                                                len(second_source))
                    if np.max(np.abs(output - outputs[simulator][:len(output)])) > 0:
                        raise RunError(f"{simulator}: the first second differs from the whole record's")
                    figures = ecg.channel_figures(output, second_source, skip=ecg.SECOND_SKIP_S,
                                                  last=ecg.SECOND_LAST_S)
                    model_second[simulator] = seconds
                    report(f"{corner} {simulator} second", {**figures, "cpu_s": seconds})
        except (RunError, ecg.RecordError, simulators.SimulatorError, OSError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            status = 1

    # the transistors over the same second
    if arguments.transistors:
        try:
            figures = transistor_figures(arguments.transistors)
            report(f"{SECOND_CORNER} transistors second", figures)
            for simulator, seconds in model_second.items():
                print(f"{SECOND_CORNER} cpu_ratio_over_{simulator} = {figures['cpu_s'] / seconds:.6g}")
        except RunError as error:
            print(f"transistors: {error}", file=sys.stderr)
            status = 1

    if arguments.plot:
        if len(plotted) != len(CORNERS):
            print("run_ecg: no plot, a corner has no record", file=sys.stderr)
            return 1
        plot(arguments.plot, time, source, plotted, arguments.source)
    return status


if __name__ == "__main__":
    sys.exit(main())
