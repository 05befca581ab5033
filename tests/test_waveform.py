import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
sys.path.insert(0, os.path.dirname(__file__))
import waveform as wf
from signals import doubled_edges, square, write_columns

VDD = 1.2


# KNOWN ANSWERS

def test_duty_of_each_kind():
    edges = doubled_edges(0.1e-9, 10e-9, 90e-12, 200e-12, 110e-12, 200e-12)
    time, values = square(edges, 10e-9, VDD)
    rising, falling = wf.crossings(time, values, VDD / 2)
    kinds = wf.duty_by_kind(wf.cycles(rising, falling, 0, 10e-9))
    assert kinds[0] == pytest.approx(45.0, abs=0.05)
    assert kinds[1] == pytest.approx(55.0, abs=0.05)


def test_unequal_periods_weight_each_kind():
    edges = doubled_edges(0.1e-9, 10e-9, 100e-12, 180e-12, 100e-12, 220e-12)
    time, values = square(edges, 10e-9, VDD)
    rising, falling = wf.crossings(time, values, VDD / 2)
    cycle_list = wf.cycles(rising, falling, 0, 10e-9)
    low, high = sorted(wf.duty_by_kind(cycle_list))
    assert low == pytest.approx(100 * 100 / 220, abs=0.05)
    assert high == pytest.approx(100 * 100 / 180, abs=0.05)
    assert wf.frequency(cycle_list) == pytest.approx(1 / 200e-12, rel=2e-3)


def test_frequency_over_pairs_drops_the_odd_cycle():
    cycle_list = [(180e-12, 90e-12), (220e-12, 110e-12), (180e-12, 90e-12)]
    assert wf.frequency(cycle_list, pairs=True) == pytest.approx(1 / 200e-12)
    assert wf.frequency(cycle_list) == pytest.approx(3 / 580e-12)


def test_inverted_clock_reads_the_complement():
    edges = doubled_edges(0.1e-9, 10e-9, 60e-12, 200e-12, 60e-12, 200e-12)
    time, values = square(edges, 10e-9, VDD)
    inverted = [VDD - value for value in values]
    rising, falling = wf.crossings(time, inverted, VDD / 2)
    for kind in wf.duty_by_kind(wf.cycles(rising, falling, 0, 10e-9)):
        assert kind == pytest.approx(70.0, abs=0.05)


def test_crossing_interpolates():
    rising, falling = wf.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.2, 1.2, 0.0], 0.3)
    assert rising == pytest.approx([0.25])
    assert falling == pytest.approx([2.75])


def test_average_of_a_ramp():
    assert wf.average([0.0, 1.0, 2.0], [0.0, 2.0, 4.0], 0.5, 1.5) == pytest.approx(2.0)


def test_pulses_include_high_and_low():
    edges = [1e-9, 1.1e-9, 1.5e-9, 1.53e-9]
    time, values = square(edges, 2e-9, VDD)
    widths = wf.pulses(time, values, VDD / 2)
    assert min(widths) == pytest.approx(30e-12, abs=0.5e-12)
    assert max(widths) == pytest.approx(400e-12, abs=0.5e-12)


# WORST AND REVERSALS IN BOTH ORDERS

@pytest.mark.parametrize("duties", [[48.0, 53.5], [53.5, 48.0]])
def test_worst_above(duties):
    assert wf.worst_duty(duties) == 53.5


@pytest.mark.parametrize("duties", [[46.5, 52.0], [52.0, 46.5]])
def test_worst_below_keeps_sign(duties):
    assert wf.worst_duty(duties) == 46.5


def test_reversals_count_flat_and_rising_steps():
    assert wf.reversals([5.0, 4.0, 3.0, 2.0]) == 0
    assert wf.reversals([5.0, 4.0, 4.0, 4.5, 2.0]) == 2
    assert wf.reversals([2.0, 3.0, 4.0]) == 2


def test_windows_and_codes():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    controls = {"code0": [0, 1.2, 1.2, 0, 0], "code1": [0, 0, 1.2, 1.2, 1.2]}
    spans = wf.windows(time, controls, 0.6)
    codes = [wf.code_of(bits, ["code0", "code1"]) for _, _, bits in spans]
    assert codes == [0, 1, 3, 2]


# BROKEN INPUTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(tmp_path / "absent.dat")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(clk_out)\n0 0\n1e-12 0.1\n2e-12 x\n")
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(clk_out)\n0 0\n1e-12\n2e-12 0.2\n")
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.dat"
    write_columns(path, ["time", "v(a)"], [[0, 1e-12, 2e-12], [0, float("nan"), 1]])
    with pytest.raises(wf.MeasureError):
        wf.read_wrdata(path)


def test_too_few_cycles_fail():
    with pytest.raises(wf.MeasureError):
        wf.duty_by_kind([(1.0, 0.5), (1.0, 0.5), (1.0, 0.5)])


def test_cycle_without_fall_fails():
    with pytest.raises(wf.MeasureError):
        wf.cycles([0.0, 1.0, 2.0], [0.5], 0.0, 2.0)


def test_empty_worst_fails():
    with pytest.raises(wf.MeasureError):
        wf.worst_duty([])
