"""Trim case writer."""

import random
import sys
from pathlib import Path

CODES = range(16)
SWEEP = tuple(round(0.1 + 0.05 * index, 6) for index in range(13))
I0 = 1e-6
V_REF = 0.4
LB_RATIO = 13.0

# Keep the span gout(0) - gout(15) at 280 x 15/364 = 11.54 nS, so the default
# guard of 0.65 lies at 7.5 nS. A code just above it then stays under the
# 0.5 % flatness limit, which the linear model reaches at 8.33 nS.
K_NS = 280.0

# Pick a in nS for each expected code
CASES = {
    # gout(0) = 7.70 nS clears 7.5 nS, gout(1) = 7.33 nS does not
    "trim_code0.csv": dict(a_ns=17.7),
    # gout(7) = 7.67 nS clears 7.5 nS, gout(8) = 7.00 nS does not
    "trim_code7.csv": dict(a_ns=21.0),
    # gout(15) = 7.86 nS clears 7.5 nS and is flat to 0.47 %
    "trim_code15.csv": dict(a_ns=29.4),
    # The first interval (0.1 to 0.15 V) sees gout - 0.275 V x 29 nS/V, which
    # is -0.31 nS at code 7 and +0.30 nS at code 6, flat to 0.496 %
    "trim_curved.csv": dict(a_ns=21.0, curvature_ns=29.0),
    "trim_no_array.csv": dict(a_ns=21.0, k_ns=0.0),
}


def pad_current(code, vpad, a_ns, k_ns=K_NS, curvature_ns=0.0, lb_ratio=LB_RATIO):
    """Pad current in A with gout(c) = a - k/(lb_ratio + 15 - c) at V_REF.

    curvature_ns is the change of local gout per volt (nS/V), so the local
    slope is gout(c) + curvature (v - V_REF) while the least-squares slope
    over the symmetric sweep stays gout(c).
    """
    gout = (a_ns - k_ns / (lb_ratio + 15 - code)) * 1e-9
    offset = vpad - V_REF
    return I0 - gout * offset - 0.5 * curvature_ns * 1e-9 * offset * offset


def make_records(**model):
    return [(code, vpad, pad_current(code, vpad, **model)) for code in CODES for vpad in SWEEP]


def csv_text(rows, header="code,vpad,ipad"):
    lines = [header] + [f"{code},{vpad:.3f},{ipad:.12e}" for code, vpad, ipad in rows]
    return "\n".join(lines) + "\n"


def replace_line(text, number, line):
    lines = text.split("\n")
    lines[number] = line
    return "\n".join(lines)


def garbled_cases(base):
    """Broken variants of trim_code7.csv, one fault each."""
    lines = base.split("\n")
    missing = "\n".join(line for line in lines if line != lines[-2])
    return {
        "trim_bad_text.csv": replace_line(base, 5, "0,0.250,1.0e-6x"),
        "trim_bad_field.csv": replace_line(base, 5, "0,0.250"),
        "trim_bad_empty_field.csv": replace_line(base, 5, "0,,1.000000000000e-06"),
        "trim_bad_duplicate.csv": base + lines[20] + "\n",
        "trim_bad_missing_point.csv": missing,
        "trim_bad_code.csv": replace_line(base, 5, "16,0.250,1.000000000000e-06"),
        "trim_bad_code_fraction.csv": replace_line(base, 5, "7.5,0.250,1.000000000000e-06"),
        "trim_bad_sign.csv": replace_line(base, 5, lines[5].replace(",1.", ",-1.")),
        "trim_bad_vpad.csv": replace_line(base, 5, "0,2.500,1.000000000000e-06"),
        "trim_bad_nan.csv": replace_line(base, 5, "0,0.250,nan"),
        "trim_bad_header.csv": replace_line(base, 0, "code,v,i"),
        "trim_bad_empty.csv": "",
    }


def all_cases():
    files = {name: csv_text(make_records(**model)) for name, model in CASES.items()}

    # Shuffle the code 7 table with a fixed seed
    rows = make_records(**CASES["trim_code7.csv"])
    random.Random(7).shuffle(rows)
    files["trim_code7_shuffled.csv"] = csv_text(rows)

    files.update(garbled_cases(files["trim_code7.csv"]))
    return files


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    for name, text in sorted(all_cases().items()):
        (folder / name).write_text(text)
        print(f"wrote {folder / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
