import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import kit_rule_cases as cases
import kit_rules

SCRIPT = ROOT / "layout" / "kit_rules.py"
RULES = ["LU.b"] + [rule for rule, *_ in kit_rules.WIDE_SPACING]


@pytest.fixture(scope="module")
def written():
    return cases.write_all()


def report(text):
    counts = {match[1]: int(match[2]) for match in re.finditer(r"^([\w.]+)\s+(\d+) violations?", text, re.M)}
    worst = re.search(r"worst (?:space )?([\d.]+) um .* at \(([-\d.]+), ([-\d.]+)\)", text)
    return counts, worst


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


# CASES

@pytest.mark.parametrize("name", list(cases.CASES))
def test_case(written, name, capsys):
    case = cases.CASES[name]
    code = kit_rules.main([str(written[name])])
    counts, worst = report(capsys.readouterr().out)
    assert list(counts) == RULES
    assert {rule: count for rule, count in counts.items() if count} == case.counts
    assert code == (1 if case.counts else 0)
    if case.worst:
        figure, x = case.worst
        assert float(worst[1]) == pytest.approx(figure, abs=1e-3)
        if x is not None:
            assert float(worst[2]) == pytest.approx(x, abs=1e-3)


def test_script_passes_and_fails(written):
    clean = run(written["lub_diagonal_19p9"])
    assert clean.returncode == 0, clean.stderr
    assert clean.stdout.splitlines()[-1] == "PASS: 0 violations"
    dirty = run(written["lub_diagonal_20p1"], "case")
    assert dirty.returncode == 1, dirty.stderr
    assert dirty.stdout.splitlines()[-1] == "FAIL: 1 violation"


# BROKEN INPUTS

def test_missing_file_fails():
    result = run(cases.FOLDER / "absent.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_garbled_file_fails():
    path = cases.FOLDER / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(64))
    assert run(path).returncode == 2


def test_empty_file_fails():
    path = cases.FOLDER / "empty.gds"
    path.write_bytes(b"")
    assert run(path).returncode == 2


def test_truncated_file_fails(written):
    path = cases.FOLDER / "truncated.gds"
    path.write_bytes(written["m1e_close"].read_bytes()[:150])
    assert run(path).returncode == 2


def test_missing_top_cell_fails(written):
    result = run(written["m1e_close"], "nocell")
    assert result.returncode == 2
    assert "no cell nocell" in result.stderr


def test_two_top_cells_need_a_name():
    path = cases.FOLDER / "two.gds"
    layout = kit_rules.db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(kit_rules.db.Box(0, 0, 500, 500))
    layout.write(str(path))
    assert run(path).returncode == 2
    assert run(path, "second").returncode == 0


def test_empty_top_cell_fails():
    path = cases.FOLDER / "blank.gds"
    layout = kit_rules.db.Layout()
    layout.create_cell("blank")
    layout.write(str(path))
    assert run(path).returncode == 2


def test_crash_is_no_verdict(written, monkeypatch, capsys):
    def broken(*args):
        raise RuntimeError("boolean failed")

    monkeypatch.setattr(kit_rules, "latchup", broken)
    assert kit_rules.main([str(written["m1e_pass"])]) == 2
    assert "boolean failed" in capsys.readouterr().err
