"""Draws the datasheet figures from the run folders of `signoff run signoff/ldo.toml`.

Usage: python3 doc/plots.py [RUN_ROOT]   (default build/signoff/ldo/spec)
Writes doc/figures/load_step.png, loop.png and startup.png.
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from armfast.measure import tian_loop_gain  # noqa: E402
from armfast.waveform import read_wrdata  # noqa: E402

ROOT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ldo/spec")
OUT = Path(__file__).resolve().parent / "figures"
CORNERS = ("tt", "ss_cold", "ff_hot")
NOTE = "extracted ldo_core, signoff run signoff/ldo.toml"


def load_step():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for corner in CORNERS:
        data = read_wrdata(ROOT / "load_step" / corner / "load_step.dat", ["v(vout)"])
        time = data["time"] * 1e6
        for axis, start in zip(axes, (1.0, 6.1)):
            inside = (time > start - 0.2) & (time < start + 1.3)
            axis.plot(time[inside] - start, data["v(vout)"][inside], label=corner)
    axes[0].set_title("0.5 to 5 mA in 100 ns")
    axes[1].set_title("5 to 0.5 mA in 100 ns")
    axes[0].set_ylabel("VOUT (V)")
    for axis in axes:
        axis.set_xlabel("time after the edge (us)")
        axis.grid(alpha=0.3)
    axes[1].legend()
    figure.suptitle(NOTE, fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "load_step.png", dpi=80)


def loop():
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner in CORNERS:
        for load in ("0.5m", "5m"):
            folder = ROOT / "loop" / f"{corner}_iload_{load}"
            first = read_wrdata(folder / "loop_v.dat", ["v(vforce)", "i(vprobe)"])
            second = read_wrdata(folder / "loop_i.dat", ["v(vforce)", "i(vprobe)"])
            gain = tian_loop_gain(first["v(vforce)"], first["i(vprobe)"],
                                  second["v(vforce)"], second["i(vprobe)"])
            frequency = first["frequency"].real
            axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{corner} {load}A")
            axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    axes[0].set_ylabel("|T| (dB)")
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=7, ncol=2)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle("Loop gain at the VOUT force pin, " + NOTE, fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "loop.png", dpi=80)


def startup():
    figure, axis = plt.subplots(figsize=(7, 3))
    for corner in CORNERS:
        data = read_wrdata(ROOT / "startup" / f"{corner}_iload_5m" / "startup.dat", ["v(vout)"])
        axis.plot(data["time"] * 1e6, data["v(vout)"], label=corner)
    axis.axvline(15, color="gray", linestyle=":")
    axis.set_xlabel("time (us), EN rises at 15 us")
    axis.set_ylabel("VOUT (V)")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.suptitle("Start-up at 5 mA, " + NOTE, fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "startup.png", dpi=80)


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    load_step()
    loop()
    startup()
