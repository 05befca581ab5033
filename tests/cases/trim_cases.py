#!/usr/bin/env python3
# Writes the model tables trim_*.table beside this script for the trim logic bench (measure/trim_logic.py).
# The tables are generated, so edit the cases here and run this script again.
from pathlib import Path

FOLDER = Path(__file__).resolve().parent

CODES = 16
TRIMS = 8
STEP = 1.5  # duty per trim code, %
HALF_LEG = 0.75  # duty that the half leg takes off, %


def stage_ps(code):
    return 42.0 + 4.5 * code


def linear(anchor, duty, offset=0.0):
    """Duty with the half leg off that falls by STEP per trim code and reads duty at trim code anchor."""
    return {"off": [duty + STEP * (anchor - trim) for trim in range(TRIMS)], "offset": offset}


# CASES
# The search keeps the largest code whose duty with the half leg off is above 50% (plus the
# detector's offset). Each best case crosses 50% 0.6% below its code, so codes 0 to 7 keep and
# clear each of the three trial bits.
CASES = {f"trim_best{code}": linear(code, 50.6) for code in range(TRIMS)}

# The half-off duty is nearest 50% one code above the floor (49.7% at 4), but the half leg moves
# the floor (51.2% at 3) to 50.45%, which is the exhaustive best.
CASES["trim_floor"] = linear(3, 51.2)

# A hair above 50% at the first trial (code 4) and a hair below at the last (code 3 after 2).
CASES["trim_hair_above"] = linear(4, 50.01)
CASES["trim_hair_below"] = linear(3, 49.99)

# Detector offsets that turn the decision against the sign of the duty error at one trial.
CASES["trim_offset_high"] = linear(5, 50.25, offset=0.4)
CASES["trim_offset_low"] = linear(2, 49.75, offset=-0.4)


def table(case):
    lines = [f"stage_ps {code} {stage_ps(code):.2f}" for code in range(CODES)]
    for trim, duty in enumerate(case["off"]):
        lines.append(f"duty_pct {trim} 0 {duty:.3f}")
        lines.append(f"duty_pct {trim} 1 {duty - HALF_LEG:.3f}")
    lines.append(f"det_offset_pct {case['offset']:.3f}")
    return "\n".join(lines) + "\n"


def tables():
    return {f"{name}.table": table(case) for name, case in CASES.items()}


if __name__ == "__main__":
    for name, text in tables().items():
        (FOLDER / name).write_text(text)
