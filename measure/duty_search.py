"""The duty bench: the best of the eight trim codes at ring code 8, then that code on all 16 ring codes.

It runs benches/duty.sp twice through ngspice with the corner's header and netlist from signoff.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform as wf
from ngspice_setup import defined_cells, write_spiceinit

CODE_PINS = ["code0", "code1", "code2", "code3"]
TRIM_PINS = ["trim0", "trim1", "trim2"]
SEARCH_CODE = 8
LEAD, DWELL = 6e-9, 8e-9  # lead and dwell in benches/duty.sp
SETTLE = 2.5e-9
TRAN_STEP = "3p"  # 4p stopped with a step too small at both slow corners
SHORTEST_WINDOW = 1.0e-9


# DECK

def levels(counting, held, prefix, bits, vdd):
    """Pulse levels for each bit: a counting bit goes 0 to vdd, a held bit stays at its value."""
    text = []
    for position in range(bits):
        if counting:
            low, high = 0.0, vdd
        else:
            low = high = vdd if (held >> position) & 1 else 0.0
        text.append(f"{prefix}{position}lo={low} {prefix}{position}hi={high}")
    return " ".join(text)


def write_deck(path, template, header, netlist, root, code_levels, trim_levels, stop):
    lines = template.rstrip().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise wf.MeasureError("benches/duty.sp must end with .end")
    # A level that signoff's netlist already holds, drawn and extracted, is not read again.
    drawn = defined_cells(netlist)
    lines = [line for line in lines if not any(line.strip() == f".include $ROOT/spice/{cell}.spice" for cell in drawn)]
    body = "\n".join(lines[1:-1]).replace("$ROOT", root)
    body, code_count = re.subn(r"^\.param c0lo=.*$", f".param {code_levels}", body, flags=re.M)
    body, trim_count = re.subn(r"^\.param t0lo=.*$", f".param {trim_levels}", body, flags=re.M)
    if code_count != 1 or trim_count != 1:
        raise wf.MeasureError("benches/duty.sp lacks its level parameters")
    with open(path, "w") as handle:
        handle.write(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n.tran {TRAN_STEP} {stop:.4g} uic\n.end\n")


def simulate(folder, name, root):
    log = os.path.join(folder, f"{name}.log")
    # The SPICE levels include each other through $ROOT, which ngspice reads from the environment.
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log], cwd=folder, env=dict(os.environ, ROOT=root))
    if result.returncode != 0:
        raise wf.MeasureError(f"ngspice failed on {name}.sp (exit {result.returncode}); see {log}")
    with open(log) as handle:
        text = handle.read()
    if re.search(r"^\s*(Error|error):|simulation\(s\) aborted|doAnalyses:", text, flags=re.M):
        raise wf.MeasureError(f"ngspice reported an error in {log}")
    data = os.path.join(folder, "duty.dat")
    os.replace(data, os.path.join(folder, f"{name}.dat"))
    return wf.read_wrdata(os.path.join(folder, f"{name}.dat"))


# MEASUREMENT

def duty_per_window(columns, vdd, pins, fixed_pins, fixed_value):
    time = wf.column(columns, "time")
    clock = wf.column(columns, "v(clk_out)")
    rising, falling = wf.crossings(time, clock, vdd / 2)
    controls = {name: wf.column(columns, f"v({name})") for name in pins + fixed_pins}
    duty = {}
    for start, end, bits in wf.windows(time, controls, vdd / 2):
        if end - start < SHORTEST_WINDOW:
            continue
        if wf.code_of(bits, fixed_pins) != fixed_value:
            raise wf.MeasureError(f"held input reads {wf.code_of(bits, fixed_pins)}, not {fixed_value}")
        key = wf.code_of(bits, pins)
        if key in duty:
            raise wf.MeasureError(f"input code {key} appears twice")
        # The first window also holds the oscillator's start-up, so it is read from LEAD on.
        duty[key], note = wf.window_duty(time, clock, vdd / 2, rising, falling, max(start, LEAD) + SETTLE, end)
        if note:
            print(f"no whole doubled cycles of each kind at input code {key}: {note}")
    expected = range(1 << len(pins))
    missing = [key for key in expected if key not in duty]
    if missing:
        raise wf.MeasureError(f"no window for input codes {missing}")
    return duty


def best_trim(duty):
    """The trim code whose worst cycle lies nearest 50%; the lower code on a tie."""
    return min(sorted(duty), key=lambda code: abs(duty[code] - 50.0))


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        root = os.getcwd()
        with open(os.path.join(root, "benches", "duty.sp")) as handle:
            template = handle.read()
        write_spiceinit(folder)

        write_deck(os.path.join(folder, "duty_search.sp"), template, header, netlist, root,
                   levels(False, SEARCH_CODE, "c", 4, vdd), levels(True, 0, "t", 3, vdd), LEAD + 8 * DWELL)
        search = duty_per_window(simulate(folder, "duty_search", root), vdd, TRIM_PINS, CODE_PINS, SEARCH_CODE)
        best = best_trim(search)

        write_deck(os.path.join(folder, "duty_hold.sp"), template, header, netlist, root,
                   levels(True, 0, "c", 4, vdd), levels(False, best, "t", 3, vdd), LEAD + 16 * DWELL)
        hold = duty_per_window(simulate(folder, "duty_hold", root), vdd, CODE_PINS, TRIM_PINS, best)

        for code in sorted(search):
            print(f"trim {code}: duty {search[code]:.2f} % at ring code {SEARCH_CODE}")
        for code in sorted(hold):
            print(f"code {code:2d}: duty {hold[code]:.2f} % at trim {best}")
        wf.figure("trim_best", best)
        wf.figure("duty_trim_worst", wf.worst_duty(hold.values()))
    except (wf.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"duty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
