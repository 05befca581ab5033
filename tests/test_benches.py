import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
sys.path.insert(0, os.path.dirname(__file__))
import duty_search
import sweep
import top
import waveform as wf
from signals import doubled_edges, square

VDD = 1.2
DWELL = 5e-9
TOP_DWELL = 7e-9
RING_START = 60e-9
DOUBLED_START = 70e-9
STEP = 5e-12


def ring_frequency(code):
    return 2.0e9 / (1 + 0.08 * code)


def window_edges(start, mode, code, duty_a, duty_b, dwell=DWELL):
    frequency = ring_frequency(code) * (2 if mode else 1)
    period = 1 / frequency
    return doubled_edges(start + 0.2e-9, start + dwell - 0.05e-9, duty_a / 100 * period, period, duty_b / 100 * period, period)


def control_columns(time, schedule, names):
    """Logic levels of each name over time, from a list of (start, {name: bit})."""
    columns = {name: [] for name in names}
    for moment in time:
        current = [bits for start, bits in schedule if start <= moment][-1]
        for name in names:
            columns[name].append(VDD if current[name] else 0.0)
    return columns


def sweep_window_start(mode, code):
    """Start of a sweep window: the first one holds the bench's lead-in as well."""
    return 0.0 if (mode, code) == (0, 0) else sweep.LEAD + (16 * mode + code) * DWELL


def sweep_columns(duty_of=lambda mode, code: (49.0, 51.0), skip=None, frequency_of=None):
    edges, schedule = [], []
    start = 0.0
    for mode in (0, 1):
        for code in range(16):
            dwell = sweep.LEAD + DWELL if (mode, code) == (0, 0) else DWELL
            if (mode, code) == skip:
                start += dwell
                continue
            bits = {f"code{bit}": (code >> bit) & 1 for bit in range(4)}
            bits["dbl"] = mode
            schedule.append((start, bits))
            edges += window_edges(start, mode, code, *duty_of(mode, code), dwell=dwell)
            start += dwell
    time, clock = square(edges, start - STEP, VDD, step=STEP)
    columns = {"time": time, "v(clk_out)": clock}
    for name, values in control_columns(time, schedule, ["code0", "code1", "code2", "code3", "dbl"]).items():
        columns[f"v({name})"] = values
    columns["i(vmacro)"] = [-1e-3] * len(time)
    return columns


# SWEEP

def test_sweep_known_answer():
    def duty(mode, code):
        return (45.5, 51.0) if (mode, code) == (1, 6) else (49.0, 51.0)
    figures, ring, doubled, _, broken = sweep.measure(sweep_columns(duty), VDD)
    assert broken == []
    assert figures["f_dbl_max"] == pytest.approx(4.0, rel=2e-3)
    assert figures["ring_ratio"] == pytest.approx(1 + 0.08 * 15, rel=2e-3)
    assert figures["ring_reversals"] == 0
    assert figures["dbl_reversals"] == 0
    assert figures["duty_untrim_worst"] == pytest.approx(45.5, abs=0.1)
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-3)


def test_sweep_dead_doubled_window_counts_as_a_reversal():
    columns = sweep_columns()
    time = columns["time"]
    start = sweep_window_start(1, 0)
    end = start + DWELL
    columns["v(clk_out)"] = [VDD if start <= moment < end else value for moment, value in zip(time, columns["v(clk_out)"])]
    figures, _, doubled, duty, broken = sweep.measure(columns, VDD)
    assert doubled[0] < 1e8
    assert figures["dbl_reversals"] == 1
    assert duty[0] == pytest.approx(100.0, abs=0.2)
    assert figures["duty_untrim_worst"] == pytest.approx(100.0, abs=0.2)
    assert figures["f_dbl_max"] == pytest.approx(2 * ring_frequency(1) / 1e9, rel=2e-3)
    assert len(broken) == 1 and broken[0].startswith("doubled code 0")


def sweep_columns_slow_start(mode, code, length, period=0.8e-9):
    """sweep_columns whose clk_out runs at a slower rate over the first part of one window."""
    columns = sweep_columns()
    start = sweep_window_start(mode, code)

    def slow(moment):
        return VDD if (moment - start) % period < period / 2 else 0.0
    columns["v(clk_out)"] = [slow(moment) if start <= moment < start + length else value for moment, value in zip(columns["time"], columns["v(clk_out)"])]
    return columns


def test_sweep_waits_out_the_mode_change():
    figures, _, doubled, duty, broken = sweep.measure(sweep_columns_slow_start(1, 0, 2.0e-9), VDD)
    assert broken == []
    assert doubled[0] == pytest.approx(2 * ring_frequency(0), rel=2e-3)
    assert abs(duty[0] - 50.0) == pytest.approx(1.0, abs=0.1)
    assert figures["dbl_reversals"] == 0


def test_sweep_counts_a_slow_start_at_other_codes():
    _, _, doubled, _, _ = sweep.measure(sweep_columns_slow_start(1, 1, 2.0e-9), VDD)
    assert doubled[1] < 0.98 * 2 * ring_frequency(1)


def test_sweep_reads_the_first_window_after_the_lead():
    figures, ring, _, _, _ = sweep.measure(sweep_columns_slow_start(0, 0, sweep.LEAD, period=2.0e-9), VDD)
    assert ring[0] == pytest.approx(ring_frequency(0), rel=2e-3)
    assert figures["ring_reversals"] == 0


def test_sweep_dead_ring_window_fails():
    columns = sweep_columns()
    time = columns["time"]
    start = sweep_window_start(0, 3)
    columns["v(clk_out)"] = [0.0 if start <= moment < start + DWELL else value for moment, value in zip(time, columns["v(clk_out)"])]
    with pytest.raises(wf.MeasureError):
        sweep.measure(columns, VDD)


def test_sweep_missing_window_fails():
    with pytest.raises(wf.MeasureError):
        sweep.measure(sweep_columns(skip=(1, 15)), VDD)


def test_sweep_missing_current_fails():
    columns = sweep_columns()
    del columns["i(vmacro)"]
    with pytest.raises(wf.MeasureError):
        sweep.measure(columns, VDD)


# TOP

def top_columns(duty_high_code=None, duties=None, runts=()):
    """Start-up at 3 ns, search until 60 ns at code 8, ring mode at code 3, then 16 doubled codes.

    Each runt is (time, width): the first pulse after that time is cut to width.
    """
    search = {"code0": 0, "code1": 0, "code2": 0, "code3": 1, "dbl": 1, "done": 0, "rst_n": 0}
    schedule = [(0.0, search), (10e-9, dict(search, rst_n=1))]
    schedule.append((RING_START, {"code0": 1, "code1": 1, "code2": 0, "code3": 0, "dbl": 0, "done": 1, "rst_n": 1}))
    edges = window_edges(3e-9, 1, 8, 50.0, 50.0, dwell=RING_START - 3e-9)
    edges += window_edges(RING_START, 0, 3, 50.0, 50.0, dwell=DOUBLED_START - RING_START)
    start = DOUBLED_START
    for code in range(16):
        bits = {f"code{bit}": (code >> bit) & 1 for bit in range(4)}
        schedule.append((start, dict(bits, dbl=1, done=1, rst_n=1)))
        duty = (48.0, 53.2) if code == duty_high_code else (49.5, 50.5)
        duty = (duties or {}).get(code, duty)
        edges += window_edges(start, 1, code, *duty, dwell=TOP_DWELL)
        start += TOP_DWELL
    for moment, width in runts:
        first = next(index for index, edge in enumerate(edges) if edge > moment)
        edges[first + 1] = edges[first] + width
    time, clock = square(edges, start - STEP, VDD, step=STEP)
    columns = {"time": time, "v(clk_out)": clock}
    names = ["code0", "code1", "code2", "code3", "dbl", "done", "rst_n"]
    for name, values in control_columns(time, schedule, names).items():
        columns[f"v({name})"] = values
    columns["v(vdd)"] = [min(VDD, VDD * moment / 1e-9) for moment in time]
    reference = [VDD if (moment % 20e-9) < 10e-9 else 0.0 for moment in time]
    columns["v(clk_ref)"] = reference
    for name, bit in (("trim0", 1), ("trim1", 0), ("trim2", 1)):
        columns[f"v({name})"] = [VDD * bit] * len(time)
    return columns


def test_top_known_answer():
    figures, duty, broken = top.measure(top_columns(duty_high_code=11), VDD)
    assert broken == []
    assert figures["duty_worst"] == pytest.approx(53.2, abs=0.1)
    assert figures["trim_code"] == 5
    assert figures["trim_cycles"] == 3
    assert figures["start_ns"] == pytest.approx(3.2 - 0.9, abs=0.05)
    assert figures["min_pulse_ps"] == pytest.approx(0.495 * 250, abs=0.5)
    assert figures["handover_ratio"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(30e-12, 60e-12), (60e-12, 30e-12)])
def test_top_handover_runt(first, second):
    runts = [(RING_START + 0.05e-9, first), (DOUBLED_START + 0.05e-9, second)]
    figures, _, _ = top.measure(top_columns(runts=runts), VDD)
    assert figures["handover_pulse_ps"] == pytest.approx(30, abs=1)
    doubled_code_3_pulse = 0.5 / (2 * ring_frequency(3))
    expected = min(first / doubled_code_3_pulse, second / (0.495 * 250e-12))
    assert figures["handover_ratio"] == pytest.approx(expected, abs=0.01)


def test_top_ignores_dbl_before_reset_release():
    columns = top_columns()
    glitch = [VDD if not 6e-9 <= moment < 6.1e-9 else 0.0 for moment in columns["time"]]
    columns["v(dbl)"] = [low if moment < 10e-9 else value for moment, low, value in zip(columns["time"], glitch, columns["v(dbl)"])]
    figures, _, _ = top.measure(columns, VDD)
    assert figures["handover_ratio"] == pytest.approx(1.0, abs=0.01)


def test_top_without_a_change_of_dbl_fails():
    columns = top_columns()
    columns["v(dbl)"] = [VDD] * len(columns["time"])
    with pytest.raises(wf.MeasureError):
        top.measure(columns, VDD)


@pytest.mark.parametrize("seven, eight, step", [((49.5, 50.5), (50.2, 51.2), 0.7), ((50.2, 51.2), (49.5, 50.5), -0.7)])
def test_top_duty_step_at_the_top_bank_bit(seven, eight, step):
    figures, _, broken = top.measure(top_columns(duties={7: seven, 8: eight}), VDD)
    assert broken == []
    assert figures["duty_step_7_8"] == pytest.approx(step, abs=0.05)


def top_columns_dead_at(code):
    """top_columns with clk_out held low over one doubled code's window."""
    columns = top_columns()
    start = DOUBLED_START + code * TOP_DWELL
    columns["v(clk_out)"] = [0.0 if start <= moment < start + TOP_DWELL else value for moment, value in zip(columns["time"], columns["v(clk_out)"])]
    return columns


def test_top_dead_doubled_window_reads_its_share_high():
    figures, duty, broken = top.measure(top_columns_dead_at(3), VDD)
    assert duty[3] == pytest.approx(0.0, abs=0.2)
    assert figures["duty_worst"] == pytest.approx(0.0, abs=0.2)
    assert len(broken) == 1 and broken[0].startswith("doubled code 3")
    assert "duty_step_7_8" in figures


def test_top_dead_code_eight_has_no_step():
    figures, _, broken = top.measure(top_columns_dead_at(8), VDD)
    assert "duty_step_7_8" not in figures
    assert any(line.startswith("codes 7 and 8") for line in broken)


def test_window_duty_of_a_stuck_output():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    duty, note = wf.window_duty(time, [1.2] * 5, 0.6, [], [], 0.0, 4e-9)
    assert duty == pytest.approx(100.0)
    assert note


def test_top_without_done_fails():
    columns = top_columns()
    columns["v(done)"] = [0.0] * len(columns["time"])
    with pytest.raises(wf.MeasureError):
        top.measure(columns, VDD)


# DUTY SEARCH

@pytest.mark.parametrize("order", [1, -1])
def test_best_trim_in_both_orders(order):
    duty = {0: 56.0, 1: 54.1, 2: 52.2, 3: 50.4, 4: 48.6, 5: 47.0, 6: 45.4, 7: 43.9}
    items = dict(list(duty.items())[::order])
    assert duty_search.best_trim(items) == 3


def test_best_trim_tie_takes_lower():
    assert duty_search.best_trim({5: 49.0, 4: 51.0}) == 4


def test_levels_hold_and_count():
    assert duty_search.levels(False, 5, "t", 3, 1.2) == "t0lo=1.2 t0hi=1.2 t1lo=0.0 t1hi=0.0 t2lo=1.2 t2hi=1.2"
    assert duty_search.levels(True, 0, "c", 1, 1.2) == "c0lo=0.0 c0hi=1.2"


def test_deck_without_levels_fails(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(wf.MeasureError):
        duty_search.write_deck(tmp_path / "deck.sp", "title\nr1 a 0 1\n.end\n", "h", netlist, "/root", "", "", 1e-9)


DUTY_TEMPLATE = """title
.include $ROOT/spice/lamina_core.spice
.include $ROOT/spice/lamina_dco.spice
.param c0lo=0 c0hi=0
.param t0lo=0 t0hi=0
.end
"""


@pytest.mark.parametrize("defined, kept", [("", True), (".subckt lamina_core a b\nr1 a b 1\n.ends\n", False)])
def test_deck_reads_a_drawn_level_from_the_netlist(tmp_path, defined, kept):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* cells\n.subckt lamina_xor a y\nr1 a y 1\n.ends\n" + defined)
    deck = tmp_path / "deck.sp"
    duty_search.write_deck(deck, DUTY_TEMPLATE, "header", netlist, "/root", "c0lo=1 c0hi=1", "t0lo=1 t0hi=1", 1e-9)
    text = deck.read_text()
    assert (".include /root/spice/lamina_core.spice" in text) == kept
    assert ".include /root/spice/lamina_dco.spice" in text


def test_deck_without_its_netlist_fails(tmp_path):
    with pytest.raises(wf.MeasureError):
        duty_search.write_deck(tmp_path / "deck.sp", DUTY_TEMPLATE, "h", tmp_path / "none.spice", "/root", "c0lo=1 c0hi=1", "t0lo=1 t0hi=1", 1e-9)


def duty_columns(first_start_duty):
    """Doubled windows of the duty bench for eight trim codes, the first with a start-up stretch."""
    edges, schedule = [], []
    for code in range(8):
        start = 0.0 if code == 0 else duty_search.LEAD + code * duty_search.DWELL
        end = duty_search.LEAD + (code + 1) * duty_search.DWELL
        bits = {f"trim{bit}": (code >> bit) & 1 for bit in range(3)}
        bits.update({"code0": 0, "code1": 0, "code2": 0, "code3": 1})
        schedule.append((start, bits))
        if code == 0:
            edges += window_edges(1e-9, 1, 8, first_start_duty, first_start_duty, dwell=duty_search.LEAD + 1e-9)
            edges += window_edges(duty_search.LEAD + 2e-9, 1, 8, 48.5, 51.0, dwell=end - duty_search.LEAD - 2e-9)
        else:
            edges += window_edges(start, 1, 8, 48.5, 51.0, dwell=end - start)
    time, clock = square(edges, end - STEP, VDD, step=STEP)
    columns = {"time": time, "v(clk_out)": clock}
    names = ["trim0", "trim1", "trim2", "code0", "code1", "code2", "code3"]
    for name, values in control_columns(time, schedule, names).items():
        columns[f"v({name})"] = values
    return columns


@pytest.mark.parametrize("start_duty", [30.0, 70.0])
def test_first_window_is_read_after_the_lead(start_duty):
    duty = duty_search.duty_per_window(duty_columns(start_duty), VDD, duty_search.TRIM_PINS, duty_search.CODE_PINS, 8)
    assert duty[0] == pytest.approx(48.5, abs=0.1)
    assert duty[7] == pytest.approx(48.5, abs=0.1)

