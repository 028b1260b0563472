import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

from gruvane_measure import MeasureError  # noqa: E402
from gruvane_measure.linearity import inl_dnl  # noqa: E402
from gruvane_measure.spectrum import coherent_bins  # noqa: E402
from passes import logged  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
SEEDS = 10
CYCLES = 163
RATE_MHZ = 250.0
DPI = 80


def logged_line(path, label):
    text = path.read_text(errors="replace")
    found = re.findall(rf"(?m)^{re.escape(label)}\s*(.*)$", text)
    if not found:
        raise MeasureError(f"{path}: no line '{label}'")
    return np.array([float(value) for value in found[-1].split()])


def levels(run):
    found = logged_line(run / "command.log", "transition levels (LSB):")
    if found.size != 31:
        raise MeasureError(f"{run}: {found.size} transition levels")
    return found


def staircase(transitions):
    x = np.concatenate(([-16.5], np.repeat(transitions, 2), [16.5]))
    y = np.repeat(np.arange(32), 2)
    return x, y


# transfer, dnl and inl over the ten seeds, each corner
def linearity(signoff, out):
    folder = signoff / "spec" / "linearity"
    figure, axes = plt.subplots(3, 3, figsize=(9.6, 7.2), sharex="row", sharey="row")
    for column, corner in enumerate(CORNERS):
        for seed in range(1, SEEDS + 1):
            transitions = levels(folder / f"{corner}_sample_{seed}")
            inl, dnl = inl_dnl(transitions, 1.0)
            axes[0, column].plot(*staircase(transitions), color="lightsteelblue", linewidth=0.8)
            axes[1, column].plot(np.arange(1, 31) + 0.5, dnl, color="lightsteelblue", linewidth=0.8)
            axes[2, column].plot(np.arange(1, 32), inl, color="lightsteelblue", linewidth=0.8)
        nominal = levels(folder / corner)
        axes[0, column].plot(*staircase(nominal), color="black", linewidth=1.2)
        axes[0, column].plot(*staircase(np.arange(1, 32) - 16.0), color="tab:red", linewidth=0.8, linestyle="--")
        axes[0, column].set_xlim(9.5, 16.5)
        axes[0, column].set_ylim(24.5, 31.5)
        inl, dnl = inl_dnl(nominal, 1.0)
        axes[1, column].plot(np.arange(1, 31) + 0.5, dnl, color="black", linewidth=1.2)
        axes[2, column].plot(np.arange(1, 32), inl, color="black", linewidth=1.2)
        for row, limit in ((1, 0.7), (2, 0.6)):
            for sign in (-1, 1):
                axes[row, column].axhline(sign * limit, color="tab:red", linewidth=0.8, linestyle="--")
        axes[0, column].set_title(corner)
        axes[2, column].set_xlabel("transition")
    for column in range(3):
        axes[0, column].set_xlabel("array input, top edge (LSB)")
    axes[0, 0].set_ylabel("code")
    axes[1, 0].set_ylabel("DNL (LSB)")
    axes[2, 0].set_ylabel("INL (LSB)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "linearity.png", dpi=DPI)
    plt.close(figure)


# model record at typical
def spectrum(signoff, out):
    run = signoff / "spec" / "model" / "typical"
    codes = np.loadtxt(run / "sine0.txt")[:, 2]
    power = coherent_bins(codes, CYCLES)
    level = 10 * np.log10(np.maximum(power, 1e-20) / power[CYCLES])
    level[0] = np.nan
    frequency = np.arange(power.size) / codes.size * RATE_MHZ
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(frequency, level, color="tab:blue", linewidth=0.7)
    axis.set_ylim(-90, 5)
    axis.set_xlim(0, RATE_MHZ / 2)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    sndr = logged((run / "command.log").read_text(errors="replace"), "sndr_db")
    axis.set_title(f"model, typical, 1024 points, SNDR {sndr:.1f} dB")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=DPI)
    plt.close(figure)


# sndr against input frequency, each corner
def bandwidth(signoff, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        path = signoff / "spec" / "model" / corner / "command.log"
        text = path.read_text(errors="replace")
        found = re.findall(r"(?m)^erbw points \(MHz, dB\):\s*(.*)$", text)
        if not found:
            raise MeasureError(f"{path}: no line of erbw points")
        points = np.array([[float(value) for value in pair.split(":")] for pair in found[-1].split()])
        axis.plot(points[:, 0], points[:, 1], marker="o", markersize=3, linewidth=1,
                  label=f"{corner}, ERBW {logged(text, 'erbw_mhz'):.0f} MHz")
    axis.axhline(28, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("model, 1024 points, -0.5 dBFS, undersampled above 125 MHz")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_bandwidth.png", dpi=DPI)
    plt.close(figure)


def main():
    signoff, out = Path(sys.argv[1]), Path(sys.argv[2])
    linearity(signoff, out)
    spectrum(signoff, out)
    bandwidth(signoff, out)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
