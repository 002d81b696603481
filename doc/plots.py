"""Draws the datasheet figures in doc/figures/ from the run folders of signoff/ldo.toml."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from armfast.measure import MeasureError, tian_loop_gain  # noqa: E402
from armfast.waveform import WaveformError, read_wrdata  # noqa: E402

OUT = Path(__file__).resolve().parent / "figures"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (8, 3)
DPI = 100


class PlotError(RuntimeError):
    pass


class Runs:
    """Run folders of each bench, from the default root or the one given for that bench."""

    def __init__(self, root, overrides):
        self.root = Path(root)
        self.overrides = {bench: Path(path) for bench, path in overrides.items()}

    def root_of(self, bench):
        return self.overrides.get(bench, self.root)

    def folder(self, bench, name):
        folder = self.root_of(bench) / bench / name
        if not folder.is_dir():
            raise PlotError(f"{folder}: no run folder")
        return folder

    def read(self, bench, name, file, vectors, span):
        """Vectors of one wrdata file, whose scale must cover span (a truncated run does not)."""
        path = self.folder(bench, name) / file
        data = read_wrdata(path, vectors)
        scale = data[data.scale].real
        if scale[0] > span[0] * (1 + 1e-6) or scale[-1] < span[1] * (1 - 1e-6):
            raise PlotError(f"{path}: {data.scale} runs from {scale[0]:g} to {scale[-1]:g}, "
                            f"the figure needs {span[0]:g} to {span[1]:g}")
        for vector in vectors:
            if not np.all(np.isfinite(data[vector])):
                raise PlotError(f"{path}: {vector} holds a value that is not finite")
        return data

    def source(self, bench, names):
        """Caption text: the netlist of ldo_core in these folders, the run and its corners."""
        netlists = set()
        for name in names:
            cells = self.folder(bench, name) / "cells.spice"
            try:
                lines = cells.read_text().splitlines()
            except OSError as error:
                raise PlotError(f"{cells}: cannot read ({error.strerror})") from error
            # A bench that holds both channels lists ldo_channel2 first.
            titles = [line for line in lines if line.startswith("* ldo_core")]
            if not titles:
                raise PlotError(f"{cells}: no ldo_core title line")
            netlists.add("extracted ldo_core" if "extracted" in titles[0] else "schematic ldo_core")
        if len(netlists) != 1:
            raise PlotError(f"{bench}: the folders mix netlists ({', '.join(sorted(netlists))})")

        run = self.root_of(bench).resolve().parent.name
        if run == "ldo":
            command = "signoff run signoff/ldo.toml"
        elif run.startswith("ldo.sim."):
            command = f"signoff sim signoff/ldo.toml {run[len('ldo.sim.'):]}"
        else:
            raise PlotError(f"{self.root_of(bench)}: not a run folder of signoff/ldo.toml")
        return f"{netlists.pop()}, {command}, corners {', '.join(CORNERS)}"


def finish(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=DPI)
    plt.close(figure)


def load_step(runs):
    note = runs.source("load_step", CORNERS)
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in CORNERS:
        data = runs.read("load_step", corner, "load_step.dat", ["v(vout)"], (0.8e-6, 7.4e-6))
        time = data["time"] * 1e6
        for axis, start in zip(axes, (1.0, 6.1)):
            inside = (time > start - 0.2) & (time < start + 1.3)
            if inside.sum() < 10:
                raise PlotError(f"load_step {corner}: too few points around the edge at {start} us")
            axis.plot(time[inside] - start, data["v(vout)"][inside], color=COLORS[corner], label=corner)
    axes[0].set_title("0.5 to 5 mA in 100 ns", fontsize=9)
    axes[1].set_title("5 to 0.5 mA in 100 ns", fontsize=9)
    axes[0].set_ylabel("VOUT (V)")
    for axis in axes:
        axis.set_xlabel("time after the edge (us)")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=8)
    figure.suptitle("Load steps, " + note, fontsize=8)
    finish(figure, "load_step.png")


def loop(runs):
    loads = ("0.5m", "5m")
    note = runs.source("loop", [f"{corner}_iload_{load}" for corner in CORNERS for load in loads])
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        for load, style in zip(loads, ("--", "-")):
            name = f"{corner}_iload_{load}"
            first = runs.read("loop", name, "loop_v.dat", ["v(vforce)", "i(vprobe)"], (10, 1e9))
            second = runs.read("loop", name, "loop_i.dat", ["v(vforce)", "i(vprobe)"], (10, 1e9))
            gain = tian_loop_gain(first["v(vforce)"], first["i(vprobe)"],
                                  second["v(vforce)"], second["i(vprobe)"])
            frequency = first["frequency"].real

            # Above 1 GHz |T| is near -100 dB and the unwrapped phase jumps on numerical noise
            shown = frequency <= 1e9
            label = f"{corner}, {load[:-1]} mA"
            axes[0].semilogx(frequency[shown], 20 * np.log10(np.abs(gain[shown])), style,
                             color=COLORS[corner], label=label)
            axes[1].semilogx(frequency[shown], np.degrees(np.unwrap(np.angle(gain[shown]))), style,
                             color=COLORS[corner])
    axes[0].axhline(0, color="gray", linewidth=0.8)
    axes[0].set_ylabel("|T| (dB)")
    axes[1].set_ylabel("phase of T (deg)")
    for axis in axes:
        axis.set_xlabel("frequency (Hz)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7, ncol=2)
    figure.suptitle("Loop gain at the VOUT force pin, " + note, fontsize=8)
    finish(figure, "loop.png")


def psrr(runs):
    names = [f"{corner}_iload_5m" for corner in CORNERS]
    note = runs.source("psrr", names)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, name in zip(CORNERS, names):
        data = runs.read("psrr", name, "psrr.dat", ["v(vout)", "v(vin)"], (100, 100e6))
        if np.any(np.abs(data["v(vin)"]) == 0):
            raise PlotError(f"psrr {corner}: v(vin) is zero somewhere")
        rejection = -20 * np.log10(np.abs(data["v(vout)"] / data["v(vin)"]))
        axis.semilogx(data["frequency"].real, rejection, color=COLORS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.suptitle("Supply rejection at 5 mA, VIN to VOUT, " + note, fontsize=8)
    finish(figure, "psrr.png")


def startup(runs):
    names = [f"{corner}_iload_5m" for corner in CORNERS]
    note = runs.source("startup", names)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, name in zip(CORNERS, names):
        data = runs.read("startup", name, "startup.dat", ["v(vout)"], (10e-6, 45e-6))
        axis.plot(data["time"] * 1e6, data["v(vout)"], color=COLORS[corner], label=corner)
    axis.axvline(15, color="gray", linestyle=":")
    axis.set_xlim(10, 45)
    axis.set_xlabel("time (us), EN rises at 15 us")
    axis.set_ylabel("VOUT (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.suptitle("Start-up at 5 mA, " + note, fontsize=8)
    finish(figure, "startup.png")


def integrated_noise(folder):
    log = folder / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise PlotError(f"{log}: cannot read ({error.strerror})") from error
    found = re.findall(r"^vn_uvrms = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{log}: {len(found)} vn_uvrms lines, expected one")
    try:
        return float(found[0])
    except ValueError as error:
        raise PlotError(f"{log}: vn_uvrms {found[0]!r} is not a number") from error


def noise(runs):
    note = runs.source("noise", CORNERS)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = runs.read("noise", corner, "noise_density.dat", ["onoise_spectrum"], (10, 1e6))
        if np.any(data["onoise_spectrum"] <= 0):
            raise PlotError(f"noise {corner}: a density at or below zero")
        total = integrated_noise(runs.folder("noise", corner))
        axis.loglog(data["frequency"], data["onoise_spectrum"] * 1e9, color=COLORS[corner],
                    label=f"{corner}, {total:.0f} uVrms from 10 Hz to 1 MHz")
    axis.axvline(1e5, color="gray", linestyle=":")
    axis.text(1.1e5, axis.get_ylim()[1] * 0.7, "contributors\ngiven at 100 kHz", fontsize=7, va="top")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.suptitle("Output noise density at 5 mA, " + note, fontsize=8)
    finish(figure, "noise.png")


def model(runs):
    note = runs.source("model", CORNERS)
    figure, axes = plt.subplots(1, 3, figsize=SIZE, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for file, label, style in (("transistors.dat", "transistors", "-"), ("model.dat", "Verilog-A model", "--")):
            data = runs.read("model", corner, file, ["v(vout)"], (0.8e-6, 2.4e-6))
            time = data["time"] * 1e6
            inside = (time > 0.8) & (time < 2.4)
            axis.plot(time[inside] - 1.0, data["v(vout)"][inside], style, color=COLORS[corner], label=label)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("time after the edge (us)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("VOUT (V)")
    figure.suptitle("0.5 to 5 mA in 100 ns, model against transistors, " + note, fontsize=8)
    finish(figure, "model.png")


def trim(runs):
    note = runs.source("trim", CORNERS)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = runs.read("trim", corner, "trim.dat", ["v(vout)"], (0.0, 25e-6))
        axis.plot(data["time"] * 1e6, data["v(vout)"], color=COLORS[corner], label=corner)
    axis.set_xlabel("time (us); reset ends at 1.2 us, TRIM asks for +4 at 2.2 us and -4 at 11.2 us")
    axis.set_ylabel("VOUT (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.suptitle("Trim transient at 0.5 mA, CLK 1 MHz, logic at transistor level, " + note, fontsize=8)
    finish(figure, "trim.png")


FIGURES = {"load_step": load_step, "loop": loop, "psrr": psrr, "startup": startup, "noise": noise, "model": model,
           "trim": trim}


def bench_root(text):
    bench, equals, path = text.partition("=")
    if not equals or bench not in FIGURES or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not BENCH=FOLDER, BENCH one of {', '.join(FIGURES)}")
    return bench, path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff/ldo/spec",
                        help="spec folder of the run (default build/signoff/ldo/spec)")
    parser.add_argument("--bench", type=bench_root, action="append", default=[], metavar="BENCH=FOLDER",
                        help="spec folder for one bench, such as noise=build/signoff/ldo.sim.noise/spec")
    parser.add_argument("--only", choices=FIGURES, action="append", help="draw only these figures")
    arguments = parser.parse_args()

    runs = Runs(arguments.root, dict(arguments.bench))
    OUT.mkdir(exist_ok=True)
    failed = []
    for name in arguments.only or FIGURES:
        try:
            FIGURES[name](runs)
        except (PlotError, WaveformError, MeasureError) as error:
            plt.close("all")
            failed.append(f"{name}.png: {error}")
        else:
            print(f"wrote {OUT / name}.png")
    for line in failed:
        print(f"plots: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
