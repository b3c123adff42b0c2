#!/usr/bin/env python3
"""Datasheet plots from the run folders of the line, loop and model benches.

    python3 doc/plots.py tuning RUN_DIR/tuning.csv doc/tuning_tt.png
    python3 doc/plots.py lock RUN_DIR doc/lock_tt.png
    python3 doc/plots.py noise RUN_DIR/model_psd.csv doc/phase_noise_tt.png
"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def tuning(csv_path, png_path, title="Line tuning, tt, schematic (line bench)"):
    bands = {}
    with open(csv_path) as handle:
        for row in csv.DictReader(handle):
            bands.setdefault(int(row["band"]), []).append((int(row["fine"]), float(row["freq_mhz"])))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for band in sorted(bands):
        points = sorted(bands[band])
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", linewidth=1,
                  label=f"band {band}" if band in (0, 15) else None)
    axes.axhspan(540, 740, color="0.9", zorder=0, label="540-740 MHz")
    axes.axhline(640, color="k", linewidth=0.6, linestyle="--", label="640 MHz")
    axes.set_xlabel("fine code F")
    axes.set_ylabel("output frequency (MHz)")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(png_path)


def lock(run_dir, png_path):
    times, codes, errors = [], [], []
    with open(f"{run_dir}/mdll_logic.log") as handle:
        for line in handle:
            words = line.split()
            if words and words[0][0].isdigit():
                times.append(float(words[0]))
                codes.append(int(words[2]) + int(words[3]) / 16)
    edge_times, edge_errors = [], []
    with open(f"{run_dir}/e_per_cycle.csv") as handle:
        for row in csv.DictReader(handle):
            error = float(row["e_ps"])
            if abs(error) < 400:
                edge_times.append(float(row["t_ref_ns"]))
                edge_errors.append(error)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    top.step(times, codes, where="post", linewidth=1)
    top.set_ylabel("fine code F")
    top.set_title("Closed loop, transistor run from park, tt, schematic (loop bench)", fontsize=10)
    bottom.plot(edge_times, edge_errors, marker=".", linewidth=0.8)
    bottom.axhline(0, color="k", linewidth=0.5)
    bottom.set_ylabel("e = t_own - t_ref (ps)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(png_path)


def noise(csv_path, png_path):
    """Phase noise of ph0 by source from the model's TIE spectra, L(f) = (2 pi f0)^2 S_TIE / 2."""
    import math
    columns = {}
    with open(csv_path) as handle:
        for row in csv.DictReader(handle):
            for name, value in row.items():
                columns.setdefault(name, []).append(float(value))
    f0 = 640e6
    frequency = columns.pop("f_hz")
    # mean of the bins in bands of a tenth of a decade
    bands = {}
    for k, f in enumerate(frequency):
        if 1e5 <= f <= 4e7:
            bands.setdefault(int(10 * math.log10(f)), []).append(k)
    centres = [10 ** ((band + 0.5) / 10) for band in sorted(bands)]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, values in columns.items():
        level = []
        for band in sorted(bands):
            mean = sum(values[k] for k in bands[band]) / len(bands[band])
            level.append(10 * math.log10(max((2 * math.pi * f0) ** 2 * mean * 1e-24 / 2, 1e-20)))
        axes.semilogx(centres, level, linewidth=1 if name != "total" else 1.8, label=name)
    axes.set_ylim(bottom=-180)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise of ph0 by source, tt: estimate from simulated sensitivities (model)",
                   fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("tuning", "lock", "noise"):
        sys.exit(__doc__)
    {"tuning": tuning, "lock": lock, "noise": noise}[sys.argv[1]](sys.argv[2], sys.argv[3])
