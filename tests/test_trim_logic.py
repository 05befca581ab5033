import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(HERE, "cases"))
import trim_cases
import trim_logic
import waveform as wf

PASSING = """\
case trim_floor: correct search 3, exhaustive best 3, 9 cycles
trim_logic_tb: case trim_floor checks 4961 failures 0
/work/benches/trim_logic_tb.sv:226: $finish called at 4790500000 (1fs)
"""

FAILING = """\
case trim_floor: correct search 3, exhaustive best 3, 9 cycles
FAIL trim_floor: search ended on 4, a correct search gives 3 at 240.000 ns
FAIL trim_floor: done after 7 cycles, expected 9 at 240.000 ns
trim_logic_tb: case trim_floor checks 4961 failures 2
"""

RESET_PASSING = "trim_reset_tb: checks 1275 unknown_outputs 0\n"
RESET_FAILING = """\
UNKNOWN at 5.201 ns: code xxxx dbl x trim 100 det_en 0 done x
trim_reset_tb: checks 1275 unknown_outputs 6
"""


# KNOWN ANSWERS

def test_bench_report():
    report = trim_logic.parse_bench(PASSING, "trim_floor")
    assert (report["checks"], report["failures"], report["expected"], report["best"], report["cycles"]) == (
        4961, 0, 3, 3, 9)


def test_bench_failures_are_counted_and_kept():
    report = trim_logic.parse_bench(FAILING, "trim_floor")
    assert report["failures"] == 2
    assert report["lines"][0].startswith("FAIL trim_floor: search ended on 4")


def test_reset_report():
    assert trim_logic.parse_reset(RESET_PASSING)["unknown"] == 0
    report = trim_logic.parse_reset(RESET_FAILING)
    assert (report["checks"], report["unknown"], len(report["lines"])) == (1275, 6, 1)


# MISSING OR GARBLED

@pytest.mark.parametrize("text", [
    "",
    PASSING.replace("trim_logic_tb: case trim_floor checks 4961 failures 0\n", ""),
    PASSING.replace("case trim_floor: correct search", "case trim_floor: search"),
    PASSING.replace("failures 0", "failures zero"),
    PASSING.replace("checks 4961", "checks 0"),
    PASSING + "trim_logic_tb: case trim_floor checks 4961 failures 0\n",
    FAILING.replace("failures 2", "failures 1"),
    FAILING.replace("failures 2", "failures 3"),
])
def test_bench_report_must_be_whole(text):
    with pytest.raises(wf.MeasureError):
        trim_logic.parse_bench(text, "trim_floor")


def test_bench_report_of_another_case_fails():
    with pytest.raises(wf.MeasureError):
        trim_logic.parse_bench(PASSING, "trim_best3")


@pytest.mark.parametrize("text", [
    "",
    "trim_reset_tb: checks 1275\n",
    "trim_reset_tb: checks 1275 unknown_outputs -1\n",
    "trim_reset_tb: checks 0 unknown_outputs 0\n",
    RESET_FAILING.splitlines()[1] + "\n",
    RESET_FAILING.splitlines()[0] + "\n" + RESET_PASSING,
    RESET_PASSING + RESET_PASSING,
])
def test_reset_report_must_be_whole(text):
    with pytest.raises(wf.MeasureError):
        trim_logic.parse_reset(text)


# CASE TABLES

def test_tables_match_their_generator():
    for name, text in trim_cases.tables().items():
        with open(os.path.join(HERE, "cases", name)) as handle:
            assert handle.read() == text, name


def test_best_cases_cover_every_code():
    # Codes 0 to 7 keep and clear each of the three trial bits.
    for code in range(8):
        duty = trim_cases.CASES[f"trim_best{code}"]["off"]
        kept = [trim for trim in range(8) if duty[trim] > 50.0]
        assert max(kept, default=-1) == code


# WHOLE BENCH
# One case through Icarus: the floor case must end on code 3 with no failure, and a missing table must fail.

def run_bench(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "measure/trim_logic.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_whole_bench_reads_its_figures(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    assert any(line.startswith("case trim_floor: correct search 3, exhaustive best 3, 9 cycles") for line in lines)


def test_vvp_failure_is_an_error(tmp_path):
    image = trim_logic.compile_bench(str(tmp_path), "trim_logic_tb", [
        os.path.join(ROOT, path) for path in (trim_logic.BENCH, trim_logic.RTL, trim_logic.MODEL)])
    with pytest.raises(wf.MeasureError):
        trim_logic.simulate(image, ["+lamina_table=" + str(tmp_path / "missing.table"), "+case=missing"],
                            str(tmp_path / "missing.log"))


def test_compile_failure_is_an_error(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin x = ; end endmodule\n")
    with pytest.raises(wf.MeasureError):
        trim_logic.compile_bench(str(tmp_path), "broken", [str(broken)])
