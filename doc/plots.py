#!/usr/bin/env python3
"""Datasheet plots from the run folders of the line, loop and model benches.

    python3 doc/plots.py tuning tt TT_DIR/tuning.csv ss SS_DIR/tuning.csv ff FF_DIR/tuning.csv doc/tuning.png
    python3 doc/plots.py lock LOOP_TT_DIR doc/lock_tt.png
    python3 doc/plots.py noise RUN_DIR/model_psd.csv doc/phase_noise_tt.png
"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_tuning(csv_path):
    bands = {}
    with open(csv_path) as handle:
        for row in csv.DictReader(handle):
            bands.setdefault(int(row["band"]), []).append((int(row["fine"]), float(row["freq_mhz"])))
    if not bands:
        raise SystemExit(f"{csv_path}: no tuning points")
    return bands


def tuning(corner_csvs, png_path):
    """Tuning curves of every band at each corner, side by side."""
    figure, panels = plt.subplots(1, len(corner_csvs), figsize=(3.1 * len(corner_csvs), 3.6),
                                  dpi=100, sharey=True)
    for axes, (corner, csv_path) in zip(panels, corner_csvs):
        bands = read_tuning(csv_path)
        for band in sorted(bands):
            points = sorted(bands[band])
            axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", markersize=3,
                      linewidth=1, label=f"band {band}" if band in (0, 15) else None)
        axes.axhspan(540, 740, color="0.9", zorder=0, label="540-740 MHz")
        axes.axhline(640, color="k", linewidth=0.6, linestyle="--", label="640 MHz")
        axes.set_xlabel("fine code F")
        axes.set_title(corner, fontsize=10)
    panels[0].set_ylabel("output frequency (MHz)")
    panels[-1].legend(fontsize=7, loc="upper right")
    figure.suptitle("Line tuning, schematic (line bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path)


def read_logic(path, start_ns=0.0):
    """F at each clk_div edge from start_ns (the reset value before the presets load is left out)."""
    times, codes = [], []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0][0].isdigit() and float(words[0]) >= start_ns:
                times.append(float(words[0]))
                codes.append(int(words[2]) + int(words[3]) / 16)
    if not times:
        raise SystemExit(f"{path}: no clk_div edges")
    return times, codes


def read_columns(path, *names):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in names):
        raise SystemExit(f"{path}: no {', '.join(names)}")
    return [[float(row[name]) for row in rows] for name in names]


def lock(run_dir, png_path):
    """The loop bench's two runs at one corner: the settle run (behavioural line and div8) and the
    transistor run, F and e at each window, with the model's step response beside the latter."""
    figure, ((settle_f, tran_f), (settle_e, tran_e)) = plt.subplots(
        2, 2, figsize=(8, 4.6), dpi=100, sharex="col")
    t_ref, e = read_columns(f"{run_dir}/settle/settle_e.csv", "t_ref_ns", "e_ps")
    times, codes = read_logic(f"{run_dir}/settle/mdll_logic.log", t_ref[0] - 12.5)
    settle_f.step(times, codes, where="post", linewidth=1)
    settle_f.set_title("settle run (behavioural line and div8)", fontsize=9)
    settle_f.set_ylabel("fine code F")
    settle_e.plot(t_ref, e, marker=".", linewidth=0.8)
    settle_e.set_ylabel("e = t_own - t_ref (ps)")
    settle_e.set_xlabel("time (ns)")
    t_ref, e, locked = read_columns(f"{run_dir}/windows.csv", "t_ref_ns", "e_ps", "locked")
    times, codes = read_logic(f"{run_dir}/mdll_logic.log", t_ref[0] - 12.5)
    tran_f.step(times, codes, where="post", linewidth=1, label="transistor run")
    tran_f.set_title("transistor run (whole deck), warm start", fontsize=9)
    tran_e.plot(t_ref, e, marker=".", linewidth=0.8, label="transistor run")
    flagged = [t for t, flag in zip(t_ref, locked) if flag]
    if flagged:
        for axes in (tran_f, tran_e):
            axes.axvspan(flagged[0], t_ref[-1], color="0.92", zorder=0)
    # the model's step response from its own lock, by window from the transistor run's first
    _, model_e = read_columns(f"{run_dir}/model_step.csv", "t_ref_ns", "e_ps")
    count = min(len(model_e), len(t_ref))
    tran_e.plot(t_ref[:count], model_e[:count], marker="x", markersize=3, linewidth=0.6,
                label="model, same step")
    tran_e.set_xlabel("time (ns); shaded: lock flag set")
    tran_e.legend(fontsize=7)
    for axes in (settle_e, tran_e):
        axes.axhline(0, color="k", linewidth=0.5)
    figure.suptitle("Closed loop at tt, schematic (loop bench)", fontsize=10)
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
    if len(sys.argv) >= 4 and sys.argv[1] == "tuning" and len(sys.argv) % 2 == 1:
        pairs = sys.argv[2:-1]
        tuning(list(zip(pairs[0::2], pairs[1::2])), sys.argv[-1])
    elif len(sys.argv) == 4 and sys.argv[1] in ("lock", "noise"):
        {"lock": lock, "noise": noise}[sys.argv[1]](sys.argv[2], sys.argv[3])
    else:
        sys.exit(__doc__)
