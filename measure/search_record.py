import argparse
import os
import random
import statistics
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as mb
import waveform as wf

CORNERS = ["tt_1p20V_27C", "ss_1p08V_m20C", "ss_1p08V_85C", "ff_1p32V_m20C"]
DIES = 1000
SEED = 20260101

# MISMATCH AT TYPICAL
# Trim code and doubled duty at code 8 after the comparator-driven search, for each of the eight
# samples of the top bench at tt_1p20V_27C, from the whole sign-off run of .ci/run on a clean clone
# of commit b44dbc0 (extracted core). A sample's offset is its duty less the typical core's duty at
# the same trim code with the half leg on, and the dies draw their shift from a normal spread of the
# same standard deviation.
TOP_SAMPLES = [(7, 51.28), (5, 48.92), (4, 52.09), (4, 49.38), (5, 48.33), (5, 52.65), (7, 52.18), (4, 52.40)]

# The comparator's input offset of 3 mV (sigma) is about 0.28% of duty at the detector's input.
COMPARATOR_SIGMA_PCT = 0.28

# A die whose best trim code leaves its duty further than this from 50% is beyond the trim's reach.
REACH_PCT = 1.5


# TABLES

def read_table(path):
    """stage_ps per code and duty_pct per (trim, half) from a model table."""
    stage, duty = {}, {}
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise wf.MeasureError(f"cannot read {path}: {error}") from error
    for words in lines:
        try:
            if words[0] == "stage_ps" and len(words) == 3:
                stage[int(words[1])] = float(words[2])
            elif words[0] == "duty_pct" and len(words) == 4:
                duty[int(words[1]), int(words[2])] = float(words[3])
            elif words[0] == "det_offset_pct" and len(words) == 2:
                float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise wf.MeasureError(f"{path}: unread line {' '.join(words)}") from None
    if set(stage) != set(mb.CODES) or set(duty) != {(trim, half) for trim in mb.TRIMS for half in (0, 1)}:
        raise wf.MeasureError(f"{path}: the table is not whole")
    return stage, duty


def mismatch_sigma(typical_duty, samples):
    """Standard deviation of the samples' duty at code 8 against the typical core's at their trim code."""
    offsets = [duty - typical_duty[trim, 1] for trim, duty in samples]
    return statistics.stdev(offsets), offsets


# DIES

def draw_die(generator, tables, sigma):
    corner = generator.choice(sorted(tables))
    stage, duty = tables[corner]
    shift = generator.gauss(0.0, sigma)
    offset = generator.gauss(0.0, COMPARATOR_SIGMA_PCT)
    return corner, stage, {key: value + shift for key, value in duty.items()}, offset


def summary(results):
    """Share within one code of the exhaustive best, and the worst and mean cycles."""
    if not results:
        raise wf.MeasureError("no die was run")
    within = sum(1 for miss, _ in results if miss <= 1) / len(results)
    cycles = [count for _, count in results]
    return within, max(cycles), statistics.mean(cycles)


# MAIN

def main():
    parser = argparse.ArgumentParser(description="The trim search on the model over drawn dies.")
    parser.add_argument("runs", help="a folder with CORNER/lamina_model.table from the model bench")
    parser.add_argument("--dies", type=int, default=DIES)
    arguments = parser.parse_args()
    try:
        tables = {corner: read_table(os.path.join(arguments.runs, corner, "lamina_model.table")) for corner in CORNERS}
        sigma, offsets = mismatch_sigma(tables[CORNERS[0]][1], TOP_SAMPLES)
        print("sample offsets at code 8: " + " ".join(f"{value:+.2f}" for value in offsets) + f" % (sigma {sigma:.2f} %)")

        generator = random.Random(SEED)
        results = []
        by_corner = {corner: [] for corner in CORNERS}
        misses = {}
        out_of_reach = 0
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        with tempfile.TemporaryDirectory() as folder:
            binary = mb.compile_model(root, folder)
            table = os.path.join(folder, "die.table")
            for die in range(arguments.dies):
                corner, stage, duty, offset = draw_die(generator, tables, sigma)
                mb.write_table(table, stage, duty, offset)
                (trim, cycles), _ = mb.parse_model(mb.run_model(binary, table, search_only=True), search_only=True)
                best = mb.best_trim({code: duty[code, 1] for code in mb.TRIMS})
                if abs(duty[best, 1] - 50.0) > REACH_PCT:
                    out_of_reach += 1
                miss = abs(trim - best)
                results.append((miss, cycles))
                by_corner[corner].append((miss, cycles))
                misses[miss] = misses.get(miss, 0) + 1
                if miss > 1:
                    print(f"die {die}: {corner}, shift {duty[4, 1] - tables[corner][1][4, 1]:+.2f} %, "
                          f"comparator {offset:+.2f} %: trim {trim}, best {best}")

        for corner in CORNERS:
            within, worst, mean = summary(by_corner[corner])
            exact = sum(1 for miss, _ in by_corner[corner] if miss == 0)
            print(f"{corner}: {len(by_corner[corner])} dies, {exact} on the best code, {100 * within:.1f} % within one code, "
                  f"cycles {worst} worst, {mean:.2f} mean")
        print("misses: " + ", ".join(f"{miss} codes {count} dies" for miss, count in sorted(misses.items())))
        print(f"dies whose exhaustive best lies more than {REACH_PCT} % from 50 %: {out_of_reach}")
        within, worst, mean = summary(results)
        wf.figure("dies", len(results))
        wf.figure("within_one_code_pct", 100 * within)
        wf.figure("cycles_worst", worst)
        wf.figure("cycles_mean", mean)
    except (wf.MeasureError, OSError, ValueError) as error:
        print(f"search record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
