# =============================================================================
# plot_datasheet.py  Datasheet curves from sign-off raw files
# =============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import raw  # noqa: E402
from measure.thd import RecordError, harmonics  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def figure():
    plot, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.grid(True, which="both", linewidth=0.3)
    return plot, axes


def save(plot, path, source):
    plot.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    plot.tight_layout()
    plot.savefig(path)
    plt.close(plot)
    print(f"wrote {path}")


def gain_plot(run, folder, source):
    plot, axes = figure()
    for corner in CORNERS:
        path = run / "ac" / corner / "ac.raw"
        plots = raw.read(path)
        frequency = np.real(raw.vector(plots, "frequency"))
        gain = 20 * np.log10(np.abs(raw.vector(plots, "v(out)") / raw.vector(plots, "vind")))
        axes.semilogx(frequency, gain, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(0, 45)
    axes.legend(loc="lower center")
    save(plot, folder / "gain.png", source)


def noise_plot(run, folder, source):
    plot, axes = figure()
    for corner in CORNERS:
        noise_path, gain_path = run / "noise" / corner / "noise.raw", run / "noise" / corner / "gain.raw"
        plots = raw.read(noise_path)
        frequency = np.real(raw.vector(plots, "frequency"))
        density = np.abs(raw.vector(plots, "onoise_spectrum"))
        gain_plots = raw.read(gain_path)
        gain_frequency = np.real(raw.vector(gain_plots, "frequency"))
        gain = np.abs(raw.vector(gain_plots, "v(out)") / raw.vector(gain_plots, "vind"))
        midband = np.interp(100.0, gain_frequency, gain)
        axes.loglog(frequency, density / midband * 1e9, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.legend()
    save(plot, folder / "noise.png", source)


def thd_plot(run, folder, source):
    plot, axes = figure()
    orders = np.arange(1, 10)
    for offset, corner in zip((-0.25, 0.0, 0.25), CORNERS):
        plots = raw.read(run / "thd" / corner / "thd.raw")
        time = np.real(raw.vector(plots, "time"))
        signal = np.real(raw.vector(plots, "v(out)") - raw.vector(plots, "v(vref)"))
        amplitudes = harmonics(time, signal, 100.0, 4, len(orders))
        level = 20 * np.log10(amplitudes / amplitudes[0])
        axes.bar(orders * 100 + offset * 100, level + 160, width=22, bottom=-160, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Harmonic over fundamental (dB)")
    axes.set_xticks(orders * 100)
    axes.set_ylim(-160, 5)
    axes.legend(loc="upper right")
    save(plot, folder / "thd.png", source)


def restore_plot(run, folder, source):
    path = run / "restore" / "tt_ramp_us_1" / "restore.raw"
    plots = raw.read(path)
    time = np.real(raw.vector(plots, "time")) * 1e3
    plot, axes = figure()
    axes.plot(time, np.real(raw.vector(plots, "v(vdd)")), label="vdd", linewidth=0.8)
    axes.plot(time, np.real(raw.vector(plots, "v(xdut.hold)")), label="hold", linewidth=0.8)
    axes.plot(time, np.real(raw.vector(plots, "v(xdut.release)")), label="release", linewidth=0.8)
    axes.plot(time, np.real(raw.vector(plots, "v(xdut.lna_out)")), label="LNA output", linewidth=0.8)
    axes.plot(time, np.real(raw.vector(plots, "v(out)")), label="driver output", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("Voltage (V)")
    axes.legend(loc="upper right", fontsize=7)
    save(plot, folder / "restore.png", source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff spec folder")
    parser.add_argument("run", type=Path, help="folder holding BENCH/CORNER/ run folders")
    parser.add_argument("folder", type=Path, help="where the PNG files go")
    parser.add_argument("--source", required=True, help="run named on each plot")
    arguments = parser.parse_args(argv)
    arguments.folder.mkdir(parents=True, exist_ok=True)
    try:
        gain_plot(arguments.run, arguments.folder, arguments.source)
        noise_plot(arguments.run, arguments.folder, arguments.source)
        thd_plot(arguments.run, arguments.folder, arguments.source)
        restore_plot(arguments.run, arguments.folder, arguments.source)
    except (raw.RawError, RecordError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
