import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .linearity import endpoint_deviation
from .provenance import STATE, note

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
RELEASE = 3e-6
SAMPLED_AFTER = 1e-6
SHOWN_NS = 300
FIGURE = (6.0, 3.4)
SIGNOFF_STATE = "build/signoff/majra.source.txt"


def printed(text):
    """Figures that a bench printed as name = number, each once."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = float(value)
    if not found:
        raise ValueError("no figures printed")
    return found


def deviations(log):
    """The eight spread inputs in volts and their codes' deviation from the end-point line."""
    found = printed(Path(log).read_text())
    inputs = np.array([found[f"input_{index}_mv"] for index in range(1, 9)]) / 1e3
    codes = np.array([found[f"code_{index}"] for index in range(1, 9)])
    return inputs, endpoint_deviation(inputs, codes)


def save(figure, target, text):
    """Write the picture with the run that made it, as a footnote and in the PNG's description."""
    figure.text(0.01, 0.005, text, fontsize=5, color="grey", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target, dpi=100, metadata={"Description": text, "Software": None})
    plt.close(figure)


def deviation_plot(run, target, text):
    figure, axes = plt.subplots(figsize=FIGURE)
    for corner in CORNERS:
        inputs, deviation = deviations(run / "spec" / "convert" / corner / "command.log")
        axes.plot(inputs, deviation, "o-", color=COLOURS[corner], label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("deviation from end-point line (LSB)")
    axes.set_title("Calibrated transfer at the eight test inputs, transistors")
    axes.legend()
    save(figure, target, text)


def bias_after_release(path):
    """Bias current against time from power-down release, as a share of its final value."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 100 or not np.all(np.isfinite(data[:, :2])):
        raise ValueError(f"{path} holds no current record")
    time, current = data[:, 0], data[:, 1]
    if time[-1] < RELEASE + 1.5e-6:
        raise ValueError(f"{path} ends before the bias can settle after release")
    final = np.mean(current[time > time[-1] - 0.1e-6])
    after = time >= RELEASE - 0.1e-6
    return time[after] - RELEASE, current[after] / final


def wake_plot(run, target, text):
    figure, axes = plt.subplots(figsize=FIGURE)
    for corner in CORNERS:
        time, share = bias_after_release(run / "spec" / "bias" / corner / "bias_current.txt")
        after = time >= 0
        axes.semilogy(time[after] * 1e9, np.maximum(np.abs(share[after] - 1), 1e-5) * 100, color=COLOURS[corner],
                      label=corner)
    axes.axhline(1, color="black", linestyle="--", linewidth=0.8, label="1%")
    axes.set_xlim(0, SHOWN_NS)
    axes.set_ylim(1e-2, 2e3)
    axes.set_xlabel("time after power-down release (ns)")
    axes.set_ylabel("bias current error (% of final)")
    axes.set_title(f"Bias start-up after power-down, transistors; sampling at {SAMPLED_AFTER * 1e9:.0f} ns", fontsize=10)
    axes.legend(loc="upper right")
    save(figure, target, text)


def histogram_plot(folder, target, text):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for corner in CORNERS:
        data = np.loadtxt(folder / corner / "spec" / "histogram" / corner / "linearity.txt")
        if data.ndim != 2 or data.shape != (1022, 3):
            raise ValueError(f"the {corner} ramp's linearity file holds {data.shape}, not 1022 codes")
        if corner == "tt":
            upper.plot(data[:, 0], data[:, 1], ".", color=COLOURS[corner], markersize=2, label=corner)
        lower.plot(data[:, 0], data[:, 2], color=COLOURS[corner], linewidth=0.8, label=corner)
    upper.set_ylabel("DNL at tt (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title("Model, calibrated: code density of a slow ramp")
    lower.legend(loc="upper right", ncol=3)
    save(figure, target, text)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("signoff", "histogram"):
        raise ValueError("usage: python3 -m majra.curves signoff RUN_FOLDER DOC_FOLDER | histogram RUNS_FOLDER PNG")
    if sys.argv[1] == "signoff":
        run, folder = Path(sys.argv[2]), Path(sys.argv[3])
        text = note(SIGNOFF_STATE, "majra/curves.py (make curves)", run)
        deviation_plot(run, folder / "deviation.png", text)
        wake_plot(run, folder / "wake.png", text)
    else:
        folder = Path(sys.argv[2])
        text = note(folder / "tt" / "spec" / "histogram" / "tt" / STATE, "majra/curves.py (make histogram)", folder)
        histogram_plot(folder, Path(sys.argv[3]), text)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"curves failed: {error}", file=sys.stderr)
        sys.exit(1)
