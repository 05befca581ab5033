"""Figures of the sweep bench: frequency per code in both modes, power and untrimmed duty."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform as wf

CODE_PINS = ["code0", "code1", "code2", "code3"]
SETTLE = 1.0e-9
# The first doubled window follows a change of mode and a jump from code 15 to code 0 at once.
SETTLE_AFTER_MODE_CHANGE = 2.5e-9
SHORTEST_WINDOW = 1.0e-9
LEAD = 6.0e-9  # must equal lead in benches/sweep.sp


def code_windows(columns, vdd):
    time = wf.column(columns, "time")
    controls = {name: wf.column(columns, f"v({name})") for name in CODE_PINS + ["dbl"]}
    spans = [span for span in wf.windows(time, controls, vdd / 2) if span[1] - span[0] >= SHORTEST_WINDOW]
    table = {}
    for start, end, bits in spans:
        key = (int(bits["dbl"]), wf.code_of(bits, CODE_PINS))
        if key in table:
            raise wf.MeasureError(f"mode {key[0]} code {key[1]} appears twice")
        table[key] = (start, end)
    missing = [(mode, code) for mode in (0, 1) for code in range(16) if (mode, code) not in table]
    if missing:
        raise wf.MeasureError(f"no window for (mode, code) {missing}")
    return table


def measure(columns, vdd):
    time = wf.column(columns, "time")
    clock = wf.column(columns, "v(clk_out)")
    rising, falling = wf.crossings(time, clock, vdd / 2)
    table = code_windows(columns, vdd)

    frequency = {}
    duty = {}
    broken = []
    for (mode, code), (window_start, end) in table.items():
        start = window_start + (SETTLE_AFTER_MODE_CHANGE - SETTLE if (mode, code) == (1, 0) else 0.0)
        # The first window also holds the oscillator's start-up, so it is read from LEAD on.
        start = max(start, LEAD)
        if mode == 0:
            try:
                frequency[mode, code] = wf.frequency(wf.cycles(rising, falling, start + SETTLE, end))
            except wf.MeasureError as error:
                raise wf.MeasureError(f"ring mode, code {code}: {error}") from None
            continue
        # The 5 ns dwell leaves only three or four doubled cycles at code 15 at the slow corners, so a
        # kind may be averaged over one cycle here.
        duty[code], note = wf.window_duty(time, clock, vdd / 2, rising, falling, start + SETTLE, end, minimum=1)
        if note:
            # A doubled output that loses pulses is a result too: its frequency is the count of
            # rising edges over the window.
            edges = [moment for moment in rising if start + SETTLE <= moment <= end]
            frequency[mode, code] = len(edges) / (end - start - SETTLE)
            broken.append(f"doubled code {code}: {note}")
        else:
            frequency[mode, code] = wf.frequency(wf.cycles(rising, falling, start + SETTLE, end), pairs=True)

    ring = [frequency[0, code] for code in range(16)]
    doubled = [frequency[1, code] for code in range(16)]

    start, end = table[1, 0]
    current = [-value for value in wf.column(columns, "i(vmacro)")]
    power = vdd * wf.average(time, current, start + SETTLE, end)

    return {
        "f_dbl_max": max(doubled) / 1e9,
        "ring_ratio": max(ring) / min(ring),
        "ring_reversals": wf.reversals(ring),
        "dbl_reversals": wf.reversals(doubled),
        "power_mw": power * 1e3,
        "duty_untrim_worst": wf.worst_duty(duty.values()),
    }, ring, doubled, duty, broken


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures, ring, doubled, duty, broken = measure(wf.read_wrdata(os.path.join(folder, "sweep.dat")), vdd)
        for line in broken:
            print(f"no whole doubled cycles of each kind at {line}")
        for code in range(16):
            print(f"code {code:2d}: ring {ring[code] / 1e9:.4f} GHz, doubled {doubled[code] / 1e9:.4f} GHz, duty {duty[code]:.2f} %")
        for name, value in figures.items():
            wf.figure(name, value)
    except (wf.MeasureError, KeyError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
