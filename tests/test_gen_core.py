import json
import subprocess
import sys
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
GENERATOR = CELLS / "gen_core.py"
OUTPUTS = [f"{name}.{kind}" for name in ("lamina_vdi", "lamina_vdi_track", "lamina_xnor") for kind in ("sch", "sym")]


def generate(sizes, out):
    return subprocess.run([sys.executable, str(GENERATOR), "--sizes", str(sizes), "--out", str(out)],
                          capture_output=True, text=True)


def test_output_matches_committed_cells(tmp_path):
    result = generate(CELLS / "core_sizes.json", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in OUTPUTS:
        assert (tmp_path / name).read_bytes() == (CELLS / name).read_bytes(), name


@pytest.mark.parametrize("missing", ["main_n", "bank_p", "leg_half_n_enable", "xnor_inv_n", "xnor_core_p"])
def test_missing_size_fails(tmp_path, missing):
    sizes = json.loads((CELLS / "core_sizes.json").read_text())
    del sizes[missing]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    result = generate(path, tmp_path)
    assert result.returncode != 0
    assert missing in result.stderr
    assert not (tmp_path / "lamina_vdi.sch").exists()


def test_missing_reason_fails(tmp_path):
    sizes = json.loads((CELLS / "core_sizes.json").read_text())
    del sizes["main_p"]["why"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    assert generate(path, tmp_path).returncode != 0
