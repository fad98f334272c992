"""Crossings of the operating ranges."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
BENCHES = ("window", "psrr", "pulse", "trim", "step", "fvf_loop", "follower", "startup")
ROW = re.compile(r"^row (?P<name>[^,]+), (?P<verdict>[^:]+): (?P<value>\S+)(?: (?P<unit>[^\s(]+))? "
                 r"\((?P<limit>[^)]*)\) at (?P<where>[^,\s]+)")
UNMEASURED = re.compile(r"^row (?P<name>[^,]+), not measured: .*? at (?P<where>[^,\s]+), (?P<reason>.*)")


class CrossingError(RuntimeError):
    """A crossing run that could not be read."""


def crossing_corners(config=ROOT / CONFIG):
    """Corners that the crossings configuration adds to the locked ones."""
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    corners = [corner for corner in table.get("corner", [])]
    if not corners:
        raise CrossingError(f"{config}: no [[corner]] tables")
    return corners


def run_crossing(corner, benches, out_root, cores):
    """Run the benches at one crossing and return signoff's row lines."""
    name = corner["name"]
    command = ["signoff", "sim", CONFIG, *benches, "--corner", name, "--samples", "0",
               "-j", str(cores), "--out", str(out_root / name)]
    print(f"crossings: {name}: {' '.join(command)}", flush=True)
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out_root / f"{name}.log").write_text(completed.stdout + completed.stderr)
    rows = []
    for line in completed.stdout.splitlines():
        match = ROW.match(line)
        if match:
            rows.append({**match.groupdict(), "unit": match["unit"] or ""})
            continue
        match = UNMEASURED.match(line)
        if match:
            rows.append({"name": match["name"], "verdict": "not measured", "value": "", "unit": "",
                         "limit": match["reason"][:80], "where": match["where"]})
    print(f"crossings: {name}: {len(rows)} rows, exit {completed.returncode}", flush=True)
    return corner, rows, completed.returncode


def bench_of(row_name, config=ROOT / CONFIG):
    """Bench whose figure a row reads, from the configurations that the crossings include."""
    figures = {}
    for path in (ROOT / "signoff/receiver.limits.toml", ROOT / "signoff/receiver.toml"):
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                figures[spec["name"]] = spec["figure"]
    return figures.get(row_name, "?").split(".")[0]


def commit():
    """Commit of the tree, marked when it holds changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown commit"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def describe(corner):
    passives = corner.get("res", "typical")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, passives {passives}"


def write_report(results, path, command_line, netlist):
    lines = [
        "# Crossings",
        "",
        f"Each block's shortest bench was run once at every crossing of the supply, temperature, process and "
        f"passive ranges, {netlist}, by `{command_line}` on commit {commit()}, "
        f"{datetime.date.today().isoformat()}. The verdicts are the sign-off command's own. A row that misses "
        f"here is listed as missed, and its crossing is kept in CI as a corner or a row, or stands in "
        f"`signoff/pending`.",
        "",
        "| Crossing | Bench | Row | Value | Limit | Verdict |",
        "|---|---|---|---|---|---|",
    ]
    failed = 0
    for corner, rows, status in results:
        if status != 0 and not rows:
            lines.append(f"| {corner['name']} ({describe(corner)}) | all | no rows | | | run failed, exit {status} |")
            failed += 1
            continue
        for row in rows:
            if row["where"] != corner["name"]:
                continue
            value = f"{row['value']} {row['unit']}".strip()
            lines.append(f"| {corner['name']} ({describe(corner)}) | {bench_of(row['name'])} | {row['name']} | "
                         f"{value} | {row['limit']} | {row['verdict']} |")
            if not row["verdict"].startswith(("met", "measured")):
                failed += 1
    path.write_text("\n".join(lines) + "\n")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings", description="Run the shortest benches at the crossings.")
    parser.add_argument("--out", default="build/crossings", help="run folder (default build/crossings)")
    parser.add_argument("--report", default="doc/crossings.md", help="table to write (default doc/crossings.md)")
    parser.add_argument("--parallel", type=int, default=3, help="crossings run at once (default 3)")
    parser.add_argument("--cores", type=int, default=2, help="cores of each signoff run (default 2)")
    args = parser.parse_args(argv)

    # Run every crossing
    out_root = ROOT / args.out
    out_root.mkdir(parents=True, exist_ok=True)
    corners = crossing_corners()
    with ThreadPoolExecutor(args.parallel) as pool:
        results = list(pool.map(lambda corner: run_crossing(corner, BENCHES, out_root, args.cores), corners))

    # Record the table, failures included
    netlist = "with the drawn blocks extracted where signoff/receiver.toml names their layouts"
    failed = write_report(results, ROOT / args.report, "make crossings", netlist)
    print(f"crossings: wrote {args.report}, {failed} rows missed or not measured", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
