import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
GENERATOR = CELLS / "gen_core.py"
OUTPUTS = [f"{name}.{kind}" for name in ("lamina_vdi", "lamina_vdi_track") for kind in ("sch", "sym")]
DEVICE = re.compile(r"\{name=(\w+)\nl=([\d.]+)u\nw=([\d.]+)u\nng=(\d+)\n")


def generate(sizes, out):
    return subprocess.run([sys.executable, str(GENERATOR), "--sizes", str(sizes), "--out", str(out)],
                          capture_output=True, text=True)


def write_sizes(tmp_path, change):
    sizes = json.loads((CELLS / "core_sizes.json").read_text())
    change(sizes)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    return path


def devices(path):
    return {name: (float(l), float(w), int(ng)) for name, l, w, ng in DEVICE.findall(path.read_text())}


def test_output_matches_committed_cells(tmp_path):
    result = generate(CELLS / "core_sizes.json", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in OUTPUTS:
        assert (tmp_path / name).read_bytes() == (CELLS / name).read_bytes(), name


def test_no_xnor_written(tmp_path):
    assert generate(CELLS / "core_sizes.json", tmp_path).returncode == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(OUTPUTS)


def test_tracking_bank_is_scaled_ring_bank(tmp_path):
    assert generate(CELLS / "core_sizes.json", tmp_path).returncode == 0
    scale = json.loads((CELLS / "core_sizes.json").read_text())["track_scale"]["value"]
    ring = devices(tmp_path / "lamina_vdi.sch")
    track = devices(tmp_path / "lamina_vdi_track.sch")
    for bit in range(4):
        for kind in ("N", "P", "DN", "DP"):
            length, width, fingers = ring[f"MC{kind}{bit}"]
            assert fingers == 2 ** bit
            for stage in ("MC1", "MC2"):
                assert track[f"{stage}{kind}{bit}"] == pytest.approx((length, width * scale, fingers))


def test_trim_legs_are_binary(tmp_path):
    assert generate(CELLS / "core_sizes.json", tmp_path).returncode == 0
    track = devices(tmp_path / "lamina_vdi_track.sch")
    for role in ("LNI", "LNE", "LPI", "LPE"):
        length, width, fingers = track[f"M{role}0"]
        for index, weight in ((1, 2), (2, 4)):
            assert track[f"M{role}{index}"] == pytest.approx((length, width * weight, fingers * weight))


@pytest.mark.parametrize("missing", ["main_n", "bank_p", "decap_n", "track_scale", "track2_p", "leg_n_enable",
                                     "half_p_input"])
def test_missing_size_fails(tmp_path, missing):
    path = write_sizes(tmp_path, lambda sizes: sizes.pop(missing))
    result = generate(path, tmp_path)
    assert result.returncode != 0
    assert missing in result.stderr
    assert not (tmp_path / "lamina_vdi.sch").exists()


def test_missing_reason_fails(tmp_path):
    path = write_sizes(tmp_path, lambda sizes: sizes["main_p"].pop("why"))
    assert generate(path, tmp_path).returncode != 0


GARBLED = [
    ("main_n", "w", "wide"),
    ("main_n", "w", 0.2),
    ("main_p", "l", 0.05),
    ("bank_n", "ng", 0),
    ("bank_p", "ng", 2),
    ("track2_n", "ng", 1.5),
    ("leg_p_input", "w", -0.3),
    ("half_n_enable", "l", None),
    ("track_scale", "value", 1.5),
    ("track_scale", "value", 0.5),
]


@pytest.mark.parametrize("name, key, value", GARBLED)
def test_garbled_size_fails(tmp_path, name, key, value):
    path = write_sizes(tmp_path, lambda sizes: sizes[name].__setitem__(key, value))
    result = generate(path, tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert not (tmp_path / "lamina_vdi.sch").exists()


def test_small_fill_fails(tmp_path):
    path = write_sizes(tmp_path, lambda sizes: sizes.__setitem__("fill_mid", {"w": 0.5, "l": 2.0, "why": "fill"}))
    result = generate(path, tmp_path)
    assert result.returncode != 0
    assert "fill_mid" in result.stderr


def test_unreadable_sizes_fail(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"main_n": {"w": 1.6,')
    assert generate(path, tmp_path).returncode != 0
    assert generate(tmp_path / "absent.json", tmp_path).returncode != 0
