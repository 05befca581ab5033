"""Curves of the datasheet from signoff's run folders, and the phase-noise estimate of the ring.

As the noise bench's post script it prints the estimate's figures from the run's own folder.
"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import duty_search
import sweep
import waveform as wf

CODES = range(16)
NOISE_CODES = (0, 15)
RING_STAGES = 3
# The constant of the closed-form ISF that ties a stage's edge rate to its delay, about 0.75 for inverters.
ETA = 0.75
DOUBLING_DB = 20 * math.log10(2)
OFFSET = 1e6
# The white floor of the stage's noise current is read over the ring frequencies at typical, far above
# its flicker corner.
WHITE_BAND = (0.5e9, 2e9)


# RUN FOLDERS

def run_folder(root, bench, corner):
    folder = os.path.join(root, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise wf.MeasureError(f"no run folder {folder}")
    return folder


def read_figure(path, name):
    """The last value printed as 'name = number' in a log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise wf.MeasureError(f"cannot read {path}: {error}") from error
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if not found:
        raise wf.MeasureError(f"{path}: no figure {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise wf.MeasureError(f"{path}: {name} reads {found[-1]!r}") from None
    if not math.isfinite(value):
        raise wf.MeasureError(f"{path}: {name} is not finite")
    return value


def deck_vdd(path):
    """The supply of a run, from the .param lines that signoff writes into its deck, which must agree."""
    try:
        with open(path) as handle:
            found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", handle.read(), flags=re.M | re.I)
    except OSError as error:
        raise wf.MeasureError(f"cannot read {path}: {error}") from error
    try:
        values = {float(value) for value in found}
    except ValueError:
        raise wf.MeasureError(f"{path}: vdd reads {found}") from None
    if len(values) != 1:
        raise wf.MeasureError(f"{path}: vdd is set to {sorted(values)}")
    return values.pop()


# SWEEP

def window_power(columns, vdd):
    """Supply power in mW of each (mode, code) window, settled as for the power row."""
    time = wf.column(columns, "time")
    current = [-value for value in wf.column(columns, "i(vmacro)")]
    power = {}
    for key, (start, end) in sweep.code_windows(columns, vdd).items():
        power[key] = 1e3 * vdd * wf.average(time, current, max(start, sweep.LEAD) + sweep.SETTLE, end)
    return power


def sweep_curves(columns, vdd):
    """Frequency in GHz of each mode, untrimmed duty in % and power in mW, each a list over the 16 codes."""
    _, ring, doubled, duty, broken = sweep.measure(columns, vdd)
    power = window_power(columns, vdd)
    return {
        "ring": [value / 1e9 for value in ring],
        "doubled": [value / 1e9 for value in doubled],
        "duty": [duty[code] for code in CODES],
        "power_ring": [power[0, code] for code in CODES],
        "power_doubled": [power[1, code] for code in CODES],
        "broken": broken,
    }


def code_steps(frequencies):
    """Frequency change from each code to the next; negative while the frequency falls with code."""
    if len(frequencies) < 2:
        raise wf.MeasureError("a step needs two codes")
    return [later - earlier for earlier, later in zip(frequencies, frequencies[1:])]


# DUTY BENCH

def trimmed_duty(columns, vdd, trim):
    """Duty in % of each ring code with the trim held at the code that the duty bench chose."""
    duty = duty_search.duty_per_window(columns, vdd, duty_search.CODE_PINS, duty_search.TRIM_PINS, trim)
    return [duty[code] for code in CODES]


# START-UP

def startup_trace(columns, end):
    """Time in ns, supply and clk_out from the start of the top bench to end (s)."""
    time = wf.column(columns, "time")
    supply = wf.column(columns, "v(vdd)")
    clock = wf.column(columns, "v(clk_out)")
    if time[-1] < end:
        raise wf.MeasureError(f"the run ends at {time[-1]:.3e} s, before {end:.3e} s")
    count = next(index for index, moment in enumerate(time) if moment >= end) + 1
    return [moment * 1e9 for moment in time[:count]], supply[:count], clock[:count]


# PHASE NOISE

def ring_isf_rms(stages=RING_STAGES, eta=ETA):
    """rms of a ring node's impulse sensitivity function for equal rise and fall edges."""
    return math.sqrt(2 * math.pi ** 2 / (3 * eta ** 3)) / stages ** 1.5


def current_density(columns):
    """Frequency and one-sided noise current density squared (A^2/Hz) of the noise bench's output.

    The bench turns the current into a voltage through a 1 ohm transresistance, so V reads as A.
    """
    frequency = wf.column(columns, "frequency")
    density = wf.column(columns, "onoise_spectrum")
    if any(value <= 0 for value in density):
        raise wf.MeasureError("noise density is not positive")
    return frequency, [value ** 2 for value in density]


def band_average(frequency, density, low, high):
    values = [value for moment, value in zip(frequency, density) if low <= moment <= high]
    if len(values) < 2:
        raise wf.MeasureError(f"fewer than two points between {low:.3g} and {high:.3g} Hz")
    return sum(values) / len(values)


def flicker_corner(frequency, density, floor):
    """Frequency at which the density falls to twice the white floor, interpolated on log scales."""
    if density[0] <= 2 * floor:
        raise wf.MeasureError("the density starts below twice the floor: no flicker corner in the data")
    for index in range(1, len(frequency)):
        if density[index] <= 2 * floor:
            left, right = math.log(density[index - 1]), math.log(density[index])
            fraction = (left - math.log(2 * floor)) / (left - right)
            return math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))
    raise wf.MeasureError("the density never falls to twice the floor")


def phase_noise_dbc(offset, density, charge, isf_rms=None, nodes=RING_STAGES):
    """Single-sideband phase noise in dBc/Hz at offset (Hz) from white noise of density (A^2/Hz) on
    each of nodes equal nodes, each swinging charge (C)."""
    if isf_rms is None:
        isf_rms = ring_isf_rms(nodes)
    if offset <= 0 or density <= 0 or charge <= 0:
        raise wf.MeasureError("offset, density and charge must be positive")
    return 10 * math.log10(nodes * isf_rms ** 2 * density / (2 * charge ** 2 * (2 * math.pi * offset) ** 2))


def noise_estimate(folder, log, vdd):
    """Figures of the noise bench at each code of NOISE_CODES."""
    figures = {}
    for code in NOISE_CODES:
        frequency, density = current_density(wf.read_wrdata(os.path.join(folder, f"noise_code{code}.dat")))
        floor = band_average(frequency, density, *WHITE_BAND)
        capacitance = read_figure(log, f"node_cap_ff_code{code}") * 1e-15
        if capacitance <= 0:
            raise wf.MeasureError(f"node capacitance at code {code} is not positive")
        ring = phase_noise_dbc(OFFSET, floor, capacitance * vdd)
        figures[f"stage_noise_pa_code{code}"] = math.sqrt(floor) * 1e12
        figures[f"flicker_corner_mhz_code{code}"] = flicker_corner(frequency, density, floor) / 1e6
        figures[f"pn_ring_1mhz_code{code}"] = ring
        figures[f"pn_doubled_1mhz_code{code}"] = ring + DOUBLING_DB
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        for name, value in noise_estimate(folder, os.path.join(folder, "run.log"), vdd).items():
            wf.figure(name, value)
    except (wf.MeasureError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
