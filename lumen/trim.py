"""Output conductance trim."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from typing import Protocol, Sequence

import numpy as np

from lumen import measure

CODES = range(16)
RESET_CODE = 8
V_LOW = 0.1
V_HIGH = 0.7
V_REF = 0.4
SWEEP = tuple(float(v) for v in np.round(np.linspace(V_LOW, V_HIGH, 13), 6))
VPAD_RANGE = (0.0, 2.0)
I_INPUT = 1e-6
VOLTAGE_MATCH = 1e-6
FLAT_LIMIT_PCT = 0.5
MAX_STEPS = 2

# Array geometry, base length over the bit-0 segment length
LB_RATIO = 13.0

# Guard band as a share of the array span, set from the drift of gout between
# 1.8 V and 27 C and the supply and temperature corners, plus the bend of the
# local slope along the sweep
GUARD = 0.65
HEADER = ("code", "vpad", "ipad")
COMMENT = "#"

# Pad current band at 1 uA of input. Every corner and code gives 1.0 to
# 1.4 uA, and a lost or wrong exponent moves a record by decades.
IPAD_RANGE = (0.5e-6, 2.0e-6)

# Largest spread of one code's currents over their median. Code 0 of a
# real part holds about 5 nS, 0.3 % over 0.1 to 0.7 V, while 10 % takes
# 170 nS and a slipped digit moves a record by 10 % or more.
SPREAD_LIMIT = 0.1

# Exit codes of the command line
EXIT_TRIMMED = 0
EXIT_REJECT = 1
EXIT_REFUSED = 2


class RecordError(ValueError):
    """Measurement records that are missing, garbled or inconsistent."""


class TrimError(ValueError):
    """Measurements that are valid but cannot be trimmed."""


@dataclass(frozen=True)
class Record:
    code: int
    vpad: float
    ipad: float


class Backend(Protocol):
    def measure(self, code: int, voltages: Sequence[float]) -> Sequence[float]:
        """Pad currents in A, out of the pad, at 1 uA of input, one per voltage."""


@dataclass(frozen=True)
class Verification:
    code: int
    flat_pct: float
    gout: float
    gout_ls: float


@dataclass(frozen=True)
class TrimResult:
    code: int
    flat_pct: float
    gout_ns: float
    gout_ls_ns: float
    flat_ok: bool
    predicted_code: int
    steps: int
    guard_met: bool
    fit_a_ns: float
    fit_k_ns: float
    flat_untrimmed_pct: float
    gout_untrimmed_ns: float


# Record checks

def _check_record(code, vpad, ipad, where):
    if not (isinstance(code, (int, np.integer)) and not isinstance(code, bool)):
        raise RecordError(f"{where}: code {code!r} is not an integer")
    if code not in CODES:
        raise RecordError(f"{where}: code {code} lies outside 0 to 15")
    for name, value in (("vpad", vpad), ("ipad", ipad)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise RecordError(f"{where}: {name} {value!r} is not a number")
        if not math.isfinite(value):
            raise RecordError(f"{where}: {name} {value!r} is not finite")
    if not VPAD_RANGE[0] <= vpad <= VPAD_RANGE[1]:
        low, high = VPAD_RANGE
        raise RecordError(f"{where}: vpad {vpad:g} V lies outside {low:g} to {high:g} V")
    if ipad <= 0.0:
        raise RecordError(f"{where}: ipad {ipad:g} A must be positive (current out of the pad)")
    low, high = IPAD_RANGE
    if not low <= ipad <= high:
        raise RecordError(
            f"{where}: ipad {ipad:g} A lies outside {low * 1e6:g} to {high * 1e6:g} uA, "
            f"the pad current at {I_INPUT * 1e6:g} uA of input"
        )


def _check_spread(code, currents, places):
    """Refuse a code whose currents disagree, naming the one farthest from the median."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2:
        return
    median = float(np.median(currents))
    spread = float(np.ptp(currents)) / median
    if spread <= SPREAD_LIMIT:
        return
    worst = int(np.argmax(np.abs(currents - median)))
    raise RecordError(
        f"{places[worst]}: ipad {currents[worst]:g} A of code {code} lies {abs(currents[worst] / median - 1) * 100:.3g} % "
        f"from the code's median {median:g} A, and the code spreads {spread * 100:.3g} % against "
        f"at most {SPREAD_LIMIT * 100:g} %"
    )


def _find_inconsistent(records, places):
    by_code = {}
    for record, place in zip(records, places):
        by_code.setdefault(record.code, []).append((record.ipad, place))
    for code in sorted(by_code):
        currents, code_places = zip(*by_code[code])
        _check_spread(code, currents, code_places)


def _number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {name} {text!r} is not finite")
    return value


def _parse_row(row, where):
    if len(row) != len(HEADER):
        raise RecordError(f"{where}: expected {len(HEADER)} fields ({','.join(HEADER)}), got {len(row)}")
    fields = [field.strip() for field in row]
    for name, field in zip(HEADER, fields):
        if field == "":
            raise RecordError(f"{where}: field {name} is empty")
    code_value = _number(fields[0], "code", where)
    if not code_value.is_integer():
        raise RecordError(f"{where}: code {fields[0]!r} is not an integer")
    vpad = _number(fields[1], "vpad", where)
    ipad = _number(fields[2], "ipad", where)
    record = Record(int(code_value), vpad, ipad)
    _check_record(record.code, record.vpad, record.ipad, where)
    return record


def _find_duplicates(records, places):
    by_code = {}
    for index, record in enumerate(records):
        by_code.setdefault(record.code, []).append((record.vpad, index))
    for code, points in by_code.items():
        points.sort()
        for (v_first, first), (v_second, second) in zip(points, points[1:]):
            if v_second - v_first <= VOLTAGE_MATCH:
                first, second = sorted((first, second))
                raise RecordError(f"{places[second]}: code {code} at {v_second:g} V repeats {places[first]}")


def read_records(path):
    """Read code,vpad,ipad records from a CSV file, refusing any bad line."""
    with open(path, newline="") as handle:
        try:
            rows = list(csv.reader(handle))
        except csv.Error as error:
            raise RecordError(f"{path}: unreadable CSV: {error}") from None

    # Skip comment lines, keeping the file's line numbers
    lines = [
        (number, row) for number, row in enumerate(rows, start=1)
        if not (row and row[0].lstrip().startswith(COMMENT))
    ]
    if not lines:
        raise RecordError(f"{path}: file is empty")

    # Check the header
    number, row = lines[0]
    if not row or all(field.strip() == "" for field in row):
        raise RecordError(f"{path} line {number}: blank line")
    header = tuple(field.strip() for field in row)
    if header != HEADER:
        raise RecordError(f"{path} line {number}: header must be {','.join(HEADER)}, got {','.join(header)}")

    # Parse every line
    records = []
    places = []
    for number, row in lines[1:]:
        where = f"{path} line {number}"
        if not row or all(field.strip() == "" for field in row):
            raise RecordError(f"{where}: blank line")
        records.append(_parse_row(row, where))
        places.append(f"line {number}")
    if not records:
        raise RecordError(f"{path}: no records after the header")

    # Refuse repeated points and codes that disagree
    try:
        _find_duplicates(records, places)
        _find_inconsistent(records, places)
    except RecordError as error:
        raise RecordError(f"{path} {error}") from None
    return records


# Measurement back end

class TableBackend:
    """Back end that answers from a fixed table of records."""

    def __init__(self, records):
        records = list(records)
        if not records:
            raise RecordError("no records in the table")
        for index, record in enumerate(records):
            _check_record(record.code, record.vpad, record.ipad, f"record {index}")
        places = [f"record {index}" for index in range(len(records))]
        _find_duplicates(records, places)
        _find_inconsistent(records, places)

        # Sort each code by pad voltage
        self._table = {}
        for record in records:
            self._table.setdefault(record.code, []).append((record.vpad, record.ipad))
        for code in self._table:
            points = sorted(self._table[code])
            self._table[code] = (np.array([p[0] for p in points]), np.array([p[1] for p in points]))

    def measure(self, code, voltages):
        if code not in self._table:
            raise RecordError(f"no records for code {code}")
        table_v, table_i = self._table[code]
        currents = []
        for voltage in voltages:
            index = int(np.argmin(np.abs(table_v - voltage)))
            if abs(table_v[index] - voltage) > VOLTAGE_MATCH:
                raise RecordError(f"no record for code {code} at {voltage:g} V")
            currents.append(float(table_i[index]))
        return currents


def _measure(backend, code, voltages):
    currents = backend.measure(code, list(voltages))
    try:
        currents = np.asarray(currents, dtype=float)
    except (TypeError, ValueError):
        raise RecordError(f"back end returned non-numeric currents for code {code}") from None
    if currents.shape != (len(voltages),):
        raise RecordError(
            f"back end returned {currents.size} currents for {len(voltages)} voltages at code {code}"
        )
    places = [f"code {code} at {voltage:g} V" for voltage in voltages]
    for place, voltage, current in zip(places, voltages, currents):
        _check_record(code, voltage, float(current), place)
    _check_spread(code, currents, places)
    return currents


# Array model

def array_conductance(code, lb_ratio=LB_RATIO):
    """Relative conductance h(c) = 1/(lb_ratio + 15 - c) of the error array."""
    return 1.0 / (lb_ratio + 15 - np.asarray(code, dtype=float))


def _check_parameters(lb_ratio, guard):
    if not (math.isfinite(lb_ratio) and lb_ratio > 0.0):
        raise ValueError(f"lb_ratio must be positive and finite, got {lb_ratio!r}")
    if not (math.isfinite(guard) and 0.0 <= guard < 1.0):
        raise ValueError(f"guard must lie from 0 up to 1, got {guard!r}")


def fit_gout(gout_low, gout_high, lb_ratio=LB_RATIO):
    """Fit gout(c) = a - k h(c) to the slopes at codes 0 and 15, return (a, k)."""
    h_low = array_conductance(0, lb_ratio)
    h_high = array_conductance(15, lb_ratio)
    k = (gout_low - gout_high) / (h_high - h_low)
    if not k > 0.0:
        raise TrimError(
            f"output conductance does not fall from code 0 to code 15 "
            f"({gout_low * 1e9:.3f} nS to {gout_high * 1e9:.3f} nS), the array does not act"
        )
    return float(gout_low + k * h_low), float(k)


def predict_code(a, k, lb_ratio=LB_RATIO, guard=GUARD):
    """Highest code whose predicted gout is at least guard times the array span.

    The span is gout(0) - gout(15). The guard band keeps the trimmed part at
    positive output resistance after temperature and supply move the null and
    across the bend of the local slope along the sweep, both of which scale
    with the array's conductance. Returns (code, met). When no code
    qualifies, code 0 is returned with met set to False.
    """
    codes = np.arange(16)
    gout = a - k * array_conductance(codes, lb_ratio)
    span = gout[0] - gout[15]
    qualified = np.nonzero(gout >= guard * span)[0]
    if qualified.size == 0:
        return 0, False
    return int(qualified[-1]), True


# Procedure

def verify(backend, code):
    """Sweep the pad from 0.1 to 0.7 V at one code and judge the figures."""
    currents = _measure(backend, code, SWEEP)
    return Verification(
        code=code,
        flat_pct=measure.flatness_pct(SWEEP, currents, V_REF),
        gout=measure.gout_local_min(SWEEP, currents),
        gout_ls=measure.gout_ls(SWEEP, currents),
    )


def _end_slope(backend, code):
    currents = _measure(backend, code, (V_LOW, V_HIGH))
    return -(currents[1] - currents[0]) / (V_HIGH - V_LOW)


def trim(backend, lb_ratio=LB_RATIO, guard=GUARD, flat_limit_pct=FLAT_LIMIT_PCT, max_steps=MAX_STEPS,
         reset_sweep=True):
    """Find the trim code that leaves the output conductance positive with a guard band."""
    lb_ratio = float(lb_ratio)
    guard = float(guard)
    _check_parameters(lb_ratio, guard)

    # Record the reset code as found, unless the caller judges it elsewhere
    untrimmed = verify(backend, RESET_CODE) if reset_sweep else None

    # Fit the array from the two end codes
    a, k = fit_gout(_end_slope(backend, 0), _end_slope(backend, 15), lb_ratio)
    predicted, met = predict_code(a, k, lb_ratio, guard)

    # Verify and step at most max_steps codes
    result = verify(backend, predicted)
    steps = 0
    while steps < max_steps:
        if result.gout <= 0.0:
            if result.code == 0:
                break
            result = verify(backend, result.code - 1)
            steps += 1
            continue
        if result.flat_pct > flat_limit_pct and result.code < 15:
            above = verify(backend, result.code + 1)
            if above.gout > 0.0:
                result = above
                steps += 1
                continue
        break

    return TrimResult(
        code=result.code,
        flat_pct=result.flat_pct,
        gout_ns=result.gout * 1e9,
        gout_ls_ns=result.gout_ls * 1e9,
        flat_ok=bool(result.flat_pct <= flat_limit_pct and result.gout > 0.0),
        predicted_code=predicted,
        steps=steps,
        guard_met=met,
        fit_a_ns=a * 1e9,
        fit_k_ns=k * 1e9,
        flat_untrimmed_pct=untrimmed.flat_pct if untrimmed else math.nan,
        gout_untrimmed_ns=untrimmed.gout * 1e9 if untrimmed else math.nan,
    )


def reject_reason(result, flat_limit_pct=FLAT_LIMIT_PCT):
    """Why no code trims the part, or None when the chosen code meets the flat row."""
    if result.flat_ok:
        return None
    where = f"code {result.code} after {result.steps} step{'' if result.steps == 1 else 's'}"
    if result.gout_ns <= 0.0:
        if result.code == 0:
            return f"gout is {result.gout_ns:.3f} nS at code 0, so the null lies below the array"
        return f"gout is {result.gout_ns:.3f} nS at {where}, negative output resistance"
    if result.code == 15:
        return f"flat_pct is {result.flat_pct:.3f} % at code 15 against {flat_limit_pct:g} %, so the null lies above the array"
    return f"flat_pct is {result.flat_pct:.3f} % at {where} against {flat_limit_pct:g} %"


# Command line

def format_result(result):
    lines = []
    for name in (
        "code", "flat_pct", "gout_ns", "gout_ls_ns", "flat_ok", "predicted_code", "steps",
        "guard_met", "flat_untrimmed_pct", "gout_untrimmed_ns",
    ):
        value = getattr(result, name)
        if isinstance(value, bool):
            text = "true" if value else "false"
        elif isinstance(value, float):
            text = f"{value:.4f}"
        else:
            text = str(value)
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="trim",
        description="Trim the receiver output conductance from pad measurements.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog=(
            "Lines of the records file that begin with # are comments.\n\n"
            "exit status:\n"
            f"  {EXIT_TRIMMED}  the part is trimmed, figures on stdout\n"
            f"  {EXIT_REJECT}  the part is rejected because no code trims it (the array does not act,\n"
            f"     or the chosen code keeps gout at or below 0 or flat_pct over {FLAT_LIMIT_PCT:g} %),\n"
            "     figures on stdout when there are any and the reason on stderr\n"
            f"  {EXIT_REFUSED}  the records or the arguments are refused (missing, unreadable, garbled\n"
            "     or inconsistent records), nothing on stdout"
        ),
    )
    parser.add_argument("--records", required=True, help="CSV file with header code,vpad,ipad")
    parser.add_argument(
        "--lb-ratio", type=float, default=LB_RATIO, help=f"array length ratio Lb/L0 (default {LB_RATIO:g})"
    )
    parser.add_argument(
        "--guard", type=float, default=GUARD, help=f"guard band as a share of the array span (default {GUARD:g})"
    )
    args = parser.parse_args(argv)

    # Run the procedure and map refusals to exit codes
    try:
        backend = TableBackend(read_records(args.records))
        result = trim(backend, lb_ratio=args.lb_ratio, guard=args.guard)
    except TrimError as error:
        print(f"trim: error: part rejected: {error}", file=sys.stderr)
        return EXIT_REJECT
    except (ValueError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return EXIT_REFUSED

    # Print the figures, then reject a part that no code trims
    print(format_result(result))
    reason = reject_reason(result)
    if reason is not None:
        print(f"trim: error: part rejected: {reason}", file=sys.stderr)
        return EXIT_REJECT
    return EXIT_TRIMMED


if __name__ == "__main__":
    sys.exit(main())
