#!/usr/bin/env python3
# Plots for the README from a sign-off run folder
#
# Usage: python3 doc/plots.py RUN_FOLDER   (for example build/signoff/lanepll)
# Writes doc/tuning.png, doc/iq_spread.png, doc/lock_typical.png, doc/settle.png and doc/noise_typical.png. Needs
# matplotlib.
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

run = Path(sys.argv[1])
doc = Path(__file__).parent
measure = doc.parent / "build" / "bin" / "lanemeasure"


def read_table(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return [(int(row[0]), float(row[1]), float(row[2]), float(row[3])) for row in rows]


def read_wrdata(path, names):
    lines = path.read_text().splitlines()
    header = lines[0].split()
    columns = [header.index(name) for name in names]
    values = [[float(line.split()[index]) for index in columns] for line in lines[1:] if line.strip()]
    return list(zip(*values))


def edges(path, column):
    text = subprocess.run([str(measure), "edges", str(path), column, "--threshold", "0.9"],
                          check=True, capture_output=True, text=True).stdout
    return [float(value) for value in text.split()]


# Plot the output frequency of every band over the window at each corner
print("plots: tuning curves")
figure, panels = plt.subplots(1, 3, figsize=(9, 3.4), dpi=100, sharey=True)
for axes, corner in zip(panels, ("typical", "slow", "fast")):
    table = read_table(run / f"spec/tuning/{corner}/tuning.grid")
    for band in range(8):
        points = sorted((vctrl, output / 1e6) for number, vctrl, ring, output in table if number == band and output > 0)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", label=f"band {band}")
    axes.axhspan(300, 400, color="0.9")
    axes.set_xlabel("vctrl (V)")
    axes.set_title(f"{corner}, schematic", fontsize=10)
panels[0].set_ylabel("I output (MHz)")
panels[0].legend(fontsize=6, ncol=2)
figure.tight_layout()
figure.savefig(doc / "tuning.png")


def figures(path):
    values = {}
    for line in path.read_text().splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    return values


# Plot the I/Q phase of every mismatch sample at each corner and ring frequency
print("plots: I/Q spread over samples")
figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
labels = []
for index, (corner, fin) in enumerate((c, f) for c in ("typical", "slow", "fast") for f in ("600000000.0", "800000000.0")):
    folders = sorted((run / "spec/qdiv").glob(f"{corner}_fin_{fin}_sample_*"))
    for offset, folder in enumerate(folders):
        values = figures(folder / "command.log")
        x = index + (offset - (len(folders) - 1) / 2) * 0.06
        axes.plot([x, x], [values["iq_phase_min_deg"], values["iq_phase_max_deg"]], color=f"C{index // 2}", linewidth=2)
    labels.append(f"{corner}\n{float(fin) / 1e6:.0f} MHz")
for limit, style in ((2.5, "-"), (1.5, ":")):
    for sign in (1, -1):
        axes.axhline(90 + sign * limit, color="0.5", linestyle=style, linewidth=0.8)
axes.set_xticks(range(len(labels)))
axes.set_xticklabels(labels, fontsize=7)
axes.set_ylabel("Q after I (deg)")
axes.set_title("I/Q phase at the spine, ten mismatch samples, both orders and skews, schematic", fontsize=9)
figure.tight_layout()
figure.savefig(doc / "iq_spread.png")

# Plot the phase error and vctrl of the transistor loop
print("plots: lock transient")
data = run / "spec/loop/typical/loop.dat"
reference = edges(data, "v(ref)")
feedback = edges(data, "v(fb)")
start = 0.16e-6
pairs = []
for time in reference:
    if time > start:
        nearest = min(feedback, key=lambda edge: abs(edge - time))
        pairs.append((time * 1e6, (time - nearest) * 1e12))
time, vctrl = read_wrdata(data, ["time", "v(vctrl)"])
figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
top.plot([p[0] for p in pairs], [p[1] for p in pairs], marker=".")
top.axhspan(-100, 100, color="0.9")
top.set_ylabel("phase error (ps)")
top.set_title("Transistor loop, typical, N = 14, schematic", fontsize=10)
bottom.plot([t * 1e6 for t in time], vctrl, linewidth=0.5)
bottom.set_xlabel("time (us)")
bottom.set_ylabel("vctrl (V)")
figure.tight_layout()
figure.savefig(doc / "lock_typical.png")


def read_rows(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return [(int(row[0]), float(row[1])) for row in rows]


# Plot the settling runs against the model at every corner
print("plots: settling runs")
figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
for corner, colour in (("typical", "C0"), ("slow", "C1"), ("fast", "C2")):
    folder = run / "spec/settle" / corner
    spice = read_rows(folder / "settle.rows")
    model = read_rows(folder / "model_step.rows")
    axes.plot([c for c, e in spice], [e * 1e12 for c, e in spice], color=colour, label=f"{corner}, transistor PFD and pump")
    axes.plot([c for c, e in model], [e * 1e12 for c, e in model], color=colour, linestyle="--", label=f"{corner}, model")
axes.axhspan(-100, 100, color="0.9")
axes.set_xlabel("reference cycle")
axes.set_ylabel("phase error (ps)")
axes.set_title("Settling run against the loop model, N = 14", fontsize=10)
axes.legend(fontsize=6)
figure.tight_layout()
figure.savefig(doc / "settle.png")

# Plot the output phase noise by source
print("plots: phase noise by source")
lines = (run / "spec/model/typical/noise.table").read_text().splitlines()
names = lines[0].split()
columns = list(zip(*[[float(value) for value in line.split()] for line in lines[1:] if line.strip()]))
figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
for index, name in enumerate(names[1:], start=1):
    axes.semilogx(columns[0], columns[index], label=name.replace("_dbc", ""))
axes.set_xlabel("offset (Hz)")
axes.set_ylabel("phase noise (dBc/Hz)")
axes.set_title("Output phase noise by source, typical, model (estimate)", fontsize=10)
axes.legend(fontsize=7)
figure.tight_layout()
figure.savefig(doc / "noise_typical.png")
print("plots: done")
