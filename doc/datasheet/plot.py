"""Writes the datasheet's pictures from the run folders of `make datasheet`.

Usage: python3 doc/datasheet/plot.py RUNS [OUT]
"""

import io
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import datasheet
import waveform as wf

CORNERS = [
    ("tt_1p20V_27C", "tt, 1.2 V, 27 C"),
    ("ss_1p08V_m20C", "ss, 1.08 V, -20 C"),
    ("ss_1p08V_85C", "ss, 1.08 V, 85 C"),
    ("ff_1p32V_m20C", "ff, 1.32 V, -20 C"),
]
TYPICAL = "tt_1p20V_27C"
PUSH_CODES = (0, 8, 15)
STARTUP_END = 8e-9
OFFSETS = [10 ** (5 + index / 10) for index in range(31)]
COLOURS = ["black", "tab:blue", "tab:red", "tab:green"]
CODES = list(range(16))


# RUNS

def sweep_run(folder, corner):
    run = datasheet.run_folder(folder, "sweep", corner)
    vdd = datasheet.deck_vdd(os.path.join(run, "run.sp"))
    return vdd, datasheet.sweep_curves(wf.read_wrdata(os.path.join(run, "sweep.dat")), vdd)


def duty_run(folder, corner):
    run = datasheet.run_folder(folder, "duty", corner)
    vdd = datasheet.deck_vdd(os.path.join(run, "header.spice"))
    trim = int(datasheet.read_figure(os.path.join(run, "command.log"), "trim_best"))
    return trim, datasheet.trimmed_duty(wf.read_wrdata(os.path.join(run, "duty_hold.dat")), vdd, trim)


def push_runs(folder):
    """Sweep curves at each supply of the pushing run, in rising supply."""
    spec = os.path.join(folder, "spec", "sweep")
    if not os.path.isdir(spec):
        raise wf.MeasureError(f"no run folder {spec}")
    runs = []
    for name in sorted(os.listdir(spec)):
        vdd, curves = sweep_run(folder, name)
        runs.append((vdd, curves))
    if len(runs) < 3:
        raise wf.MeasureError(f"{spec} holds {len(runs)} supplies")
    return sorted(runs, key=lambda run: run[0])


# PLOTS

def figure(columns=1):
    chart, axes = plt.subplots(1, columns, figsize=(6, 4), dpi=100)
    return chart, axes


def save(chart, out, name):
    # A 64-colour palette keeps each picture near a third of its full-colour size.
    chart.tight_layout()
    buffer = io.BytesIO()
    chart.savefig(buffer, format="png", dpi=100)
    plt.close(chart)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(os.path.join(out, name), optimize=True)


def frequency_plot(sweeps, out):
    chart, axes = figure()
    for colour, (corner, label) in zip(COLOURS, CORNERS):
        curves = sweeps[corner]
        axes.plot(CODES, curves["doubled"], "-o", color=colour, markersize=3, label=f"{label}")
        axes.plot(CODES, curves["ring"], "--s", color=colour, markersize=3)
    axes.axhline(2.4, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("code[3:0]")
    axes.set_ylabel("frequency (GHz)")
    axes.set_yscale("log")
    axes.set_yticks([0.5, 1, 2, 3, 4, 6])
    axes.set_yticklabels(["0.5", "1", "2", "3", "4", "6"])
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_title("doubled (solid) and ring (dashed)", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    save(chart, out, "frequency.png")


def step_plot(sweeps, out):
    chart, (ring_axes, doubled_axes) = figure(2)
    for colour, (corner, label) in zip(COLOURS, CORNERS):
        curves = sweeps[corner]
        for axes, mode in ((ring_axes, "ring"), (doubled_axes, "doubled")):
            steps = [1e3 * step for step in datasheet.code_steps(curves[mode])]
            axes.plot(CODES[1:], steps, "-o", color=colour, markersize=3, label=label)
    for axes, title in ((ring_axes, "ring mode"), (doubled_axes, "doubled mode")):
        axes.set_xlabel("code[3:0] after the step")
        axes.set_title(title, fontsize=10)
        axes.grid(True, alpha=0.3)
    ring_axes.set_ylabel("frequency step per code (MHz)")
    doubled_axes.legend(fontsize=7)
    save(chart, out, "kdco.png")


def duty_plot(sweeps, trimmed, out):
    chart, axes = figure()
    for colour, (corner, label) in zip(COLOURS, CORNERS):
        trim, duty = trimmed[corner]
        axes.plot(CODES, sweeps[corner]["duty"], "--s", color=colour, markersize=3)
        axes.plot(CODES, duty, "-o", color=colour, markersize=3, label=f"{label}, trim {trim}")
    for level in (47, 53):
        axes.axhline(level, color="grey", linewidth=0.8, linestyle=":")
    axes.axhline(50, color="grey", linewidth=0.5)
    axes.set_xlabel("code[3:0], doubled mode")
    axes.set_ylabel("duty of the worse kind of cycle (%)")
    axes.set_title("after trim (solid) and at the reset trim 4 (dashed)", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    save(chart, out, "duty.png")


def power_plot(curves, out):
    chart, axes = figure()
    axes.plot(CODES, curves["power_doubled"], "-o", color="black", markersize=3, label="doubled mode")
    axes.plot(CODES, curves["power_ring"], "--s", color="black", markersize=3, label="ring mode")
    axes.axhline(2.0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylim(0, 2.2)
    axes.set_xlabel("code[3:0]")
    axes.set_ylabel("supply power (mW)")
    axes.set_title("tt, 1.2 V, 27 C, detector off, 50 fF", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    save(chart, out, "power.png")


def push_plot(runs, out):
    chart, axes = figure()
    supplies = [vdd for vdd, _ in runs]
    for colour, code in zip(COLOURS, PUSH_CODES):
        axes.plot(supplies, [curves["doubled"][code] for _, curves in runs], "-o", color=colour, markersize=3, label=f"code {code}, doubled")
        axes.plot(supplies, [curves["ring"][code] for _, curves in runs], "--s", color=colour, markersize=3, label=f"code {code}, ring")
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("tt, 27 C", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, alpha=0.3)
    save(chart, out, "pushing.png")


def startup_plot(folder, out):
    run = datasheet.run_folder(folder, "top", TYPICAL)
    time, supply, clock = datasheet.startup_trace(wf.read_wrdata(os.path.join(run, "top.dat")), STARTUP_END)
    start = datasheet.read_figure(os.path.join(run, "post.log"), "start_ns")
    chart, axes = figure()
    axes.plot(time, clock, color="black", linewidth=0.6, label="clk_out")
    axes.plot(time, supply, color="tab:red", linewidth=1.2, label="vdd")
    powered = next(moment for moment, value in zip(time, supply) if value >= 0.9 * max(supply))
    axes.axvline(powered + start, color="grey", linewidth=0.8, linestyle=":", label=f"settled, {start:.1f} ns after 90% vdd")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("tt, 1.2 V, 27 C, code 8 doubled while the trim logic is in reset", fontsize=10)
    axes.set_ylim(-0.1, 1.55)
    axes.legend(fontsize=8, loc="upper center", ncol=3)
    save(chart, out, "startup.png")


def noise_plot(folder, out):
    run = datasheet.run_folder(folder, "noise", TYPICAL)
    vdd = datasheet.deck_vdd(os.path.join(run, "run.sp"))
    log = os.path.join(run, "run.log")
    chart, (density_axes, noise_axes) = figure(2)
    for colour, code in zip(COLOURS, datasheet.NOISE_CODES):
        frequency, density = datasheet.current_density(wf.read_wrdata(os.path.join(run, f"noise_code{code}.dat")))
        density_axes.loglog(frequency, [1e12 * math.sqrt(value) for value in density], color=colour, label=f"code {code}")
        floor = datasheet.band_average(frequency, density, *datasheet.WHITE_BAND)
        charge = datasheet.read_figure(log, f"node_cap_ff_code{code}") * 1e-15 * vdd
        ring = [datasheet.phase_noise_dbc(offset, floor, charge) for offset in OFFSETS]
        noise_axes.semilogx(OFFSETS, [value + datasheet.DOUBLING_DB for value in ring], "-", color=colour, label=f"code {code}, doubled")
        noise_axes.semilogx(OFFSETS, ring, "--", color=colour, label=f"code {code}, ring")
    density_axes.axvspan(*datasheet.WHITE_BAND, color="grey", alpha=0.2, label="white floor")
    density_axes.set_xlabel("frequency (Hz)")
    density_axes.set_ylabel("stage noise current (pA/rtHz)")
    density_axes.set_title("stage at its switching point", fontsize=9)
    density_axes.grid(True, which="both", alpha=0.3)
    density_axes.legend(fontsize=7)
    noise_axes.set_xlabel("offset (Hz)")
    noise_axes.set_ylabel("L (dBc/Hz), white noise only")
    noise_axes.set_title("estimate", fontsize=9)
    noise_axes.grid(True, which="both", alpha=0.3)
    noise_axes.legend(fontsize=7)
    save(chart, out, "phase_noise.png")


def main(runs, out=os.path.join(ROOT, "doc", "datasheet")):
    try:
        sweeps = {corner: sweep_run(os.path.join(runs, f"sweep_{corner}"), corner)[1] for corner, _ in CORNERS}
        trimmed = {corner: duty_run(os.path.join(runs, f"duty_{corner}"), corner) for corner, _ in CORNERS}
        frequency_plot(sweeps, out)
        step_plot(sweeps, out)
        duty_plot(sweeps, trimmed, out)
        power_plot(sweeps[TYPICAL], out)
        push_plot(push_runs(os.path.join(runs, "push")), out)
        startup_plot(os.path.join(runs, f"top_{TYPICAL}"), out)
        noise_plot(os.path.join(runs, f"noise_{TYPICAL}"), out)
    except (wf.MeasureError, OSError, ValueError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
