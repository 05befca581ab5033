import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow"))
import flow_figures as ff

UNITS = " time 1ns\n capacitance 1pF\n resistance 1kohm\n"


def path(slack, state="MET"):
    return ("Startpoint: done$_DFFE_NN0P_\nEndpoint: code[1] (output port clocked by clk_ref)\n"
            f"-------------------------------------------------------------------------------\n"
            f"                                 {slack:.4f}   slack ({state})\n\n")


def sta_log(slacks, check="max", worst=None):
    worst = min(slacks) if worst is None else worst
    return UNITS + "".join(path(slack, "MET" if slack >= 0 else "VIOLATED") for slack in slacks) + \
        f"worst slack {check} {worst:.4f}\n"


ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 9.
Viol/Layer      Metal2
Metal Spacing        6
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
"""

DRC_REPORT = """\
violation type: Short
  srcs: net:_012_ net:_013_
  bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
violation type: Metal Spacing
  srcs: net:_020_ net:VSS
  bbox = ( 12.1, 21.2 ) - ( 12.3, 21.4 ) on Layer Metal3
"""


# KNOWN ANSWERS

def test_worst_slack_in_both_orders():
    assert ff.worst_slack(sta_log([6.5254, 7.2749]), "max") == pytest.approx(6.5254)
    assert ff.worst_slack(sta_log([7.2749, 6.5254]), "max") == pytest.approx(6.5254)


def test_negative_slack_keeps_its_sign():
    assert ff.worst_slack(sta_log([0.2, -0.0770], "min"), "min") == pytest.approx(-0.077)


def test_route_violations_take_the_last_counts():
    assert ff.route_violations(ROUTE_LOG, DRC_REPORT) == 2 + 3


def test_clean_route_reads_zero():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert ff.route_violations(log, "") == 0


def test_figures_from_files(tmp_path, capsys):
    files = {"slow": sta_log([6.5254, 7.0]), "fast": sta_log([0.077, 10.18], "min"),
             "route": "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n",
             "drc": ""}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    assert ff.main(["--setup", str(tmp_path / "slow"), "--hold", str(tmp_path / "fast"),
                    "--route-log", str(tmp_path / "route"), "--drc", str(tmp_path / "drc")]) == 0
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 6.5254", "hold_slack_ns = 0.0770",
                                                    "violations = 0"]


# MISSING OR GARBLED

@pytest.mark.parametrize("text", [
    "",
    sta_log([6.5], "min"),
    sta_log([6.5]).replace("worst slack max 6.5000\n", ""),
    sta_log([6.5]).replace("6.5000\n", "INF\n"),
    sta_log([6.5]).replace("6.5000\n", "six\n"),
    sta_log([6.5]) + "worst slack max 6.5000\n",
    sta_log([6.5]).replace(" time 1ns", " time 1ps"),
    sta_log([6.5]).replace(" time 1ns\n", ""),
    sta_log([6.5], worst=7.5),
    UNITS + "worst slack max 6.5000\n",
    sta_log([6.5]) + "Warning: There are 2 unconstrained endpoints.\n",
    "Error: cannot read liberty\n" + sta_log([6.5]),
])
def test_worst_slack_must_be_whole(text):
    with pytest.raises(ff.ReportError):
        ff.worst_slack(text, "max")


@pytest.mark.parametrize("log, drc", [
    ("", ""),
    ("[INFO ANT-0002] Found 0 net violations.\n", ""),
    ("[INFO DRT-0199]   Number of violations = 0.\n", ""),
    ("[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n", DRC_REPORT),
    (ROUTE_LOG, ""),
])
def test_route_report_must_be_whole(log, drc):
    with pytest.raises(ff.ReportError):
        ff.route_violations(log, drc)


def test_missing_file_fails(tmp_path):
    missing = str(tmp_path / "missing.log")
    assert ff.main(["--setup", missing, "--hold", missing, "--route-log", missing, "--drc", missing]) == 1
