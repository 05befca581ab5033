import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform as wf

BENCH = "benches/trim_logic_tb.sv"
RESET_BENCH = "benches/trim_reset_tb.sv"
RTL = "rtl/lamina_trim.sv"
MODEL = "model/lamina_dco.sv"
CASES = "tests/cases/trim_*.table"

BENCH_SUMMARY = re.compile(r"^trim_logic_tb: case (\S+) checks (\d+) failures (\d+)\s*$")
BENCH_FAILURE = re.compile(r"^FAIL (\S+): (.+)$")
BENCH_CASE = re.compile(r"^case (\S+): correct search (\d+), exhaustive best (\d+), (\d+) cycles\s*$")
RESET_SUMMARY = re.compile(r"^trim_reset_tb: checks (\d+) unknown_outputs (\d+)\s*$")
RESET_UNKNOWN = re.compile(r"^UNKNOWN at ")


# PARSING

def only_match(pattern, lines, what):
    found = [match for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise wf.MeasureError(f"{what}: {len(found)} report lines, expected one")
    return found[0]


def parse_bench(text, case):
    """Checks, failures and the failure lines of one run of the logic bench on one case."""
    lines = text.splitlines()
    summary = only_match(BENCH_SUMMARY, lines, f"logic bench, case {case}")
    plan = only_match(BENCH_CASE, lines, f"logic bench, case {case}")
    if summary.group(1) != case or plan.group(1) != case:
        raise wf.MeasureError(f"logic bench, case {case}: the report names case {summary.group(1)}")
    checks, failures = int(summary.group(2)), int(summary.group(3))
    if checks == 0:
        raise wf.MeasureError(f"logic bench, case {case}: no check ran")
    failed = [match for match in map(BENCH_FAILURE.match, lines) if match]
    if len(failed) != failures or any(match.group(1) != case for match in failed):
        raise wf.MeasureError(f"logic bench, case {case}: {len(failed)} failure lines for {failures} failures")
    return {
        "checks": checks,
        "failures": failures,
        "lines": [match.group(0) for match in failed],
        "expected": int(plan.group(2)),
        "best": int(plan.group(3)),
        "cycles": int(plan.group(4)),
    }


def parse_reset(text):
    """Checks, unknown output bits and the reported unknowns of the reset test."""
    lines = text.splitlines()
    summary = only_match(RESET_SUMMARY, lines, "reset test")
    checks, unknown = int(summary.group(1)), int(summary.group(2))
    if checks == 0:
        raise wf.MeasureError("reset test: no check ran")
    reported = [line for line in lines if RESET_UNKNOWN.match(line)]
    if bool(reported) != bool(unknown):
        raise wf.MeasureError(f"reset test: {len(reported)} unknown lines for {unknown} unknown outputs")
    return {"checks": checks, "unknown": unknown, "lines": reported}


# SIMULATION

def compile_bench(folder, name, sources):
    image = os.path.join(folder, f"{name}.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise wf.MeasureError(f"iverilog failed on {name} (exit {result.returncode}):\n{result.stderr}")
    return image


def simulate(image, arguments, log):
    result = subprocess.run(["vvp", "-n", image] + arguments, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise wf.MeasureError(f"vvp failed (exit {result.returncode}); see {log}")
    return result.stdout


def main():
    try:
        root = os.getcwd()
        folder = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "trim_logic")
        os.makedirs(folder, exist_ok=True)
        sources = [os.path.join(root, path) for path in (BENCH, RESET_BENCH, RTL, MODEL)]
        missing = [path for path in sources if not os.path.isfile(path)]
        if missing:
            raise wf.MeasureError(f"missing {missing}")
        cases = sorted(glob.glob(os.path.join(root, CASES)))
        if not cases:
            raise wf.MeasureError(f"no case tables {CASES}")

        bench = compile_bench(folder, "trim_logic_tb", [sources[0], sources[2], sources[3]])
        reset = compile_bench(folder, "trim_reset_tb", [sources[1], sources[2]])

        # LOGIC BENCH
        failures = 0
        for table in cases:
            case = os.path.basename(table).removesuffix(".table")
            text = simulate(bench, [f"+lamina_table={table}", f"+case={case}"], os.path.join(folder, f"{case}.log"))
            report = parse_bench(text, case)
            for line in report["lines"]:
                print(line)
            print(f"case {case}: correct search {report['expected']}, exhaustive best {report['best']}, "
                  f"{report['cycles']} cycles, {report['checks']} checks, {report['failures']} failed")
            failures += report["failures"]

        # RESET TEST
        report = parse_reset(simulate(reset, [], os.path.join(folder, "trim_reset_tb.log")))
        for line in report["lines"]:
            print(line)
        print(f"reset test: {report['checks']} check points, {report['unknown']} unknown output bits")

        wf.figure("failures", failures)
        wf.figure("unknown_outputs", report["unknown"])
    except (wf.MeasureError, OSError) as error:
        print(f"trim_logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
