import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
sys.path.insert(0, os.path.dirname(__file__))
import datasheet
import duty_search
import waveform as wf
from signals import doubled_edges, square, write_columns
from test_benches import VDD, control_columns, sweep_columns, sweep_window_start

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 5e-12


# RUN FOLDERS

def test_figure_takes_the_last_value():
    assert datasheet.read_figure(os.path.join(CASES, "datasheet_run.log"), "trim_best") == 6
    assert datasheet.read_figure(os.path.join(CASES, "datasheet_run.log"), "start_ns") == pytest.approx(1.41)


@pytest.mark.parametrize("name", ["duty_trim_worst", "garbled_figure", "startup"])
def test_missing_or_garbled_figure_fails(name):
    with pytest.raises(wf.MeasureError):
        datasheet.read_figure(os.path.join(CASES, "datasheet_run.log"), name)


def test_figure_of_a_missing_log_fails(tmp_path):
    with pytest.raises(wf.MeasureError):
        datasheet.read_figure(tmp_path / "run.log", "trim_best")


def test_deck_supply(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.temp 27\n.param vdd=1.08\n.include cells.spice\n.param vdd=1.08\n")
    assert datasheet.deck_vdd(deck) == pytest.approx(1.08)


@pytest.mark.parametrize("text", ["title\n.temp 27\n", "title\n.param vdd=1.08\n.param vdd=1.2\n", "title\n.param vdd=high\n"])
def test_deck_without_one_supply_fails(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(wf.MeasureError):
        datasheet.deck_vdd(deck)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(wf.MeasureError):
        datasheet.run_folder(tmp_path, "sweep", "tt_1p20V_27C")


# SWEEP

def supply_current(mode, code):
    return (0.5 + 0.05 * code + 0.5 * mode) * 1e-3


def sweep_columns_with_current():
    columns = sweep_columns()
    time = columns["time"]
    current = []
    for moment in time:
        key = max((start, mode, code) for mode in (0, 1) for code in range(16) for start in [sweep_window_start(mode, code)] if start <= moment)
        current.append(-supply_current(key[1], key[2]))
    columns["i(vmacro)"] = current
    return columns


def test_power_of_each_window():
    power = datasheet.window_power(sweep_columns_with_current(), VDD)
    for mode in (0, 1):
        for code in range(16):
            assert power[mode, code] == pytest.approx(1e3 * VDD * supply_current(mode, code), rel=1e-3)


def test_sweep_curves_in_their_units():
    curves = datasheet.sweep_curves(sweep_columns_with_current(), VDD)
    assert curves["ring"][0] == pytest.approx(2.0, rel=2e-3)
    assert curves["doubled"][15] == pytest.approx(4.0 / 2.2, rel=2e-3)
    assert curves["duty"][7] in (pytest.approx(49.0, abs=0.1), pytest.approx(51.0, abs=0.1))
    assert curves["power_doubled"][0] == pytest.approx(1.2, rel=1e-3)
    assert curves["power_ring"][15] == pytest.approx(1.5, rel=1e-3)
    assert curves["broken"] == []


def test_sweep_curves_without_current_fail():
    columns = sweep_columns()
    del columns["i(vmacro)"]
    with pytest.raises(wf.MeasureError):
        datasheet.sweep_curves(columns, VDD)


@pytest.mark.parametrize("values, steps", [([3.0, 2.0, 1.5], [-1.0, -0.5]), ([1.5, 2.0, 3.0], [0.5, 1.0])])
def test_code_steps_keep_their_sign(values, steps):
    assert datasheet.code_steps(values) == pytest.approx(steps)


def test_code_steps_of_one_code_fail():
    with pytest.raises(wf.MeasureError):
        datasheet.code_steps([2.0])


# DUTY BENCH

def hold_columns(trim, duty_of):
    edges, schedule = [], []
    for code in range(16):
        start = 0.0 if code == 0 else duty_search.LEAD + code * duty_search.DWELL
        end = duty_search.LEAD + (code + 1) * duty_search.DWELL
        bits = {f"code{bit}": (code >> bit) & 1 for bit in range(4)}
        bits.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(3)})
        schedule.append((start, bits))
        period = 1 / 4e9
        edges += doubled_edges(start + 0.2e-9, end - 0.05e-9, duty_of(code) / 100 * period, period, duty_of(code) / 100 * period, period)
    time, clock = square(edges, end - STEP, VDD, step=STEP)
    columns = {"time": time, "v(clk_out)": clock}
    for name, values in control_columns(time, schedule, list(schedule[0][1])).items():
        columns[f"v({name})"] = values
    return columns


def test_trimmed_duty_per_code():
    duty = datasheet.trimmed_duty(hold_columns(6, lambda code: 46.0 + 0.5 * code), VDD, 6)
    assert duty == pytest.approx([46.0 + 0.5 * code for code in range(16)], abs=0.1)


def test_trimmed_duty_at_another_trim_fails():
    with pytest.raises(wf.MeasureError):
        datasheet.trimmed_duty(hold_columns(6, lambda code: 50.0), VDD, 5)


# START-UP

def test_startup_trace_stops_at_its_end():
    columns = {"time": [0.0, 1e-9, 2e-9, 3e-9], "v(vdd)": [0.0, 0.6, 1.2, 1.2], "v(clk_out)": [0.0, 0.0, 1.2, 0.0]}
    time, supply, clock = datasheet.startup_trace(columns, 2e-9)
    assert time == pytest.approx([0.0, 1.0, 2.0])
    assert supply == [0.0, 0.6, 1.2]
    assert clock == [0.0, 0.0, 1.2]


def test_startup_trace_of_a_short_run_fails():
    columns = {"time": [0.0, 1e-9], "v(vdd)": [0.0, 1.2], "v(clk_out)": [0.0, 0.0]}
    with pytest.raises(wf.MeasureError):
        datasheet.startup_trace(columns, 2e-9)


# PHASE NOISE

def test_isf_of_a_three_stage_ring():
    assert datasheet.ring_isf_rms(3, 0.75) == pytest.approx(0.7600, abs=1e-4)
    assert datasheet.ring_isf_rms(6, 0.75) == pytest.approx(0.7600 / 2 ** 1.5, abs=1e-4)


def test_phase_noise_known_answer():
    # 2e-22 A^2/Hz on one node of 10 fC and a unit ISF: 1e-22 / (1e-28 (2 pi 1e6)^2) = 2.533e-8
    assert datasheet.phase_noise_dbc(1e6, 2e-22, 1e-14, isf_rms=1.0, nodes=1) == pytest.approx(-75.963, abs=0.01)


def test_phase_noise_scales():
    reference = datasheet.phase_noise_dbc(1e6, 1e-22, 2e-14)
    assert datasheet.phase_noise_dbc(2e6, 1e-22, 2e-14) == pytest.approx(reference - 6.021, abs=0.01)
    assert datasheet.phase_noise_dbc(1e6, 2e-22, 2e-14) == pytest.approx(reference + 3.010, abs=0.01)
    assert datasheet.phase_noise_dbc(1e6, 1e-22, 4e-14) == pytest.approx(reference - 6.021, abs=0.01)
    one = datasheet.phase_noise_dbc(1e6, 1e-22, 2e-14, isf_rms=0.76, nodes=1)
    three = datasheet.phase_noise_dbc(1e6, 1e-22, 2e-14, isf_rms=0.76, nodes=3)
    assert three - one == pytest.approx(4.771, abs=0.01)


@pytest.mark.parametrize("offset, density, charge", [(0.0, 1e-22, 1e-14), (1e6, 0.0, 1e-14), (1e6, 1e-22, -1e-14)])
def test_phase_noise_of_bad_inputs_fails(offset, density, charge):
    with pytest.raises(wf.MeasureError):
        datasheet.phase_noise_dbc(offset, density, charge)


def flicker_spectrum(floor, corner):
    frequency = [10 ** (3 + index / 20) for index in range(141)]
    return frequency, [floor * (1 + corner / moment) for moment in frequency]


@pytest.mark.parametrize("corner", [3e6, 40e6])
def test_flicker_corner(corner):
    frequency, density = flicker_spectrum(1e-22, corner)
    assert datasheet.flicker_corner(frequency, density, 1e-22) == pytest.approx(corner, rel=0.01)


def test_flicker_corner_outside_the_data_fails():
    frequency, density = flicker_spectrum(1e-22, 1e2)
    with pytest.raises(wf.MeasureError):
        datasheet.flicker_corner(frequency, density, 1e-22)
    with pytest.raises(wf.MeasureError):
        datasheet.flicker_corner(frequency, [3e-22] * len(frequency), 1e-22)


def write_noise_run(folder, densities, log_text):
    for code, density in densities.items():
        frequency, squared = flicker_spectrum(density, 1e6)
        write_columns(folder / f"noise_code{code}.dat", ["frequency", "onoise_spectrum"], [frequency, [math.sqrt(value) for value in squared]])
    (folder / "run.log").write_text(log_text)


def test_noise_estimate_known_answer(tmp_path):
    write_noise_run(tmp_path, {0: 4e-22, 15: 1e-22}, "node_cap_ff_code0 = 20\nnode_cap_ff_code15 = 40\n")
    figures = datasheet.noise_estimate(tmp_path, tmp_path / "run.log", 1.2)
    for code, density, capacitance in ((0, 4e-22, 20e-15), (15, 1e-22, 40e-15)):
        expected = 10 * math.log10(3 * 0.7600 ** 2 * density / (2 * (capacitance * 1.2) ** 2 * (2 * math.pi * 1e6) ** 2))
        assert figures[f"pn_ring_1mhz_code{code}"] == pytest.approx(expected, abs=0.01)
        assert figures[f"pn_doubled_1mhz_code{code}"] == pytest.approx(expected + 6.021, abs=0.01)
        assert figures[f"stage_noise_pa_code{code}"] == pytest.approx(math.sqrt(density) * 1e12, rel=0.01)
        assert figures[f"flicker_corner_mhz_code{code}"] == pytest.approx(1.0, rel=0.01)
    assert figures["pn_ring_1mhz_code15"] < figures["pn_ring_1mhz_code0"]


def test_noise_estimate_without_a_code_fails(tmp_path):
    write_noise_run(tmp_path, {0: 4e-22}, "node_cap_ff_code0 = 20\nnode_cap_ff_code15 = 40\n")
    with pytest.raises(wf.MeasureError):
        datasheet.noise_estimate(tmp_path, tmp_path / "run.log", 1.2)


@pytest.mark.parametrize("log_text", ["node_cap_ff_code0 = 20\n", "node_cap_ff_code0 = 20\nnode_cap_ff_code15 = -4\n", "node_cap_ff_code0 = 20\nnode_cap_ff_code15 = nan\n"])
def test_noise_estimate_without_a_capacitance_fails(tmp_path, log_text):
    write_noise_run(tmp_path, {0: 4e-22, 15: 1e-22}, log_text)
    with pytest.raises(wf.MeasureError):
        datasheet.noise_estimate(tmp_path, tmp_path / "run.log", 1.2)


def test_negative_noise_density_fails():
    with pytest.raises(wf.MeasureError):
        datasheet.current_density({"frequency": [1e3, 1e4], "onoise_spectrum": [1e-11, 0.0]})
