#!/usr/bin/env python3
"""Plots of the model's sweeps in doc/, from the tables of make sweeps."""

import sys
from pathlib import Path

import numpy as np

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    sys.exit("plots: matplotlib is not installed for this python3 (python3 -m pip install matplotlib)")

ROOT = Path(__file__).resolve().parents[1]
SWEEPS = ROOT / "build" / "sweeps"
DOC = ROOT / "doc"
CORNERS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:cyan", "ff_cold": "tab:green"}
BAND = (2.40, 2.484)


def table(name):
    path = SWEEPS / name
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run make sweeps first")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    header = lines[0].split()
    values = np.array([line.split() for line in lines[1:]], dtype=float)
    if values.ndim != 2 or values.shape[1] != len(header) or not np.all(np.isfinite(values)):
        sys.exit(f"plots: {path} is garbled")
    return dict(zip(header, values.T))


def band_panels(path, panels, title):
    figure, axes = plt.subplots(1, len(panels), figsize=(9, 2.8), constrained_layout=True)
    for corner, colour in CORNERS.items():
        data = table(f"band_{corner}.txt")
        for axis, (column, label) in zip(axes, panels):
            axis.plot(data["frequency_ghz"], data[column], color=colour, linewidth=1.2, label=corner)
            axis.plot(data["frequency_ghz"], data[f"transistor_{column}"], color=colour, linewidth=0.8, linestyle=":")
    for axis, (_, label) in zip(axes, panels):
        axis.axvspan(*BAND, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(linewidth=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def compression(path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 2.8), constrained_layout=True)
    for corner, colour in CORNERS.items():
        model = table(f"compression_{corner}.txt")
        transistor = table(f"compression_transistor_{corner}.txt")
        for axis, column in zip(axes, ("gain_db", "pout_dbm")):
            axis.plot(model["pin_dbm"], model[column], color=colour, linewidth=1.2, label=corner)
            axis.plot(transistor["pin_dbm"], transistor[column], color=colour, marker="o", markersize=3.5,
                      linestyle="none")
    for axis, label in zip(axes, ("TX gain (dB)", "output power (dBm)")):
        axis.axvline(20, color="0.5", linewidth=0.6)
        axis.set_xlabel("available input power at the TX port (dBm)")
        axis.set_ylabel(label)
        axis.grid(linewidth=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle("TX compression at 2.44 GHz: model (lines), transistors (points)", fontsize=9)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    band_panels(DOC / "model_rx.png", [("rx_gain_db", "RX gain (dB)"), ("nf_db", "noise figure (dB)"),
                                       ("s11_db", "S11 (dB)")], "RX mode: model (lines), transistors (dotted)")
    band_panels(DOC / "model_tx.png", [("tx_loss_db", "TX loss (dB)"), ("tx_isolation_db", "TX port to LNA gate (dB)"),
                                       ("rx_tx_isolation_db", "RX: antenna to PA port (dB)")],
                "TX loss and isolations: model (lines), transistors (dotted)")
    compression(DOC / "model_compression.png")
    for name in ("model_rx.png", "model_tx.png", "model_compression.png"):
        print(f"{DOC / name}: {(DOC / name).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
