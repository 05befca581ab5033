import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform as wf
from ngspice_setup import defined_cells, write_spiceinit

CODES = range(16)
TRIMS = range(8)
SEARCH_CODE = 8
REST_TRIM = 4

# CORE RUN SCHEDULE
# Dwells are counted in ring periods at their code, from the chain's stage delay, and start where
# the last control line crosses mid-rail.
EDGE = 50e-12
LEAD_PERIODS = 4.0  # ring start-up from the .ic, at code 0
# A ring period that starts less than about a nanosecond after a change of code at the slow corners
# can still read a few percent off, most of all where a carry moves every line. The one jump of
# eight codes, into the duty readings, takes a period more.
SETTLE_CODE = 0.5e-9
SETTLE_CODE_PERIODS = 0.45
JUMP_PERIODS = 1.0
# A doubled cycle that starts within about half a ring period of a trim change ends on a tracking
# edge that was already under way.
SETTLE_TRIM_PERIODS = 0.6
MODE_PERIODS = 1.5  # lamina_select moves sel within one and a quarter ring periods
# Shortest windows that hold one whole ring period wherever they start: a doubled cycle of each
# kind, two doubled cycles, or one ring cycle by its rising or its falling edges.
DUTY_PERIODS = 1.6
DOUBLED_PERIODS = 1.45
RING_PERIODS = 1.7
GUARD = 0.05e-9  # lines cross mid-rail a little later in one window than in the next
SHORTEST_WINDOW = 0.5e-9
MODE_AGREEMENT = 0.005  # doubled mode against twice the ring frequency
# The step cap is 5 ps at tt_1p20V_27C and 8 ps at the slow corners, where 8 ps moved no duty by
# more than 0.05 points against 5 ps.
STEPS_PER_PERIOD = 100  # time step cap, in ring periods at code 0


# NGSPICE

def write_deck(path, template, header, netlist, fields=None, tran=None):
    """The template with signoff's header and netlist after its title line, its @name@ fields filled,
    and a .tran line where given."""
    lines = template.rstrip().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise wf.MeasureError(f"{os.path.basename(path)}: the template must end with .end")
    body = "\n".join(lines[1:-1])
    for name, value in (fields or {}).items():
        body, count = re.subn(f"@{name}@", value, body)
        if count != 1:
            raise wf.MeasureError(f"{os.path.basename(path)}: field @{name}@ appears {count} times")
    left = re.findall(r"@\w+@", body)
    if left:
        raise wf.MeasureError(f"{os.path.basename(path)}: fields {left} left unfilled")
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    if tran:
        text += f".tran {tran} uic\n"
    with open(path, "w") as handle:
        handle.write(text + ".end\n")


def simulate(folder, name):
    log = os.path.abspath(os.path.join(folder, f"{name}.log"))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log], cwd=folder)
    if result.returncode != 0:
        raise wf.MeasureError(f"ngspice failed on {name}.sp (exit {result.returncode}); see {log}")
    with open(log) as handle:
        text = handle.read()
    if re.search(r"^\s*(Error|error)\b|simulation\(s\) aborted|doAnalyses:|Timestep too small|no such vector", text, flags=re.M):
        raise wf.MeasureError(f"ngspice reported an error in {log}")
    return text


# CHAIN

def stage_delay(columns, vdd):
    """Mean of the n1-to-n2 delays of the first rising and falling edge of n1, in ps."""
    time = wf.column(columns, "time")
    level = vdd / 2
    n1_rise, n1_fall = wf.crossings(time, wf.column(columns, "v(n1)"), level)
    n2_rise, n2_fall = wf.crossings(time, wf.column(columns, "v(n2)"), level)
    if len(n1_rise) != 1 or len(n1_fall) != 1:
        raise wf.MeasureError(f"n1 has {len(n1_rise)} rising and {len(n1_fall)} falling edges, not one each")
    delays = []
    for start, targets in ((n1_rise[0], n2_fall), (n1_fall[0], n2_rise)):
        after = [moment for moment in targets if moment > start]
        if not after:
            raise wf.MeasureError(f"n2 does not follow the n1 edge at {start:.4e} s")
        delays.append(after[0] - start)
    return 1e12 * sum(delays) / 2


# CORE SCHEDULE

def setting(code=SEARCH_CODE, dbl=1, trim=REST_TRIM, half=1):
    return {"code": code, "dbl": dbl, "trim": trim, "half": half}


def schedule(stage_ps):
    """(what, setting, settle, dwell) of each step of the core run: every code in ring mode and in
    doubled mode, then the duty at code 8 for every trim code with the half leg off and on."""
    def period(code):
        return 6e-12 * stage_ps[code]

    steps = []
    for code in CODES:
        settle = LEAD_PERIODS * period(code) if code == CODES[0] else SETTLE_CODE + SETTLE_CODE_PERIODS * period(code)
        steps.append((("frequency", code, 0), setting(code=code, dbl=0), settle, settle + RING_PERIODS * period(code) + GUARD))
    # Doubled mode runs down from code 15, so the change of mode comes at one code.
    for code in reversed(CODES):
        periods = SETTLE_CODE_PERIODS + (MODE_PERIODS if code == CODES[-1] else 0.0)
        settle = SETTLE_CODE + periods * period(code)
        steps.append((("frequency", code, 1), setting(code=code), settle, settle + DOUBLED_PERIODS * period(code) + GUARD))

    for half in (0, 1):
        for trim in TRIMS:
            settle = SETTLE_TRIM_PERIODS * period(SEARCH_CODE)
            if not half and not trim:
                settle += SETTLE_CODE + JUMP_PERIODS * period(SEARCH_CODE)
            steps.append((("duty", trim, half), setting(trim=trim, half=half), settle,
                          settle + DUTY_PERIODS * period(SEARCH_CODE) + GUARD))
    return steps


def core_step(stage_ps):
    return f"{6 * stage_ps[CODES[0]] / STEPS_PER_PERIOD:.3g}p"


def pin_levels(entry):
    bits = {f"code{bit}": (entry["code"] >> bit) & 1 for bit in range(4)}
    bits.update({f"trim{bit}": (entry["trim"] >> bit) & 1 for bit in range(3)})
    bits["det_en"] = 1 - entry["half"]
    bits["dbl"] = entry["dbl"]
    return bits


def sources(steps, vdd):
    """PWL points of every pin source, and the run's length."""
    points = {}
    moment = 0.0
    previous = None
    for _, entry, _, dwell in steps:
        levels = pin_levels(entry)
        for pin, bit in levels.items():
            if previous is None:
                points[pin] = [(0.0, bit * vdd)]
            elif bit != previous[pin]:
                points[pin] += [(moment, previous[pin] * vdd), (moment + EDGE, bit * vdd)]
        previous = levels
        moment += dwell
    for pin in points:
        points[pin].append((moment, previous[pin] * vdd))
    text = {pin: " ".join(f"{time:.6g} {value:.4g}" for time, value in pairs) for pin, pairs in points.items()}
    text["vdd"] = f"{vdd:.4g}"
    return text, moment


# CORE MEASUREMENT

def mean_frequency(rising, falling, start, end, edges_per_period):
    """clk_out frequency from whole ring periods between start and end, over rising and falling edges
    alike. A ring period holds one clk_out cycle in ring mode and two in doubled mode."""
    total_time, total_periods = 0.0, 0
    for edges in (rising, falling):
        inside = [moment for moment in edges if start <= moment <= end]
        periods = (len(inside) - 1) // edges_per_period
        if periods > 0:
            total_time += inside[periods * edges_per_period] - inside[0]
            total_periods += periods
    if total_periods == 0:
        raise wf.MeasureError(f"no whole ring period between {start:.4e} and {end:.4e} s")
    return edges_per_period * total_periods / total_time


def read_core(columns, vdd, steps):
    """Duty per trim code and half leg at code 8, and clk_out frequency per code and mode."""
    time = wf.column(columns, "time")
    clock = wf.column(columns, "v(clk_out)")
    level = vdd / 2
    rising, falling = wf.crossings(time, clock, level)
    lines = ["b0", "b1", "b2", "b3", "t0", "t1", "t2", "th", "dbl_buf"]
    controls = {name: wf.column(columns, f"v({name})") for name in lines}
    spans = [span for span in wf.windows(time, controls, level) if span[1] - span[0] >= SHORTEST_WINDOW]
    if len(spans) != len(steps):
        raise wf.MeasureError(f"{len(spans)} settled windows for {len(steps)} steps")

    duty, frequency = {}, {}
    start_of_run = True
    for (start, end, bits), (read, entry, settle, _) in zip(spans, steps):
        seen = {
            "code": wf.code_of(bits, ["b0", "b1", "b2", "b3"]),
            "dbl": int(bits["dbl_buf"]),
            "trim": wf.code_of(bits, ["t0", "t1", "t2"]),
            "half": int(bits["th"]),
        }
        if seen != entry:
            raise wf.MeasureError(f"window at {start:.4e} s holds {seen}, the schedule {entry}")
        # The first window starts with the ring at rest, so its settling counts from zero.
        start = settle if start_of_run else start + settle
        start_of_run = False
        if read[0] == "duty":
            cycle_list = wf.cycles(rising, falling, start, end)
            duty[read[1], read[2]] = wf.worst_duty(wf.duty_by_kind(cycle_list, minimum=1))
        else:
            code, mode = read[1], read[2]
            frequency[code, mode] = mean_frequency(rising, falling, start, end, 2 if mode else 1)
    return duty, frequency


def check_modes(frequency):
    """Doubled mode runs at twice the ring frequency at every code, so a reading that does not is one
    taken before the ring settled."""
    apart = [code for code in CODES if abs(frequency[code, 1] / (2 * frequency[code, 0]) - 1) > MODE_AGREEMENT]
    if apart:
        raise wf.MeasureError(f"doubled mode is not at twice the ring frequency at codes {apart}")


def best_trim(duty_on):
    """The trim code whose duty with the half leg on lies nearest 50%; the lower code on a tie."""
    return min(sorted(duty_on), key=lambda code: abs(duty_on[code] - 50.0))


# MODEL

def write_table(path, stage_ps, duty, offset=0.0):
    with open(path, "w") as handle:
        for code in CODES:
            handle.write(f"stage_ps {code} {stage_ps[code]:.4f}\n")
        for trim in TRIMS:
            for half in (0, 1):
                handle.write(f"duty_pct {trim} {half} {duty[trim, half]:.4f}\n")
        handle.write(f"det_offset_pct {offset:.4g}\n")


def compile_model(root, folder):
    sources = [os.path.join(root, name) for name in ("model/lamina_dco.sv", "rtl/lamina_trim.sv", "model/lamina_model_tb.sv")]
    binary = os.path.join(folder, "lamina_model_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise wf.MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, table, search_only=False):
    command = ["vvp", "-n", binary, f"+lamina_table={table}"] + (["+search_only"] if search_only else [])
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise wf.MeasureError(f"vvp failed (exit {result.returncode}): {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def parse_model(text, search_only=False):
    """The harness's search result, cycles and, unless search_only, clk_out frequency in Hz per code and mode."""
    search = None
    frequency = {}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "lamina_model_tb":
            continue
        try:
            if words[1:2] == ["search"] and len(words) == 4:
                if search is not None:
                    raise wf.MeasureError("two search lines")
                search = (int(words[2]), int(words[3]))
            elif words[1:2] == ["period"] and len(words) == 5:
                code, mode, period = int(words[2]), int(words[3]), float(words[4])
                if code not in CODES or mode not in (0, 1) or (code, mode) in frequency or not period > 0:
                    raise wf.MeasureError(f"bad period line: {line}")
                frequency[code, mode] = 1e12 / period
            elif words[1:] == ["end"]:
                ended = True
            else:
                raise wf.MeasureError(f"unread line: {line}")
        except ValueError:
            raise wf.MeasureError(f"unread line: {line}") from None
    if not ended:
        raise wf.MeasureError("the model run did not reach its end")
    if search is None:
        raise wf.MeasureError("no search line")
    missing = [] if search_only else [(code, mode) for code in CODES for mode in (0, 1) if (code, mode) not in frequency]
    if missing:
        raise wf.MeasureError(f"no model period for (code, mode) {missing}")
    return search, frequency


def frequency_error(model, core):
    """Worst relative error of the model's frequency against the core's, in percent, and where it lies."""
    if set(model) != set(core) or not core:
        raise wf.MeasureError("the model and the core cover different codes")
    errors = {key: 100.0 * abs(model[key] - core[key]) / core[key] for key in core}
    worst = max(sorted(errors), key=lambda key: errors[key])
    return errors[worst], worst, errors


# MAIN

def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        root = os.getcwd()
        missing = {"lamina_core", "lamina_chain"} - defined_cells(netlist)
        if missing:
            raise wf.MeasureError(f"the netlist lacks {sorted(missing)}")
        write_spiceinit(folder)

        # Stage delay from n1 to n2: R1 sees a kit driver's edge and n3 has lost R1's input, so the
        # delay read from R1's input to n3 would not be the running ring's. R2 is driven by a ring
        # stage and loads n2 as in the ring, and the ring's period is six such delays.
        with open(os.path.join(root, "benches", "model_chain.sp")) as handle:
            write_deck(os.path.join(folder, "model_chain.sp"), handle.read(), header, netlist)
        simulate(folder, "model_chain")
        stage_ps = {code: stage_delay(wf.read_wrdata(os.path.join(folder, f"chain_{code}")), vdd) for code in CODES}

        steps = schedule(stage_ps)
        points, stop = sources(steps, vdd)
        with open(os.path.join(root, "benches", "model_core.sp")) as handle:
            write_deck(os.path.join(folder, "model_core.sp"), handle.read(), header, netlist, points, f"{core_step(stage_ps)} {stop:.6g}")
        simulate(folder, "model_core")
        duty, core_frequency = read_core(wf.read_wrdata(os.path.join(folder, "core.dat")), vdd, steps)
        check_modes(core_frequency)

        table = os.path.join(folder, "lamina_model.table")
        write_table(table, stage_ps, duty)
        (trim, cycles), model_frequency = parse_model(run_model(compile_model(root, folder), table))
        worst, where, errors = frequency_error(model_frequency, core_frequency)
        best = best_trim({code: duty[code, 1] for code in TRIMS})

        for code in CODES:
            print(f"code {code:2d}: stage {stage_ps[code]:.2f} ps from the chain")
        for trim_code in TRIMS:
            print(f"trim {trim_code}: duty {duty[trim_code, 0]:.2f} % half leg off, {duty[trim_code, 1]:.2f} % on, at code {SEARCH_CODE}")
        for mode, name in ((0, "ring"), (1, "doubled")):
            for code in CODES:
                print(f"{name} code {code:2d}: core {core_frequency[code, mode] / 1e9:.4f} GHz, "
                      f"model {model_frequency[code, mode] / 1e9:.4f} GHz, {errors[code, mode]:.2f} %")
        print(f"search: trim {trim} in {cycles} cycles, exhaustive best {best}")
        print(f"worst frequency error at code {where[0]}, {'doubled' if where[1] else 'ring'} mode")
        wf.figure("freq_err_pct", worst)
        wf.figure("search_miss", abs(trim - best))
        wf.figure("search_cycles", cycles)
    except (wf.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
