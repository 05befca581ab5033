import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, HERE)
import model_bench as mb
import search_record as sr
import waveform as wf
from signals import doubled_edges, square

VDD = 1.2
CASES = os.path.join(HERE, "cases")


def two_nodes(n1_edges, n2_edges, end=2e-9):
    time, n1 = square(n1_edges, end, VDD)
    _, n2 = square(n2_edges, end, VDD, start_high=True)
    return {"time": time, "v(n1)": n1, "v(n2)": n2}


# CHAIN

def test_stage_delay_averages_both_edges():
    # n1 rises at 0.3 ns and falls at 1.0 ns; n2 falls 70 ps and rises 110 ps later
    columns = two_nodes([0.3e-9, 1.0e-9], [0.37e-9, 1.11e-9])
    assert mb.stage_delay(columns, VDD) == pytest.approx(90.0, abs=0.2)


def test_stage_delay_pairs_opposite_edges():
    # n2 rises 110 ps after n1 falls, which a pairing of like edges would read as 810 ps
    columns = two_nodes([0.3e-9, 1.0e-9], [0.37e-9, 1.11e-9])
    assert mb.stage_delay(columns, VDD) < 100.0


def test_stage_delay_without_a_falling_edge_fails():
    with pytest.raises(wf.MeasureError):
        mb.stage_delay(two_nodes([0.3e-9], [0.37e-9]), VDD)


def test_stage_delay_when_n2_never_follows_fails():
    with pytest.raises(wf.MeasureError):
        mb.stage_delay(two_nodes([0.3e-9, 1.0e-9], [0.37e-9]), VDD)


def test_chain_output_garbled_fails(tmp_path):
    path = tmp_path / "chain_0"
    path.write_text("time v(n1) v(n2)\n0 0 1.2\n1e-12 0.1\n2e-12 0.2 1.1\n")
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(str(path))


# FREQUENCY

def test_ring_frequency_of_a_known_clock():
    period = 500e-12
    edges = [0.1e-9 + period * index / 2 for index in range(12)]
    time, values = square(edges, 4e-9, VDD)
    rising, falling = wf.crossings(time, values, VDD / 2)
    assert mb.mean_frequency(rising, falling, 0.2e-9, 3.0e-9, 1) == pytest.approx(2e9, rel=1e-3)


def test_doubled_frequency_counts_two_cycles_a_period():
    # kinds of 230 ps and 270 ps: one ring period of 500 ps, a doubled clock at 4 GHz
    edges = doubled_edges(0.1e-9, 4e-9, 110e-12, 230e-12, 140e-12, 270e-12)
    time, values = square(edges, 4e-9, VDD)
    rising, falling = wf.crossings(time, values, VDD / 2)
    assert mb.mean_frequency(rising, falling, 0.2e-9, 3.5e-9, 2) == pytest.approx(4e9, rel=1e-3)


def test_frequency_from_one_edge_direction():
    # a window with two falling edges and one rising edge still holds a whole period
    rising, falling = [1.0e-9], [0.8e-9, 1.3e-9]
    assert mb.mean_frequency(rising, falling, 0.7e-9, 1.4e-9, 1) == pytest.approx(2e9)


def test_frequency_without_a_whole_period_fails():
    with pytest.raises(wf.MeasureError):
        mb.mean_frequency([1.0e-9], [1.25e-9], 0.9e-9, 1.4e-9, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_frequency_error_takes_the_worst_code(order):
    core = {(0, 0): 2.0e9, (1, 0): 1.0e9}
    model = {(0, 0): 2.02e9, (1, 0): 1.05e9}
    items = list(core.items())[::order]
    worst, where, _ = mb.frequency_error(dict(list(model.items())[::order]), dict(items))
    assert worst == pytest.approx(5.0)
    assert where == (1, 0)


def test_frequency_error_is_positive_for_a_slow_model():
    worst, _, _ = mb.frequency_error({(0, 1): 1.9e9}, {(0, 1): 2.0e9})
    assert worst == pytest.approx(5.0)


def test_frequency_error_with_a_missing_code_fails():
    with pytest.raises(wf.MeasureError):
        mb.frequency_error({(0, 0): 2e9}, {(0, 0): 2e9, (1, 0): 1e9})


# BEST TRIM

@pytest.mark.parametrize("order", [1, -1])
def test_best_trim_in_both_orders(order):
    duty = {3: 51.4, 4: 49.1, 5: 47.0}
    assert mb.best_trim(dict(list(duty.items())[::order])) == 4


def test_best_trim_tie_takes_lower():
    assert mb.best_trim({2: 51.0, 3: 49.0}) == 2


# CORE WINDOWS

STAGE_PS = {code: 80.0 + 10.0 * code for code in mb.CODES}


def core_columns(steps, clock_edges, stop):
    """Control lines that follow the schedule 0.2 ns after each change, and clk_out."""
    time, clock = square(clock_edges, stop, VDD)
    columns = {"time": time, "v(clk_out)": clock}
    names = {"b": 4, "t": 3}
    moments, moment = [], 0.0
    for _, _, _, dwell in steps:
        moments.append(moment)
        moment += dwell
    for prefix, count in names.items():
        for bit in range(count):
            key = "code" if prefix == "b" else "trim"
            columns[f"v({prefix}{bit})"] = line(time, moments, [(entry[key] >> bit) & 1 for _, entry, _, _ in steps])
    columns["v(th)"] = line(time, moments, [entry["half"] for _, entry, _, _ in steps])
    columns["v(dbl_buf)"] = line(time, moments, [entry["dbl"] for _, entry, _, _ in steps])
    return columns


def line(time, moments, bits):
    values = []
    for moment in time:
        index = max(position for position, start in enumerate(moments) if start <= max(moment - 0.2e-9, 0.0))
        values.append(VDD * bits[index])
    return values


def short_schedule():
    return [
        (("duty", 3, 1), mb.setting(trim=3, half=1), 0.5e-9, 4e-9),
        (("frequency", 5, 0), mb.setting(code=5, dbl=0), 0.5e-9, 4e-9),
    ]


def test_core_reads_duty_and_frequency():
    steps = short_schedule()
    # doubled cycles of 45% and 57% for 4 ns, then a 1 GHz ring clock
    edges = doubled_edges(0.05e-9, 4.1e-9, 90e-12, 200e-12, 114e-12, 200e-12)
    ring = [4.25e-9 + 0.5e-9 * index for index in range(8)]
    columns = core_columns(steps, edges + ring, 8e-9)
    duty, frequency = mb.read_core(columns, VDD, steps)
    assert duty[3, 1] == pytest.approx(57.0, abs=0.1)
    assert frequency[5, 0] == pytest.approx(1e9, rel=1e-3)


@pytest.mark.parametrize("kinds, worst", [((90e-12, 106e-12), 45.0), ((106e-12, 90e-12), 45.0)])
def test_core_duty_is_the_worst_kind_in_both_orders(kinds, worst):
    steps = short_schedule()
    edges = doubled_edges(0.05e-9, 4.1e-9, kinds[0], 200e-12, kinds[1], 200e-12)
    ring = [4.25e-9 + 0.5e-9 * index for index in range(8)]
    duty, _ = mb.read_core(core_columns(steps, edges + ring, 8e-9), VDD, steps)
    assert duty[3, 1] == pytest.approx(worst, abs=0.1)


def test_core_window_out_of_schedule_fails():
    steps = short_schedule()
    edges = doubled_edges(0.05e-9, 4.1e-9, 90e-12, 200e-12, 110e-12, 200e-12)
    columns = core_columns(steps, edges, 8e-9)
    wrong = [steps[0], (steps[1][0], mb.setting(code=6, dbl=0), 0.5e-9, 4e-9)]
    with pytest.raises(wf.MeasureError):
        mb.read_core(columns, VDD, wrong)


def test_core_missing_line_fails():
    steps = short_schedule()
    columns = core_columns(steps, [1e-9, 1.1e-9], 8e-9)
    del columns["v(th)"]
    with pytest.raises(wf.MeasureError):
        mb.read_core(columns, VDD, steps)


# SCHEDULE AND DECKS

def test_schedule_covers_every_reading_once():
    steps = mb.schedule(STAGE_PS)
    reads = [read for read, _, _, _ in steps]
    assert len(reads) == len(set(reads)) == 16 + 32
    assert {read for read in reads if read[0] == "duty"} == {("duty", trim, half) for trim in mb.TRIMS for half in (0, 1)}


def test_schedule_dwells_follow_the_period():
    steps = {read: dwell - settle - mb.GUARD for read, _, settle, dwell in mb.schedule(STAGE_PS)}
    assert steps["frequency", 15, 1] / steps["frequency", 0, 1] == pytest.approx(230.0 / 80.0)


def test_sources_hold_levels_and_edges():
    steps = mb.schedule(STAGE_PS)
    points, stop = mb.sources(steps, VDD)
    assert stop == pytest.approx(sum(dwell for _, _, _, dwell in steps))
    values = [float(value) for value in points["dbl"].split()]
    times = values[0::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert values[1] == 0.0 and values[-1] == pytest.approx(VDD)


def test_deck_fields_filled(tmp_path):
    path = tmp_path / "deck.sp"
    mb.write_deck(str(path), "title\nv1 a 0 pwl(@one@)\n.end\n", "h.spice", "n.spice", {"one": "0 0 1n 1"}, "5p 10n")
    text = path.read_text().splitlines()
    assert text[:3] == ["title", ".include h.spice", ".include n.spice"]
    assert "v1 a 0 pwl(0 0 1n 1)" in text and text[-2:] == [".tran 5p 10n uic", ".end"]


def test_deck_with_a_field_left_fails(tmp_path):
    with pytest.raises(wf.MeasureError):
        mb.write_deck(str(tmp_path / "deck.sp"), "title\nv1 a 0 pwl(@one@)\nv2 b 0 pwl(@two@)\n.end\n", "h", "n", {"one": "0 0"})


def test_deck_without_end_fails(tmp_path):
    with pytest.raises(wf.MeasureError):
        mb.write_deck(str(tmp_path / "deck.sp"), "title\nv1 a 0 1\n", "h", "n")


# MODEL OUTPUT

def model_text(search="lamina_model_tb search 5 9", skip=None, extra=()):
    lines = [search]
    for mode in (0, 1):
        for code in mb.CODES:
            if (code, mode) != skip:
                lines.append(f"lamina_model_tb period {code} {mode} {(6 if mode == 0 else 3) * STAGE_PS[code]:.4f}")
    lines += list(extra) + ["lamina_model_tb end", "model/lamina_model_tb.sv:90: $finish called at 1 (1fs)"]
    return "\n".join(lines)


def test_model_output_known_answer():
    (trim, cycles), frequency = mb.parse_model(model_text())
    assert (trim, cycles) == (5, 9)
    assert frequency[0, 0] == pytest.approx(1e12 / 480.0)
    assert frequency[0, 1] == pytest.approx(2 * frequency[0, 0])


@pytest.mark.parametrize("text", [
    model_text(skip=(7, 1)),
    model_text(search="lamina_model_tb search five 9"),
    model_text(extra=["lamina_model_tb period 3 0 -1.0"]),
    model_text(extra=["lamina_model_tb period 3 0 100.0"]),
    model_text(extra=["lamina_model_tb search 5 9"]),
    model_text(extra=["lamina_model_tb trim 5"]),
    model_text().replace("lamina_model_tb end", ""),
    "",
])
def test_model_output_garbled_or_short_fails(text):
    with pytest.raises(wf.MeasureError):
        mb.parse_model(text)


def test_model_output_search_only():
    search, frequency = mb.parse_model("lamina_model_tb search 2 9\nlamina_model_tb end\n", search_only=True)
    assert search == (2, 9) and frequency == {}


# MODEL RUN

def test_model_run_on_a_known_table(tmp_path):
    """The harness around model/lamina_dco.sv and rtl/lamina_trim.sv, on tests/cases/model_table.txt:
    stage delays of 80 ps plus 10 ps a code, and a duty that falls 1.6 points a trim code with the
    half leg off and 0.8 below that with it on."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    binary = mb.compile_model(ROOT, str(tmp_path))
    (trim, cycles), frequency = mb.parse_model(mb.run_model(binary, os.path.join(CASES, "model_table.txt")))
    assert (trim, cycles) == (3, 9)
    for code in mb.CODES:
        assert frequency[code, 0] == pytest.approx(1e12 / (6 * STAGE_PS[code]), rel=1e-6)
        assert frequency[code, 1] == pytest.approx(2e12 / (6 * STAGE_PS[code]), rel=1e-6)


def test_model_run_without_a_table_fails(tmp_path):
    binary = mb.compile_model(ROOT, str(tmp_path))
    with pytest.raises(wf.MeasureError):
        mb.run_model(binary, str(tmp_path / "none.txt"))


def test_model_run_on_a_short_table_fails(tmp_path):
    binary = mb.compile_model(ROOT, str(tmp_path))
    with pytest.raises(wf.MeasureError):
        mb.run_model(binary, os.path.join(CASES, "model_table_short.txt"))


def test_table_round_trip(tmp_path):
    duty = {(trim, half): 56.0 - 1.6 * trim - 0.8 * half for trim in mb.TRIMS for half in (0, 1)}
    path = tmp_path / "table.txt"
    mb.write_table(str(path), STAGE_PS, duty)
    lines = path.read_text().splitlines()
    assert lines[0] == "stage_ps 0 80.0000" and "duty_pct 3 1 50.4000" in lines and lines[-1] == "det_offset_pct 0"
    with open(os.path.join(CASES, "model_table.txt")) as handle:
        assert [line.split() for line in handle if line.strip()] == [line.split() for line in lines]


# SEARCH RECORD


def test_record_reads_a_table():
    stage, duty = sr.read_table(os.path.join(CASES, "model_table.txt"))
    assert stage[15] == 230.0 and duty[3, 1] == pytest.approx(50.4)


@pytest.mark.parametrize("name", ["model_table_short.txt", "none.txt"])
def test_record_short_or_missing_table_fails(name):
    with pytest.raises(wf.MeasureError):
        sr.read_table(os.path.join(CASES, name))


def test_record_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    with open(os.path.join(CASES, "model_table.txt")) as handle:
        path.write_text(handle.read().replace("duty_pct 3 1 50.4000", "duty_pct 3 1 fifty"))
    with pytest.raises(wf.MeasureError):
        sr.read_table(str(path))


def test_record_mismatch_offsets_against_the_trim_code_used():
    typical = {(trim, half): 56.0 - 1.6 * trim - 0.8 * half for trim in mb.TRIMS for half in (0, 1)}
    sigma, offsets = sr.mismatch_sigma(typical, [(3, 51.4), (5, 46.2)])
    assert offsets == pytest.approx([1.0, -1.0])
    assert sigma == pytest.approx(2 ** 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_record_summary_in_both_orders(order):
    results = [(0, 9), (2, 9), (1, 12), (0, 9)][::order]
    within, worst, mean = sr.summary(results)
    assert within == pytest.approx(0.75) and worst == 12 and mean == pytest.approx(9.75)


def test_record_summary_without_dies_fails():
    with pytest.raises(wf.MeasureError):
        sr.summary([])


def test_record_die_keeps_its_table_and_offset(tmp_path):
    stage, duty = sr.read_table(os.path.join(CASES, "model_table.txt"))
    path = tmp_path / "die.table"
    mb.write_table(str(path), stage, duty, -0.25)
    again_stage, again_duty = sr.read_table(str(path))
    assert again_stage == stage and again_duty == pytest.approx(duty)
    assert path.read_text().splitlines()[-1] == "det_offset_pct -0.25"


# MODES

@pytest.mark.parametrize("ring, doubled", [(1.0e9, 2.02e9), (1.02e9, 2.0e9)])
def test_modes_apart_fail(ring, doubled):
    frequency = {(code, mode): (2e9 if mode else 1e9) for code in mb.CODES for mode in (0, 1)}
    frequency[5, 0], frequency[5, 1] = ring, doubled
    with pytest.raises(wf.MeasureError):
        mb.check_modes(frequency)


def test_modes_in_step_pass():
    frequency = {(code, mode): (2.002e9 if mode else 1e9) for code in mb.CODES for mode in (0, 1)}
    mb.check_modes(frequency)
