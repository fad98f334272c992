"""Trim procedure tests."""

import importlib.util
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

# Pin BLAS to one thread before numpy loads
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import bench, sim, trim  # noqa: E402

spec = importlib.util.spec_from_file_location("trim_make_cases", CASES / "trim_make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def table(**model):
    return [trim.Record(code, vpad, ipad) for code, vpad, ipad in cases.make_records(**model)]


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "lumen.trim", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def parse_output(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = value
    return values


class RecordingBackend:
    def __init__(self, backend):
        self.backend = backend
        self.calls = []

    def measure(self, code, voltages):
        self.calls.append((code, tuple(voltages)))
        return self.backend.measure(code, voltages)


class FixedBackend:
    def __init__(self, answer):
        self.answer = answer

    def measure(self, code, voltages):
        return self.answer(voltages)


# Array model

def test_array_conductance():
    assert trim.LB_RATIO == 13.0
    assert trim.array_conductance(0) == pytest.approx(1.0 / 28.0)
    assert trim.array_conductance(15) == pytest.approx(1.0 / 13.0)
    assert trim.array_conductance(15, lb_ratio=4.0) == pytest.approx(0.25)


def test_fit_recovers_model():
    low = (21.0 - 280.0 / 28.0) * 1e-9
    high = (21.0 - 280.0 / 13.0) * 1e-9
    a, k = trim.fit_gout(low, high)
    assert a == pytest.approx(21.0e-9, rel=1e-9)
    assert k == pytest.approx(280e-9, rel=1e-9)


def test_fit_refuses_array_in_wrong_sense():
    with pytest.raises(trim.TrimError, match="does not fall"):
        trim.fit_gout(2e-9, 5e-9)
    with pytest.raises(trim.TrimError, match="does not fall"):
        trim.fit_gout(5e-9, 5e-9)


def test_sweep_points():
    assert len(trim.SWEEP) == 13
    assert trim.SWEEP[0] == 0.1 and trim.SWEEP[-1] == 0.7
    assert np.allclose(np.diff(trim.SWEEP), 0.05)


# Code prediction

def model_gout(a_ns, k_ns=280.0, lb_ratio=13.0):
    return a_ns - k_ns / (lb_ratio + 15 - np.arange(16))


@pytest.mark.parametrize("name, code", [("trim_code0.csv", 0), ("trim_code7.csv", 7), ("trim_code15.csv", 15)])
def test_case_codes_straddle_guard(name, code):
    assert (cases.LB_RATIO, cases.K_NS) == (13.0, 280.0)
    gout = model_gout(cases.CASES[name]["a_ns"])
    band = 0.65 * (gout[0] - gout[15])
    assert band == pytest.approx(7.5)
    assert gout[code] >= band
    if code < 15:
        assert gout[code + 1] < band


@pytest.mark.parametrize(
    "a_ns, lb_ratio, guard, expected",
    [
        (17.7, 13.0, 0.65, (0, True)),
        (21.0, 13.0, 0.65, (7, True)),
        (29.4, 13.0, 0.65, (15, True)),
        (17.7, 13.0, 0.6, (2, True)),
        (17.7, 13.0, 0.7, (0, False)),
        (21.0, 13.0, 0.6, (8, True)),
        (21.0, 13.0, 0.7, (6, True)),
        (21.0, 13.0, 0.0, (14, True)),
        (29.4, 13.0, 0.7, (14, True)),
        (21.0, 10.0, 0.65, (0, False)),
        (21.0, 16.0, 0.65, (12, True)),
        (29.4, 10.0, 0.65, (9, True)),
    ],
)
def test_predict_code(a_ns, lb_ratio, guard, expected):
    assert trim.predict_code(a_ns * 1e-9, 280e-9, lb_ratio=lb_ratio, guard=guard) == expected


@pytest.mark.parametrize("a_ns, code", [(17.7, 0), (21.0, 7), (29.4, 15)])
def test_predict_code_defaults(a_ns, code):
    assert trim.GUARD == 0.65
    assert trim.predict_code(a_ns * 1e-9, 280e-9) == (code, True)


def test_predict_takes_code_on_band():
    # Put gout(12) exactly on a zero band, because h(12) = 1/16 is exact in binary
    assert trim.predict_code(1e-9 / 16, 1e-9, guard=0.0) == (12, True)


def test_predict_scales_with_array():
    for scale in (0.1, 10.0, 1000.0):
        assert trim.predict_code(21.0e-9 * scale, 280e-9 * scale) == (7, True)


def test_predict_without_qualifying_code():
    # Code 0 holds 7.4 nS, just under the 7.5 nS band
    assert trim.predict_code(17.4e-9, 280e-9) == (0, False)
    assert trim.predict_code(9.5e-9, 280e-9) == (0, False)


# Procedure on synthetic tables

@pytest.mark.parametrize(
    "name, a_ns, code",
    [("trim_code0.csv", 17.7, 0), ("trim_code7.csv", 21.0, 7), ("trim_code15.csv", 29.4, 15)],
)
def test_trim_linear_tables(name, a_ns, code):
    print(f"trimming {name}")
    result = trim.trim(trim.TableBackend(trim.read_records(CASES / name)))
    gout_ns = model_gout(a_ns)[code]
    assert result.code == code
    assert result.predicted_code == code
    assert result.steps == 0
    assert result.guard_met
    assert result.flat_ok
    assert result.flat_pct == pytest.approx(gout_ns * 0.06, rel=1e-6)
    assert result.gout_ns == pytest.approx(gout_ns, rel=1e-6)
    assert result.gout_ls_ns == pytest.approx(gout_ns, rel=1e-6)
    assert result.fit_a_ns == pytest.approx(a_ns, rel=1e-6)
    assert result.fit_k_ns == pytest.approx(280.0, rel=1e-6)


def test_trim_reports_reset_code():
    result = trim.trim(trim.TableBackend(table(a_ns=21.0)))
    assert result.gout_untrimmed_ns == pytest.approx(7.0, rel=1e-6)
    assert result.flat_untrimmed_pct == pytest.approx(0.42, rel=1e-6)


def test_trim_measures_required_points():
    backend = RecordingBackend(trim.TableBackend(table(a_ns=21.0)))
    trim.trim(backend)
    assert backend.calls == [
        (8, trim.SWEEP),
        (0, (0.1, 0.7)),
        (15, (0.1, 0.7)),
        (7, trim.SWEEP),
    ]


def test_trim_without_reset_sweep():
    backend = RecordingBackend(trim.TableBackend(table(a_ns=21.0)))
    result = trim.trim(backend, reset_sweep=False)
    assert backend.calls == [(0, (0.1, 0.7)), (15, (0.1, 0.7)), (7, trim.SWEEP)]
    assert result.code == 7
    assert math.isnan(result.flat_untrimmed_pct) and math.isnan(result.gout_untrimmed_ns)


@pytest.mark.parametrize("guard, code", [(0.0, 14), (0.6, 8), (0.65, 7), (0.7, 6)])
def test_trim_passes_guard(guard, code):
    result = trim.trim(trim.TableBackend(table(a_ns=21.0)), guard=guard)
    assert (result.predicted_code, result.code, result.steps, result.guard_met) == (code, code, 0, True)


def test_trim_passes_lb_ratio():
    # Fit a table made at 13 with 16, so the fitted array is stronger and the code falls by one
    result = trim.trim(trim.TableBackend(table(a_ns=21.0)), lb_ratio=16.0)
    assert (result.predicted_code, result.code, result.steps) == (6, 6, 0)
    assert result.fit_k_ns != pytest.approx(280.0, rel=1e-3)


def test_trim_refuses_curved_code():
    backend = trim.TableBackend(trim.read_records(CASES / "trim_curved.csv"))
    hidden = trim.verify(backend, 7)
    assert hidden.gout_ls > 0.0
    assert hidden.gout < 0.0
    assert trim.verify(backend, 6).gout > 0.0

    result = trim.trim(backend)
    assert result.predicted_code == 7
    assert result.code == 6
    assert result.steps == 1
    assert result.guard_met
    assert result.gout_ns > 0.0
    assert result.gout_ls_ns == pytest.approx(model_gout(21.0)[6], rel=1e-6)
    assert result.flat_ok


def test_trim_stops_after_two_steps_down():
    result = trim.trim(trim.TableBackend(table(a_ns=21.0, curvature_ns=40.0)))
    assert (result.predicted_code, result.code, result.steps) == (7, 5, 2)
    assert result.gout_ns < 0.0
    assert result.gout_ls_ns > 0.0
    assert not result.flat_ok


def test_trim_steps_up_for_flatness():
    # The span is 13.8 nS here, so code 10 (9.08 nS, 0.545 %) is followed by code 11 (7.99 nS)
    result = trim.trim(trim.TableBackend(table(a_ns=27.75, k_ns=336.0)))
    assert (result.predicted_code, result.code, result.steps) == (10, 11, 1)
    assert result.flat_pct == pytest.approx((27.75 - 336.0 / 17.0) * 0.06, rel=1e-6)
    assert result.flat_ok


def test_trim_stops_after_two_steps_up():
    # Codes 1 to 3 all hold more than 70 nS, so none of them is flat
    result = trim.trim(trim.TableBackend(table(a_ns=193.0, k_ns=3000.0)))
    assert (result.predicted_code, result.code, result.steps) == (1, 3, 2)
    assert result.flat_pct > 0.5
    assert not result.flat_ok


def test_trim_no_step_up_into_negative():
    # With the default guard the code above still holds more than half the span.
    # Lower the guard to reach the null, then code 8 (0.60 nS) is taken for
    # flatness but code 9 (-0.14 nS) is not.
    result = trim.trim(trim.TableBackend(table(a_ns=14.6)), guard=0.1, flat_limit_pct=0.01)
    assert (result.predicted_code, result.code, result.steps) == (7, 8, 1)
    assert result.gout_ns == pytest.approx(14.6 - 280.0 / 20.0, rel=1e-6)
    assert not result.flat_ok


def test_trim_without_qualifying_code():
    result = trim.trim(trim.TableBackend(table(a_ns=17.4)))
    assert (result.code, result.predicted_code, result.guard_met) == (0, 0, False)
    assert result.gout_ns == pytest.approx(7.4, rel=1e-6)
    assert result.flat_ok


def test_trim_negative_at_lowest_code():
    result = trim.trim(trim.TableBackend(table(a_ns=9.5)))
    assert (result.code, result.steps, result.guard_met) == (0, 0, False)
    assert result.gout_ns == pytest.approx(-0.5, rel=1e-6)
    assert not result.flat_ok


def test_trim_refuses_dead_array():
    with pytest.raises(trim.TrimError, match="does not act"):
        trim.trim(trim.TableBackend(trim.read_records(CASES / "trim_no_array.csv")))
    with pytest.raises(trim.TrimError, match="does not act"):
        trim.trim(trim.TableBackend(table(a_ns=21.0, k_ns=-100.0)))


@pytest.mark.parametrize(
    "lb_ratio, guard, message",
    [
        (0.0, 0.65, "lb_ratio"),
        (-2.0, 0.65, "lb_ratio"),
        (float("nan"), 0.65, "lb_ratio"),
        (float("inf"), 0.65, "lb_ratio"),
        (13.0, 1.0, "guard"),
        (13.0, -0.1, "guard"),
        (13.0, float("nan"), "guard"),
        (13.0, float("inf"), "guard"),
    ],
)
def test_trim_refuses_bad_parameters(lb_ratio, guard, message):
    backend = RecordingBackend(trim.TableBackend(table(a_ns=21.0)))
    with pytest.raises(ValueError, match=message):
        trim.trim(backend, lb_ratio=lb_ratio, guard=guard)
    assert backend.calls == []


# Record order

@pytest.mark.parametrize(
    "model",
    [
        dict(a_ns=21.0),
        dict(a_ns=21.0, curvature_ns=29.0),
        dict(a_ns=27.75, k_ns=336.0),
        dict(a_ns=193.0, k_ns=3000.0),
    ],
)
def test_order_does_not_matter(model):
    records = table(**model)
    expected = trim.trim(trim.TableBackend(records))
    for seed in range(5):
        shuffled = list(records)
        random.Random(seed).shuffle(shuffled)
        print(f"seed {seed}: code {expected.code}")
        assert trim.trim(trim.TableBackend(shuffled)) == expected
    assert trim.trim(trim.TableBackend(records[::-1])) == expected


def test_shuffled_file_matches():
    ordered = trim.read_records(CASES / "trim_code7.csv")
    shuffled = trim.read_records(CASES / "trim_code7_shuffled.csv")
    assert ordered != shuffled
    assert sorted(ordered, key=lambda r: (r.code, r.vpad)) == sorted(shuffled, key=lambda r: (r.code, r.vpad))
    assert trim.trim(trim.TableBackend(shuffled)) == trim.trim(trim.TableBackend(ordered))


# Garbled records

# The case files begin with a comment line, so records start on line 3
GARBLED = [
    ("trim_bad_text.csv", "line 7: ipad '1.0e-6x' is not a number"),
    ("trim_bad_field.csv", "line 7: expected 3 fields"),
    ("trim_bad_empty_field.csv", "line 7: field vpad is empty"),
    ("trim_bad_duplicate.csv", "line 211: code 1 at 0.4 V repeats line 22"),
    ("trim_bad_code.csv", "line 7: code 16 lies outside 0 to 15"),
    ("trim_bad_code_fraction.csv", "line 7: code '7.5' is not an integer"),
    ("trim_bad_sign.csv", "line 7: ipad .* must be positive"),
    ("trim_bad_vpad.csv", "line 7: vpad 2.5 V lies outside"),
    ("trim_bad_nan.csv", "line 7: ipad 'nan' is not finite"),
    ("trim_bad_header.csv", "line 2: header must be code,vpad,ipad"),
    ("trim_bad_empty.csv", "file is empty"),
    ("trim_bad_exponent.csv", r"line 7: ipad 1.0011 A lies outside 0.5 to 2 uA"),
    ("trim_bad_spread.csv", r"line 7: ipad 1.6011e-06 A of code 0 lies 60.1 % from the code's median"),
]


@pytest.mark.parametrize("name, message", GARBLED)
def test_read_refuses_garbled(name, message):
    with pytest.raises(trim.RecordError, match=message):
        trim.read_records(CASES / name)


def test_missing_point_refused():
    backend = trim.TableBackend(trim.read_records(CASES / "trim_bad_missing_point.csv"))
    with pytest.raises(trim.RecordError, match="no record for code 15 at 0.7 V"):
        trim.trim(backend)


def test_table_refuses_missing_code():
    records = [record for record in table(a_ns=21.0) if record.code != 8]
    with pytest.raises(trim.RecordError, match="no records for code 8"):
        trim.trim(trim.TableBackend(records))


@pytest.mark.parametrize(
    "record, message",
    [
        (trim.Record(7, 0.4, -1e-6), "must be positive"),
        (trim.Record(7, 0.4, 0.0), "must be positive"),
        (trim.Record(-1, 0.4, 1e-6), "outside 0 to 15"),
        (trim.Record(7.0, 0.4, 1e-6), "not an integer"),
        (trim.Record(7, "0.4", 1e-6), "not a number"),
        (trim.Record(7, 0.4, float("inf")), "not finite"),
        (trim.Record(7, -0.1, 1e-6), "outside 0 to 2 V"),
        (trim.Record(7, 0.4 + 5e-7, 1e-6), "repeats"),
    ],
)
def test_table_refuses_bad_record(record, message):
    with pytest.raises(trim.RecordError, match=message):
        trim.TableBackend(table(a_ns=21.0) + [record])


def test_table_refuses_empty():
    with pytest.raises(trim.RecordError, match="no records"):
        trim.TableBackend([])


@pytest.mark.parametrize(
    "answer, message",
    [
        (lambda voltages: [1e-6] * (len(voltages) - 1), "currents for"),
        (lambda voltages: [float("nan")] * len(voltages), "not finite"),
        (lambda voltages: [-1e-6] * len(voltages), "must be positive"),
        (lambda voltages: ["x"] * len(voltages), "non-numeric"),
        (lambda voltages: [1.0] * len(voltages), "lies outside 0.5 to 2 uA"),
    ],
)
def test_backend_answers_checked(answer, message):
    with pytest.raises(trim.RecordError, match=message):
        trim.trim(FixedBackend(answer))


def test_case_files_say_generated():
    for path in sorted(CASES.glob("trim_*.csv")):
        assert path.read_text().startswith("# Generated by trim_make_cases.py"), path.name


def test_empty_file_refused(tmp_path):
    # trim_bad_empty.csv holds its comment line, so check a file of no bytes too
    path = tmp_path / "empty.csv"
    path.write_text("")
    with pytest.raises(trim.RecordError, match="file is empty"):
        trim.read_records(path)


def test_comments_skipped(tmp_path):
    text = (CASES / "trim_code7.csv").read_text()
    lines = text.split("\n")
    lines.insert(20, "# tester restarted here")
    path = tmp_path / "comments.csv"
    path.write_text("\n".join(lines))
    assert trim.read_records(path) == trim.read_records(CASES / "trim_code7.csv")


# Inconsistent records

def replaced(records, index, ipad):
    records = list(records)
    records[index] = trim.Record(records[index].code, records[index].vpad, ipad)
    return records


@pytest.mark.parametrize(
    "ipad, message",
    [
        (1.0, "record 98: ipad 1 A lies outside 0.5 to 2 uA"),
        (1e-12, "record 98: ipad 1e-12 A lies outside"),
        (0.45e-6, "record 98: ipad 4.5e-07 A lies outside"),
        (2.1e-6, "record 98: ipad 2.1e-06 A lies outside"),
        (1.3e-6, "record 98: ipad 1.3e-06 A of code 7 lies 30 % from the code's median"),
        (0.78e-6, "record 98: ipad 7.8e-07 A of code 7 lies 22 % from the code's median"),
    ],
)
def test_table_refuses_inconsistent(ipad, message):
    # Record 98 is code 7 at 0.45 V
    records = table(a_ns=21.0)
    assert (records[98].code, records[98].vpad) == (7, 0.45)
    with pytest.raises(trim.RecordError, match=message):
        trim.TableBackend(replaced(records, 98, ipad))


def test_spread_limit_above_real_gout():
    # 86 nS at code 0 moves the current by 5.2 % over the sweep, far more
    # than any part, and is still taken
    records = table(a_ns=193.0, k_ns=3000.0)
    currents = [record.ipad for record in records if record.code == 0]
    assert 0.05 < (max(currents) - min(currents)) / float(np.median(currents)) < trim.SPREAD_LIMIT
    trim.TableBackend(records)


def test_spread_of_two_records():
    records = [trim.Record(3, 0.1, 1.0e-6), trim.Record(3, 0.7, 1.25e-6)]
    with pytest.raises(trim.RecordError, match="record 0: .* code 3 .* spreads 22.2 % against at most 10 %"):
        trim.TableBackend(records)
    trim.TableBackend([trim.Record(3, 0.1, 1.0e-6), trim.Record(3, 0.7, 1.09e-6)])


def test_codes_judged_apart():
    # Each code may sit anywhere in the band, only its own records must agree
    records = [trim.Record(code, vpad, (0.6 + 0.09 * code) * 1e-6 * (1 + 0.01 * vpad)) for code in range(16) for vpad in trim.SWEEP]
    trim.TableBackend(records)


def test_backend_spread_checked():
    def answer(voltages):
        currents = [1e-6] * len(voltages)
        currents[3] = 1.5e-6
        return currents

    with pytest.raises(trim.RecordError, match="code 8 at 0.25 V: ipad 1.5e-06 A of code 8"):
        trim.trim(FixedBackend(answer))


def test_blank_line_refused(tmp_path):
    text = (CASES / "trim_code7.csv").read_text().replace("\n", "\n\n", 3)
    path = tmp_path / "blank.csv"
    path.write_text(text)
    with pytest.raises(trim.RecordError, match="line 2: blank line"):
        trim.read_records(path)


# Command line

@pytest.mark.parametrize(
    "name, code",
    [("trim_code0.csv", 0), ("trim_code7.csv", 7), ("trim_code7_shuffled.csv", 7), ("trim_code15.csv", 15), ("trim_curved.csv", 6)],
)
def test_cli_trims(name, code):
    print(f"running the command line on {name}")
    completed = run_cli("--records", str(CASES / name))
    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    values = parse_output(completed.stdout)
    assert list(values) == [
        "code", "flat_pct", "gout_ns", "gout_ls_ns", "flat_ok", "predicted_code", "steps",
        "guard_met", "flat_untrimmed_pct", "gout_untrimmed_ns",
    ]
    assert int(values["code"]) == code
    assert values["flat_ok"] == "true"
    assert values["guard_met"] == "true"
    assert float(values["gout_ns"]) > 0.0


def test_cli_passes_options():
    path = CASES / "trim_code7.csv"
    completed = run_cli("--records", str(path), "--lb-ratio", "16", "--guard", "0.6")
    assert completed.returncode == 0, completed.stderr
    expected = trim.trim(trim.TableBackend(trim.read_records(path)), lb_ratio=16.0, guard=0.6)
    assert completed.stdout.strip() == trim.format_result(expected)
    assert expected != trim.trim(trim.TableBackend(trim.read_records(path)), lb_ratio=16.0)
    assert expected != trim.trim(trim.TableBackend(trim.read_records(path)), guard=0.6)


@pytest.mark.parametrize("name", [name for name, _ in GARBLED] + ["trim_bad_missing_point.csv"])
def test_cli_refuses_garbled(name):
    print(f"running the command line on {name}")
    completed = run_cli("--records", str(CASES / name))
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert completed.stderr.startswith("trim: error: ")


def test_cli_refuses_dead_array():
    completed = run_cli("--records", str(CASES / "trim_no_array.csv"))
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert completed.stderr.startswith("trim: error: ")


def test_cli_exit_codes_distinct():
    assert (trim.EXIT_TRIMMED, trim.EXIT_REJECT, trim.EXIT_REFUSED) == (0, 1, 2)
    completed = run_cli("--help")
    assert completed.returncode == 0
    for line in ("0  the part is trimmed", "1  the part is rejected", "2  the records or the arguments are refused"):
        assert line in completed.stdout


# Rejects

REJECTS = [
    ("trim_reject_negative.csv", 0, 0, "gout is -0.500 nS at code 0, so the null lies below the array"),
    ("trim_reject_above.csv", 15, 0, "flat_pct is 1.108 % at code 15 against 0.5 %, so the null lies above the array"),
    ("trim_reject_steps.csv", 5, 2, "gout is -.* nS at code 5 after 2 steps, negative output resistance"),
]


@pytest.mark.parametrize("name, code, steps, reason", REJECTS)
def test_trim_returns_reject(name, code, steps, reason):
    # The procedure still returns its figures, so the bench can count the part as failing
    result = trim.trim(trim.TableBackend(trim.read_records(CASES / name)))
    assert (result.code, result.steps, result.flat_ok) == (code, steps, False)
    assert re.fullmatch(reason, trim.reject_reason(result))


@pytest.mark.parametrize("name", ["trim_code0.csv", "trim_code7.csv", "trim_code15.csv", "trim_curved.csv"])
def test_trimmed_part_not_rejected(name):
    assert trim.reject_reason(trim.trim(trim.TableBackend(trim.read_records(CASES / name)))) is None


def test_reject_over_flat_limit_inside_array():
    result = trim.trim(trim.TableBackend(table(a_ns=193.0, k_ns=3000.0)))
    assert re.fullmatch(r"flat_pct is .* % at code 3 after 2 steps against 0.5 %", trim.reject_reason(result))


@pytest.mark.parametrize("name, code, steps, reason", REJECTS)
def test_cli_rejects(name, code, steps, reason):
    print(f"running the command line on {name}")
    completed = run_cli("--records", str(CASES / name))
    assert completed.returncode == trim.EXIT_REJECT
    values = parse_output(completed.stdout)
    assert (int(values["code"]), values["flat_ok"]) == (code, "false")
    assert re.fullmatch(f"trim: error: part rejected: {reason}\n", completed.stderr)


@pytest.mark.parametrize(
    "arguments",
    [
        ("--records", "tests/cases/trim_absent.csv"),
        ("--records", "tests/cases/trim_code7.csv", "--lb-ratio", "-1"),
        ("--records", "tests/cases/trim_code7.csv", "--lb-ratio", "nan"),
        ("--records", "tests/cases/trim_code7.csv", "--guard", "x"),
        ("--records", "tests/cases/trim_code7.csv", "--guard", "1.0"),
        ("--records", "tests/cases/trim_code7.csv", "--guard", "-0.1"),
        ("--records", "tests/cases/trim_code7.csv", "--guard", "nan"),
        ("--records", "tests/cases/trim_code7.csv", "--margin", "1"),
        (),
    ],
)
def test_cli_refuses_bad_arguments(arguments):
    completed = run_cli(*arguments)
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert "trim: error: " in completed.stderr


# Case files

def test_case_files_current(tmp_path):
    cases.main(["trim_make_cases.py", str(tmp_path)])
    written_names = sorted(path.name for path in tmp_path.iterdir())
    assert written_names == sorted(path.name for path in CASES.glob("trim_*.csv"))
    for written in sorted(tmp_path.iterdir()):
        assert written.read_text() == (CASES / written.name).read_text(), written.name


# Trim bench figures

class FakeSimulator:
    """A simulator at the conditions it was asked for; the corner's own is 1.8 V and 27 C."""

    def __init__(self, conditions):
        self.conditions = conditions
        self.vdd = conditions.get("vdd", 1.8)
        self.temp = conditions.get("temp", 27.0)
        self.header = f"vdd {self.vdd:g}, temp {self.temp:g}"

    @classmethod
    def from_environment(cls, **conditions):
        return cls(conditions)


def bench_backends(monkeypatch, result, tables, tester_header="the tester's own"):
    """Stand the bench's simulators in with tables, one by supply and temperature."""
    built = []

    def backend(simulator):
        key = (simulator.conditions.get("vdd"), simulator.conditions.get("temp"))
        built.append(key)
        return trim.TableBackend(tables[key])

    tester = trim.TableBackend(tables[(None, None)])
    tester.simulator = FakeSimulator({})
    tester.simulator.header = tester_header
    monkeypatch.setattr(bench, "Simulator", FakeSimulator)
    monkeypatch.setattr(bench, "PadBackend", backend)
    monkeypatch.setattr(bench, "trim_part", lambda: (result, tester))
    return built


def test_bench_judges_rejected_part():
    records = trim.read_records(CASES / "trim_reject_negative.csv")
    result = trim.trim(trim.TableBackend(records), reset_sweep=False)
    figures = bench.judge(result, trim.TableBackend(records))
    assert (figures["code"], figures["flat_ok"], figures["untrimmed_ok"]) == (0, 0, 0)
    assert figures["gout_ns"] == pytest.approx(-0.5, rel=1e-6)


def test_bench_counts_reject_as_failing():
    # The corner's table would pass code 5, but the tester rejected the part
    result = trim.trim(trim.TableBackend(trim.read_records(CASES / "trim_reject_steps.csv")), reset_sweep=False)
    assert (result.code, result.flat_ok) == (5, False)
    figures = bench.judge(result, trim.TableBackend(table(a_ns=20.0)))
    assert figures["gout_ns"] > 0.0 and figures["flat_pct"] < trim.FLAT_LIMIT_PCT
    assert figures["flat_ok"] == 0


@pytest.mark.parametrize("a_ns, untrimmed_ok", [(21.0, 1), (20.9, 1), (14.0, 0), (24.0, 0)])
def test_bench_untrimmed_ok(a_ns, untrimmed_ok):
    # Code 8 holds a - 14 nS, flat up to 8.33 nS
    backend = trim.TableBackend(table(a_ns=a_ns))
    result = trim.trim(backend, reset_sweep=False)
    figures = bench.judge(result, backend)
    assert figures["untrimmed_ok"] == untrimmed_ok
    assert figures["gout_untrimmed_ns"] == pytest.approx(a_ns - 14.0, rel=1e-6)


def test_bench_drift():
    result = trim.trim(trim.TableBackend(table(a_ns=21.0)), reset_sweep=False)
    figures = bench.drift(result, {"cold": trim.TableBackend(table(a_ns=22.5)), "hot": trim.TableBackend(table(a_ns=20.0))})
    assert list(figures) == ["drift_cold_ns", "drift_hot_ns"]
    assert figures["drift_cold_ns"] == pytest.approx(1.5, rel=1e-6)
    assert figures["drift_hot_ns"] == pytest.approx(-1.0, rel=1e-6)


@pytest.mark.parametrize(
    "corner, seed, drift",
    [("tt", "", True), ("tt", "7", False), ("tt", "30001", False), ("ff_hot", "", False), ("ss_cold", "3", False)],
)
def test_bench_drift_only_at_nominal_tt(monkeypatch, corner, seed, drift):
    result = trim.trim(trim.TableBackend(table(a_ns=21.0)), reset_sweep=False)
    tables = {(None, None): table(a_ns=21.0)}
    tables.update({conditions: table(a_ns=21.0 + 0.1 * index) for index, conditions in enumerate(bench.DRIFT_CONDITIONS.values())})
    built = bench_backends(monkeypatch, result, tables)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_SEED", seed)

    print(f"trim bench at {corner}, seed {seed!r}")
    figures = bench.trim_bench()
    names = ["drift_cold_ns", "drift_hot_ns", "drift_vlow_ns", "drift_vhigh_ns"]
    if drift:
        assert built == [(None, None)] + list(bench.DRIFT_CONDITIONS.values())
        assert list(figures)[-4:] == names
        assert [figures[name] for name in names] == pytest.approx([0.0, 0.1, 0.2, 0.3], abs=1e-9)
    else:
        assert built == [(None, None)]
        assert not set(names) & set(figures)
    assert figures["flat_ok"] == 1 and figures["code"] == 7


def test_bench_drift_conditions():
    assert bench.DRIFT_CONDITIONS == {"cold": (1.8, 0.0), "hot": (1.8, 70.0), "vlow": (1.62, 27.0), "vhigh": (1.98, 27.0)}


@pytest.mark.parametrize("seed, sample", [("", False), (" ", False), ("1", True), ("40", True), ("30002", True)])
def test_mismatch_sample(monkeypatch, seed, sample):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert bench.mismatch_sample() is sample


@pytest.mark.parametrize("seed, message", [(None, "not set"), ("x", "neither empty nor a seed")])
def test_mismatch_sample_refuses(monkeypatch, seed, message):
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    with pytest.raises(bench.SimulationError, match=message):
        bench.mismatch_sample()


def test_bench_prints_rejected_part(monkeypatch, capsys):
    records = trim.read_records(CASES / "trim_reject_above.csv")
    result = trim.trim(trim.TableBackend(records), reset_sweep=False)
    bench_backends(monkeypatch, result, {(None, None): records})
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    monkeypatch.setenv("SIGNOFF_SEED", "12")
    assert bench.main(["trim"]) == 0
    captured = capsys.readouterr()
    values = parse_output(captured.out)
    assert (values["code"], values["flat_ok"], values["untrimmed_ok"]) == ("15", "0", "0")
    assert "null lies above the array" in captured.err


# Pad sweeps

GOOD = {"v(out)": 0.36, "v(xrx.xtrim.sense)": 0.08, "v(in)": 0.85}
FALSE = {"v(out)": -0.93, "v(xrx.xtrim.sense)": 799.0, "v(in)": 0.83}


class ScriptedSimulator:
    """Answers each ngspice run by the tag at the end of its name."""

    def __init__(self, answers):
        self.vdd = 1.8
        self.temp = 27.0
        self.guess = {}
        self.guess_conditions = None
        self.answers = answers
        self.decks = {}

    def run(self, name, deck, outputs, stepping=True):
        tag = next(tag for tag in sorted(self.answers, key=len, reverse=True) if name.endswith(tag))
        self.decks[name] = deck
        points = self.answers[tag](deck)
        sweep = {"v-sweep": np.array([point[0] for point in points])}
        sweep["i(vpad)"] = np.array([point[1] for point in points])
        for column in GOOD:
            sweep[column] = np.array([point[2][column] for point in points])
        state = {"v-sweep": sweep["v-sweep"], "out": sweep["v(out)"], "xrx.xtrim.sense": sweep["v(xrx.xtrim.sense)"],
                 "in": sweep["v(in)"], "xrx.g": np.full(len(points), 1.0)}
        return {"sweep.dc": sweep, "state.dc": state}


def sweep_points(voltages, false=()):
    return [(v, 1.1e-6 - 1e-9 * v, FALSE if index in false else GOOD) for index, v in enumerate(voltages)]


def test_false_point_solved_alone():
    simulator = ScriptedSimulator({
        "_continuation": lambda deck: sweep_points([0.1, 0.7], false=[0]),
        "_point0_alone": lambda deck: sweep_points([0.1]),
    })
    data = sim.checked_sweep(simulator, "pad", "SUPPLY\nGUESS\nPOWER_UP\nSWEEP", ("Vpad", 0.1, 0.7, 0.6))
    assert list(simulator.decks) == ["pad_continuation", "pad_continuation_point0_alone"]
    assert "dc Vpad 0.1 0.1005 0.001" in simulator.decks["pad_continuation_point0_alone"]
    assert ".nodeset v(xrx.xtrim.sense)=0.08" in simulator.decks["pad_continuation_point0_alone"]
    assert list(data["v(xrx.xtrim.sense)"]) == [0.08, 0.08]


def test_false_point_approached_when_alone_fails():
    simulator = ScriptedSimulator({
        "_continuation": lambda deck: sweep_points([0.1, 0.15, 0.2], false=[2]),
        "_point2_alone": lambda deck: sweep_points([0.2], false=[0]),
        "_point2_coarse": lambda deck: sweep_points([0.15, 0.16, 0.17, 0.18, 0.19, 0.2], false=[5]),
        "_point2_fine": lambda deck: sweep_points(np.round(np.arange(0.15, 0.2005, 0.001), 6)),
    })
    data = sim.checked_sweep(simulator, "pad", "SUPPLY\nGUESS\nPOWER_UP\nSWEEP", ("Vpad", 0.1, 0.2, 0.05))
    assert list(simulator.decks)[1:] == ["pad_continuation_point2_alone", "pad_continuation_point2_coarse",
                                         "pad_continuation_point2_fine"]
    assert "dc Vpad 0.15 0.205 0.01" in simulator.decks["pad_continuation_point2_coarse"]
    assert "dc Vpad 0.15 0.2005 0.001" in simulator.decks["pad_continuation_point2_fine"]
    assert list(data["v(out)"]) == [0.36] * 3


def test_false_point_never_taken():
    # Every retry lands on the false root, so each strategy runs and the sweep fails
    def approach(deck):
        return sweep_points([0.7, 0.4, 0.1], false=[2])

    simulator = ScriptedSimulator({
        "": lambda deck: sweep_points([0.1, 0.7], false=[0]),
        "_alone": lambda deck: sweep_points([0.1], false=[0]),
        "_coarse": approach,
        "_fine": approach,
    })
    with pytest.raises(sim.SimulationError, match="no valid sweep .*power-up: out at -0.93 V lies outside the rails"):
        sim.checked_sweep(simulator, "pad", "SUPPLY\nGUESS\nPOWER_UP\nSWEEP", ("Vpad", 0.1, 0.7, 0.6))
    assert len(simulator.decks) == 4 * 4


def test_pad_forced_through_probe(monkeypatch):
    seen = {}

    def sweep(simulator, name, body, sweep):
        seen.update(name=name, body=body, sweep=sweep)
        voltages = np.round(np.arange(0.1, 0.7005, 0.05), 6)
        return {"v-sweep": voltages, "i(vpad)": 1.1e-6 - 1e-9 * voltages}

    monkeypatch.setattr(sim, "checked_sweep", sweep)
    simulator = type("Conditions", (), {"vdd": 1.62, "temp": 0.0})()
    currents = sim.PadBackend(simulator).measure(7, trim.SWEEP)
    assert "Vpad padd 0 dc 0.4\nRpad padd pad 1k\n" in seen["body"]
    assert "wrdata sweep.dc i(vpad) " in seen["body"]
    assert seen["name"] == "pad_1.62V_0C_code7"
    assert seen["sweep"][0] == "Vpad"
    assert currents[0] == pytest.approx(1.1e-6 - 1e-10)


def test_bench_judges_with_the_tester_where_the_corner_is_the_tester(monkeypatch):
    # At a corner with the tester's header the tester's backend, with its sweeps, judges the part
    result = trim.trim(trim.TableBackend(table(a_ns=21.0)), reset_sweep=False)
    tables = {(None, None): table(a_ns=21.0)}
    built = bench_backends(monkeypatch, result, tables, tester_header="vdd 1.8, temp 27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    figures = bench.trim_bench()
    assert (None, None) not in built
    assert figures["flat_ok"] == 1 and figures["code"] == 7

