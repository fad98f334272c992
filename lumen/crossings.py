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
RECEIVER = "signoff/receiver.toml"
LIMITS = "signoff/receiver.limits.toml"
BENCHES = ("window", "psrr", "pulse", "trim", "step", "fvf_loop", "follower", "startup",
           "alc", "alc_dnl", "alc_window", "alc_noise", "alc_loop", "alc_settle")
ROW = re.compile(r"^row (?P<name>[^,]+), (?P<verdict>[^:]+): (?P<value>\S+)(?: (?P<unit>[^\s(]+))? "
                 r"\((?P<limit>[^)]*)\) at (?P<where>[^,\s]+)")
UNMEASURED = re.compile(r"^row (?P<name>[^,]+), not measured: .*? at (?P<where>[^,\s]+), (?P<reason>.*)")


class CrossingError(RuntimeError):
    """A crossing run that could not be read."""


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def crossing_corners():
    """Corners that the crossings configuration adds to the locked ones."""
    corners = load(CONFIG).get("corner", [])
    if not corners:
        raise CrossingError(f"{CONFIG}: no [[corner]] tables")
    return corners


def rows_by_name():
    """Every row of the channel, by name."""
    rows = {}
    for path in (LIMITS, RECEIVER):
        for spec in load(path).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def parse(stdout):
    rows = []
    for line in stdout.splitlines():
        match = ROW.match(line)
        if match:
            rows.append({**match.groupdict(), "unit": match["unit"] or "", "reason": ""})
            continue
        match = UNMEASURED.match(line)
        if match:
            rows.append({"name": match["name"], "verdict": "not measured", "value": "", "unit": "",
                         "limit": "", "where": match["where"], "reason": match["reason"]})
    return rows


def simulate(config, corner, benches, out, cores):
    command = ["signoff", "sim", str(config), *benches, "--corner", corner, "--samples", "0",
               "-j", str(cores), "--out", str(out)]
    print(f"crossings: {corner}: {' '.join(command)}", flush=True)
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(completed.stdout + completed.stderr)
    rows = parse(completed.stdout)
    print(f"crossings: {corner}: {len(rows)} rows, exit {completed.returncode}", flush=True)
    return rows, completed.returncode


def run_crossing(corner, out_root, cores):
    """Run the benches at one crossing."""
    name = corner["name"]
    rows, status = simulate(CONFIG, name, BENCHES, out_root / name, cores)
    return corner, [row for row in rows if row["where"] == name], status


def describe(corner):
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, passives {corner.get('res', 'typical')}"


def commit():
    """Commit of the tree, marked when it holds changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    return "commit " + head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def write_report(results, specs, path):
    lines = [
        "# Crossings",
        "",
        f"Each block's shortest bench was run once at every crossing of the supply, temperature, process and "
        f"passive ranges by `make crossings`, on {commit()}, {datetime.date.today().isoformat()}. The whole "
        f"macro is simulated from one flat extraction of its layout. "
        f"The verdicts are the sign-off command's own. Rows that name their own corners (typical only, or the "
        f"mismatch rows) do not apply at a crossing and are left out.",
        "",
        "| Crossing | Bench | Row | Value | Limit | Verdict |",
        "|---|---|---|---|---|---|",
    ]
    missed = 0
    for corner, rows, status in results:
        if not rows:
            lines.append(f"| {corner['name']} ({describe(corner)}) | all | no rows | | | run failed, exit {status} |")
            missed += 1
            continue
        for row in rows:
            spec = specs.get(row["name"], {})
            if "corners" in spec:
                continue
            value = f"{row['value']} {row['unit']}".strip()
            verdict = row["verdict"] + (" (stretch row)" if spec.get("stretch") else "")
            if row["verdict"] == "not measured":
                verdict += f": {row['reason'][:90]}"
            lines.append(f"| {corner['name']} ({describe(corner)}) | {spec.get('figure', '?').split('.')[0]} | "
                         f"{row['name']} | {value} | {row['limit']} | {verdict} |")
            if not spec.get("stretch") and not row["verdict"].startswith("met"):
                missed += 1
    path.write_text("\n".join(lines) + "\n")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings", description="Run the shortest benches at the crossings.")
    parser.add_argument("--out", default="build/crossings", help="run folder (default build/crossings)")
    parser.add_argument("--report", default="doc/crossings.md", help="table to write (default doc/crossings.md)")
    parser.add_argument("--parallel", type=int, default=3, help="crossings run at once (default 3)")
    parser.add_argument("--cores", type=int, default=2, help="cores of each signoff run (default 2)")
    args = parser.parse_args(argv)

    # Run every crossing
    out_root = ROOT / args.out
    specs = rows_by_name()
    corners = crossing_corners()
    with ThreadPoolExecutor(args.parallel) as pool:
        results = list(pool.map(lambda corner: run_crossing(corner, out_root, args.cores), corners))

    # Record the table, failures included
    missed = write_report(results, specs, ROOT / args.report)
    print(f"crossings: wrote {args.report}, {missed} binding rows missed or not measured", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
