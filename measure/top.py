"""Figures of the top bench: start-up, the search's result and duty over the 16 doubled codes."""

import math
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform as wf

CODE_PINS = ["code0", "code1", "code2", "code3"]
TRIM_PINS = ["trim0", "trim1", "trim2"]
SETTLE = 2.5e-9
SHORTEST_WINDOW = 1.0e-9
STEADY_CYCLES = 8
STEADY_SPREAD = 0.10
CARRY_CODES = (7, 8)
STEADY_SPAN = 5.0e-9


def start_time(time, supply, rising, vdd):
    """First rising clk_out edge after which STEADY_CYCLES spans of two cycles lie within 10% of their median.

    Two doubled cycles make one ring period, so the test follows the ring and not the
    difference between the two kinds of doubled cycle.
    """
    powered = next((moment for moment, value in zip(time, supply) if value >= 0.9 * vdd), None)
    if powered is None:
        raise wf.MeasureError("the supply never reaches 90%")
    edges = [moment for moment in rising if moment >= powered]
    for index in range(len(edges) - STEADY_CYCLES - 2):
        periods = [edges[index + offset + 2] - edges[index + offset] for offset in range(STEADY_CYCLES)]
        middle = statistics.median(periods)
        if all(abs(period - middle) <= STEADY_SPREAD * middle for period in periods):
            return edges[index] - powered, edges[index]
    raise wf.MeasureError("clk_out never settles after the supply ramp")


def settled_part(window, change):
    """The settled span of a window on one side of a change: its last or first STEADY_SPAN."""
    start, end, bits = window
    if end <= change:
        return max(start + SETTLE, end - STEADY_SPAN), end, bits
    return start + SETTLE, min(end, start + SETTLE + STEADY_SPAN), bits


def pulse_and_period(time, clock, level, span):
    start, end, _ = span
    rising, _ = wf.crossings(time, clock, level)
    edges = [moment for moment in rising if start <= moment <= end]
    widths = wf.pulses(time, clock, level, start=start, end=end)
    if not widths or len(edges) < 3:
        raise wf.MeasureError(f"no steady clk_out between {start:.4e} and {end:.4e} s")
    return min(widths), (edges[-1] - edges[0]) / (len(edges) - 1)


def handover(time, clock, vdd, control_windows, changes):
    """Narrowest clk_out pulse across each change of dbl over the doubled mode's narrowest steady
    pulse at the code in force after the change.

    Where the change is to ring mode, that pulse is the doubled window's narrowest share of its
    period before the change, taken on half the ring period after it.
    """
    level = vdd / 2
    long_windows = [window for window in control_windows if window[1] - window[0] >= SHORTEST_WINDOW]
    rising, falling = wf.crossings(time, clock, level)
    edges = sorted(rising + falling)
    ratios = []
    for change in changes:
        before = [window for window in long_windows if window[1] <= change + SHORTEST_WINDOW / 10]
        after = [window for window in long_windows if window[0] >= change - SHORTEST_WINDOW / 10]
        last_edge = [moment for moment in edges if moment < change]
        if not before or not after or not last_edge:
            raise wf.MeasureError(f"no steady window on both sides of the change of dbl at {change:.4e} s")
        before_span, after_span = settled_part(before[-1], change), settled_part(after[0], change)
        if after_span[2]["dbl"]:
            steady, _ = pulse_and_period(time, clock, level, after_span)
        else:
            narrowest, doubled_period = pulse_and_period(time, clock, level, before_span)
            _, ring_period = pulse_and_period(time, clock, level, after_span)
            steady = narrowest / doubled_period * ring_period / 2
        across = wf.pulses(time, clock, level, start=last_edge[-1], end=change + SETTLE)
        if not across:
            raise wf.MeasureError(f"no clk_out pulse across the change of dbl at {change:.4e} s")
        ratios.append((min(across) / steady, min(across)))
    if not ratios:
        raise wf.MeasureError("dbl never changes after start-up")
    return min(ratios)


def measure(columns, vdd):
    time = wf.column(columns, "time")
    clock = wf.column(columns, "v(clk_out)")
    rising, falling = wf.crossings(time, clock, vdd / 2)

    start, settled_at = start_time(time, wf.column(columns, "v(vdd)"), rising, vdd)

    released = wf.crossings(time, wf.column(columns, "v(rst_n)"), vdd / 2)[0]
    finished = wf.crossings(time, wf.column(columns, "v(done)"), vdd / 2)[0]
    if not released or not finished:
        raise wf.MeasureError("reset is never released or the search never finishes")
    reference = wf.crossings(time, wf.column(columns, "v(clk_ref)"), vdd / 2)[0]
    reference_period = (reference[-1] - reference[0]) / (len(reference) - 1)
    search_cycles = math.ceil((finished[0] - released[0]) / reference_period - 1e-6)

    trim_code = sum(1 << position for position, name in enumerate(TRIM_PINS) if wf.column(columns, f"v({name})")[-1] > vdd / 2)

    controls = {name: wf.column(columns, f"v({name})") for name in CODE_PINS + ["dbl"]}
    duty = {}
    mean = {}
    broken = []
    for window_start, window_end, bits in wf.windows(time, controls, vdd / 2):
        if window_start < finished[0] or window_end - window_start < SHORTEST_WINDOW or not bits["dbl"]:
            continue
        code = wf.code_of(bits, CODE_PINS)
        if code in duty:
            raise wf.MeasureError(f"doubled code {code} appears twice after the search")
        duty[code], note = wf.window_duty(time, clock, vdd / 2, rising, falling, window_start + SETTLE, window_end)
        if note:
            broken.append(f"doubled code {code}: {note}")
        else:
            kinds = wf.duty_by_kind(wf.cycles(rising, falling, window_start + SETTLE, window_end))
            mean[code] = sum(kinds) / 2
    missing = [code for code in range(16) if code not in duty]
    if missing:
        raise wf.MeasureError(f"no doubled window after the search for codes {missing}")

    widths = wf.pulses(time, clock, vdd / 2, start=settled_at)
    if not widths:
        raise wf.MeasureError("no clk_out pulse after start-up")

    # Before its reset is released the trim logic's outputs are those of a simulated model that has
    # not yet been clocked, so only the changes of dbl after the release count.
    mode = wf.crossings(time, controls["dbl"], vdd / 2)
    changes = sorted(moment for moment in mode[0] + mode[1] if moment > max(settled_at, released[0]))
    ratio, narrowest = handover(time, clock, vdd, wf.windows(time, controls, vdd / 2), changes)

    figures = {
        "duty_worst": wf.worst_duty(duty.values()),
        "start_ns": start * 1e9,
        "trim_code": trim_code,
        "trim_cycles": search_cycles,
        "min_pulse_ps": min(widths) * 1e12,
        "handover_pulse_ps": narrowest * 1e12,
        "handover_ratio": ratio,
    }
    # The top bank bit's step moves both kinds of cycle alike, so it is read on their mean.
    if CARRY_CODES[0] in mean and CARRY_CODES[1] in mean:
        figures["duty_step_7_8"] = mean[CARRY_CODES[1]] - mean[CARRY_CODES[0]]
    else:
        broken.append("codes 7 and 8: no duty step, since one of them has no whole cycles of each kind")
    return figures, duty, broken


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures, duty, broken = measure(wf.read_wrdata(os.path.join(folder, "top.dat")), vdd)
        for line in broken:
            print(f"no whole doubled cycles of each kind at {line}")
        for code in range(16):
            print(f"code {code:2d}: duty {duty[code]:.2f} %")
        for name, value in figures.items():
            wf.figure(name, value)
    except (wf.MeasureError, KeyError, ValueError) as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
