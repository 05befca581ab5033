import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import extracted_view as ev

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "extracted_view.py"


def make_view(source, tmp_path, capsys):
    output = tmp_path / "view.spice"
    code = ev.main([str(source), str(output)])
    summary = capsys.readouterr().out.strip()
    assert code == 0, summary
    _, elements = ev.read(output)
    return [element for element in elements if isinstance(element, ev.Device)], output, summary


def by_nets(devices):
    found = {(device.model, device.drain, device.gate, device.source, device.bulk): device
             for device in devices}
    assert len(found) == len(devices)
    return found


def capacitor_lines(path):
    return [line for line in Path(path).read_text().splitlines() if line.startswith("C")]


def junctions(device):
    """Junction area and perimeter on each net."""
    found = {}
    for net, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
        found[net, "area"] = found.get((net, "area"), 0.0) + device.values[area]
        found[net, "perimeter"] = found.get((net, "perimeter"), 0.0) + device.values[perimeter]
    return found


def figures(**nets):
    return {(net, kind): number
            for net, pair in nets.items() for kind, number in zip(("area", "perimeter"), pair)}


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=30)


# KNOWN ANSWER

def test_bank_merges_to_known_devices(tmp_path, capsys):
    devices, _, summary = make_view(CASES / "extracted_bank.spice", tmp_path, capsys)
    devices = by_nets(devices)
    assert summary == "lamina_bank: 12 devices in, 7 out; 8.1015 fF in, 8.1015 fF out"
    expected = {  # w (um), ng
        ("sg13_lv_nmos", "out", "b1", "out", "vss"): (0.4, 2),
        ("sg13_lv_pmos", "out", "bb1", "out", "vdd"): (0.4, 2),
        ("sg13_lv_nmos", "out", "b0", "out", "vss"): (0.2, 1),
        ("sg13_lv_pmos", "out", "bb0", "out", "vdd"): (0.2, 1),
        ("sg13_lv_nmos", "vss", "b1", "vss", "vss"): (1.2, 2),
        ("sg13_lv_nmos", "vss", "in", "out", "vss"): (1.63, 2),
        ("sg13_lv_pmos", "out", "in", "vdd", "vdd"): (1.8, 2),
    }
    assert set(devices) == set(expected)
    for key, (width, fingers) in expected.items():
        assert devices[key].values["w"] == pytest.approx(width * 1e-6, rel=1e-9)
        assert devices[key].values["ng"] == fingers

    # Fingers with their own junctions keep the sum on each net
    assert junctions(devices[("sg13_lv_nmos", "vss", "in", "out", "vss")]) == pytest.approx(
        figures(vss=(0.5542e-12, 4.62e-6), out=(0.3097e-12, 2.39e-6)), rel=1e-9)
    assert junctions(devices[("sg13_lv_pmos", "out", "in", "vdd", "vdd")]) == pytest.approx(
        figures(out=(0.342e-12, 2.56e-6), vdd=(0.612e-12, 4.96e-6)), rel=1e-9)


def test_capacitors_are_kept_to_the_digit(tmp_path, capsys):
    _, output, _ = make_view(CASES / "extracted_bank.spice", tmp_path, capsys)
    assert capacitor_lines(output) == capacitor_lines(CASES / "extracted_bank.spice")


def test_gate_area_is_kept(tmp_path, capsys):
    _, elements = ev.read(CASES / "extracted_bank.spice")
    before = ev.gate_area(elements)
    _, output, _ = make_view(CASES / "extracted_bank.spice", tmp_path, capsys)
    after = ev.gate_area(ev.read(output)[1])
    assert after == pytest.approx(before, rel=1e-12)


# SOURCE EQUAL TO DRAIN

def test_metal_sized_junction_is_replaced(tmp_path, capsys):
    _, elements = ev.read(CASES / "extracted_bank.spice")
    given = [device.values["as"] for device in elements
             if isinstance(device, ev.Device) and device.drain == device.source]
    assert max(given) > 4e-12

    devices, _, _ = make_view(CASES / "extracted_bank.spice", tmp_path, capsys)
    for device in devices:
        if device.drain == device.source:
            assert all(device.values[key] == 0 for key in ev.JUNCTION), device.name
        else:
            assert device.values["as"] < 1e-12


def test_lone_unit_is_cleared(tmp_path, capsys):
    devices, _, _ = make_view(CASES / "extracted_bank.spice", tmp_path, capsys)
    unit = by_nets(devices)[("sg13_lv_nmos", "out", "b0", "out", "vss")]
    assert unit.name == "X6"
    assert [unit.values[key] for key in ev.JUNCTION] == [0, 0, 0, 0]


# DEVICES THAT STAY APART

def test_devices_apart_are_kept_as_written(tmp_path, capsys):
    source = CASES / "extracted_apart.spice"
    _, output, summary = make_view(source, tmp_path, capsys)
    assert summary.startswith("lamina_apart: 8 devices in, 8 out;")
    kept = [line for line in output.read_text().splitlines() if line.startswith("X")]
    assert kept == [line for line in source.read_text().splitlines() if line.startswith("X")]


# ORDER

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_swapped_fingers_sum_on_each_net(tmp_path, capsys, order):
    lines = (CASES / "extracted_swapped.spice").read_text().splitlines()
    fingers = [line for line in lines if line.startswith("X")]
    rest = [line for line in lines if not line.startswith("X")]
    source = tmp_path / "swapped.spice"
    source.write_text("\n".join(rest[:2] + [fingers[index] for index in order] + rest[2:]) + "\n")

    devices, _, _ = make_view(source, tmp_path, capsys)
    assert len(devices) == 1
    device = devices[0]
    assert device.values["w"] == pytest.approx(1.2e-6, rel=1e-9)
    assert device.values["ng"] == 2
    assert junctions(device) == pytest.approx(
        figures(out=(0.15e-12, 2.0e-6), vss=(0.5e-12, 4.0e-6)), rel=1e-9)


# VALUES

@pytest.mark.parametrize("text, number", [
    ("59f", 59e-15), ("0.13851n", 0.13851e-9), ("0.80899m", 0.80899e-3), ("1.49468e-15", 1.49468e-15),
    ("1.2U", 1.2e-6), ("2meg", 2e6), ("0", 0.0), (".5p", 0.5e-12),
])
def test_values(text, number):
    assert ev.value(text, "case") == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("number", [1.6e-6, 0.5542e-12, 59e-15, 8.0, 0.0, 3.2e-9])
def test_written_values_read_back(number):
    assert ev.value(ev.number_text(number), "case") == pytest.approx(number, rel=1e-9)


# BROKEN INPUTS

@pytest.mark.parametrize("name, message", [
    ("extracted_absent.spice", "cannot read"),
    ("extracted_garbled.spice", "cannot read the setting"),
    ("extracted_no_ps.spice", "has no ps"),
    ("extracted_bad_value.spice", "cannot read the value"),
    ("extracted_truncated.spice", "no complete .subckt"),
])
def test_broken_input_fails(tmp_path, name, message):
    output = tmp_path / "view.spice"
    result = run(CASES / name, output)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""
    assert not output.exists()


def test_empty_file_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("")
    assert run(source, tmp_path / "view.spice").returncode == 2


def test_multiplied_device_fails(tmp_path):
    lines = (CASES / "extracted_swapped.spice").read_text().replace("pre_layout=0\n", "pre_layout=0 m=2\n", 1)
    source = tmp_path / "multiplied.spice"
    source.write_text(lines)
    result = run(source, tmp_path / "view.spice")
    assert result.returncode == 2
    assert "m=2" in result.stderr


def test_unknown_element_fails(tmp_path):
    source = tmp_path / "source.spice"
    source.write_text((CASES / "extracted_swapped.spice").read_text().replace("Cw0", "V1", 1))
    assert run(source, tmp_path / "view.spice").returncode == 2


def test_script_passes(tmp_path):
    result = run(CASES / "extracted_bank.spice", tmp_path / "view.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["lamina_bank: 12 devices in, 7 out; 8.1015 fF in, 8.1015 fF out"]


def test_crash_is_no_view(tmp_path, monkeypatch, capsys):
    def broken(elements):
        raise RuntimeError("merge failed")

    monkeypatch.setattr(ev, "view", broken)
    assert ev.main([str(CASES / "extracted_bank.spice"), str(tmp_path / "view.spice")]) == 2
    assert "merge failed" in capsys.readouterr().err
