#!/usr/bin/env python3
"""Plots for the datasheet from a run folder of the ring, closed-loop or detector bench.

    python3 doc/plots/plot.py tuning RUN_DIR OUT.png TITLE
    python3 doc/plots/plot.py lock RUN_DIR OUT.png TITLE
    python3 doc/plots/plot.py edges RUN_DIR OUT.png TITLE
    python3 doc/plots/plot.py compare RUN_DIR OUT.png TITLE
    python3 doc/plots/plot.py phase_noise RUN_DIR OUT.png TITLE
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        sys.exit(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, i] for i, name in enumerate(names)}


def tuning(run, out, title):
    table = read(f"{run}/ring_table.txt")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in np.unique(table["band"]):
        rows = table["band"] == band
        axes.plot(table["vctrl_v"][rows], table["f_hz"][rows] / 1e6, color=plt.cm.viridis(band / 63), linewidth=0.8)
    axes.axhspan(500, 800, color="0.9", zorder=0, label="500 to 800 MHz")
    preset = read(f"{run}/ring_preset.txt")["vpreset_v"][0]
    axes.axvline(preset, color="0.4", linewidth=0.6, linestyle="--", label=f"VPRESET {preset:.3f} V")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def crossings(time, values, level):
    above = values >= level
    index = np.where(~above[:-1] & above[1:])[0]
    return time[index] + (level - values[index]) / (values[index + 1] - values[index]) * (time[index + 1] - time[index])


def lock(run, out, title):
    wave = read(f"{run}/loop_wave.txt")
    time = wave["time"]
    level = 0.5 * max(wave["v(ref)"].max(), wave["v(xdut.fb)"].max())
    ref = crossings(time, wave["v(ref)"], level)
    fb = crossings(time, wave["v(xdut.fb)"], level)
    errors = []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        errors.append((nearest - edge) * 1e12)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(ref * 1e9, errors, ".", markersize=2)
    top.set_ylabel("phase error (ps)")
    top.axhline(0, color="0.6", linewidth=0.5)
    bottom.plot(time * 1e9, wave["v(xdut.vctrl)"], linewidth=0.6)
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def edges(run, out, title):
    wave = read(f"{run}/pfdcp_edges.txt")
    fine = read(f"{run}/pfdcp_fine.txt")
    phase = fine["phi_ps"][np.argmin(np.abs(fine["charge_fc"]))]
    time = wave["time_ns"]
    level = 0.5 * wave["ref_v"].max()
    time = (time - crossings(time, wave["ref_v"], level)[0]) * 1e3
    figure, (cells, gates, sources, current) = plt.subplots(4, 1, figsize=(6, 7), dpi=100, sharex=True)
    for name, label in (("ref_v", "REF"), ("fb_v", "FB"), ("up_v", "UP"), ("dn_v", "DN")):
        cells.plot(time, wave[name], linewidth=0.8, label=label)
    cells.set_ylabel("cells (V)")
    for name, label, style in (("up_sw_b_v", "UP_SW_B, UP switch", "-"), ("up_sw_v", "UP_SW, UP dump", "--"),
                               ("dn_sw_v", "DN_SW, DN switch", "-"), ("dn_dump_v", "DN_DUMP, DN dump", "--")):
        gates.plot(time, wave[name], style, linewidth=0.8, label=label)
    gates.axhline(level, color="0.6", linewidth=0.5)
    gates.set_ylabel("pump gates (V)")
    sources.plot(time, wave["up_s1_v"], linewidth=0.8, label="UP_S1")
    sources.plot(time, wave["dn_s1_v"], linewidth=0.8, label="DN_S1")
    sources.set_ylabel("source nodes (V)")
    current.plot(time, wave["ictrl_ua"], linewidth=0.8, color="0.2")
    current.axhline(0, color="0.6", linewidth=0.5)
    current.set_ylabel("into VCTRL (uA)")
    current.set_xlabel(f"time from REF at half supply (ps); FB {phase:.1f} ps after REF at the pins")
    for axes, place in ((cells, "upper left"), (gates, "center left"), (sources, "upper left")):
        axes.legend(loc=place, fontsize=7)
    cells.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def transistor_errors(wave_path):
    wave = read(wave_path)
    time = wave["time"]
    level = 0.5 * max(wave["v(ref)"].max(), wave["v(xdut.fb)"].max())
    ref = crossings(time, wave["v(ref)"], level)
    fb = crossings(time, wave["v(xdut.fb)"], level)
    return ref, np.array([(fb[np.argmin(np.abs(fb - edge))] - edge) * 1e12 for edge in ref])


# The loop bench's two transistor runs against the model runs from their states
def compare(run, out, title):
    runs = (("phase step from the freeze", f"{run}/loop_wave.txt", f"{run}/model_phase_errors.txt"),
            ("2% reference frequency step", f"{run}/frequency_step/loop_wave.txt",
             f"{run}/frequency_step/model_errors.txt"))
    figure, panels = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    for axes, (label, wave_path, model_path) in zip(panels, runs):
        ref, errors = transistor_errors(wave_path)
        model = read(model_path)
        first = model["reference_s"][0]
        kept = ref >= first - 0.4e-9
        axes.plot(ref[kept] * 1e9, errors[kept], ".", markersize=2, label="transistors")
        axes.plot(model["reference_s"] * 1e9, model["error_s"] * 1e12, "-", linewidth=0.8, label="model")
        axes.axhline(0, color="0.6", linewidth=0.5)
        axes.set_ylabel("phase error (ps)")
        axes.set_title(label, fontsize=8)
        axes.legend(loc="upper right", fontsize=7)
    panels[1].set_xlabel("time (ns)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def phase_noise(run, out, title):
    table = read(f"{run}/phase_noise.txt")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    offset = table["offset_hz"]
    for name in [name for name in table if name not in ("offset_hz", "total")]:
        axes.semilogx(offset, table[name], linewidth=0.9, label=name)
    axes.semilogx(offset, table["total"], color="k", linewidth=1.4, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", color="0.9", linewidth=0.5)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] not in ("tuning", "lock", "edges", "compare", "phase_noise"):
        sys.exit(__doc__)
    {"tuning": tuning, "lock": lock, "edges": edges, "compare": compare, "phase_noise": phase_noise}[sys.argv[1]](*sys.argv[2:])
