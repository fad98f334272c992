"""Results tables from a sign-off run."""

import argparse
import sys
import tomllib
from pathlib import Path

START = "<!-- results table: written by python3 -m lumen.results -->"
END = "<!-- end of results table -->"


# Source of a row's figure, by the start of its text; every other row is a
# transistor figure of the channel
SOURCES = (
    ("Model against transistors", "model and transistors"),
    ("Self-checking bench", "RTL in Icarus"),
    ("Unknown output bits", "RTL in Icarus"),
    ("Routing and DRC", "routed register"),
    ("Setup slack", "routed register"),
    ("Hold slack", "routed register"),
    ("Code at the array's pins", "transistors, macro extracted, with the RTL in Icarus"),
    ("Test mode entered and left", "transistors, macro extracted, with the RTL in Icarus"),
    ("Top-cell wiring", "extracted layout"),
    ("Integration run", "stock flow with the macro's LEF and GDS"),
    ("DAC code at the macro's pins", "transistors, macro extracted, with the RTL in Icarus"),
    ("DAC enabled and disabled through", "transistors, macro extracted, with the RTL in Icarus"),
    ("Largest DNL over every code", "transistors, DAC and bias extracted"),
    ("Every step of the DAC's current rises", "transistors, DAC and bias extracted"),
    ("Current into in from the disabled DAC", "transistors, DAC and bias extracted"),
    ("Code change of the DAC, model against", "model and transistors"),
)
CHANNEL = "transistors, macro extracted"


class ResultsError(ValueError):
    """A table or a README that cannot be read or written."""


def read_table(path):
    """The Markdown table of a sign-off run's spec/table.md, refusing any other content."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    rows = [line for line in lines if line.startswith("|")]
    if len(rows) < 3 or not set(rows[1].replace("|", "").strip()) <= set("-: "):
        raise ResultsError(f"{path}: no Markdown table with a header and rows")
    widths = {row.count("|") for row in rows}
    if len(widths) != 1:
        raise ResultsError(f"{path}: rows have different numbers of columns")
    return rows


def cells(row):
    """The stripped cells of one Markdown table row."""
    return [cell.strip() for cell in row.strip().strip("|").split("|")]


def with_source(rows):
    """Rows with a Source column after the first five."""
    header = cells(rows[0])
    if header[:5] != ["Row", "Limit", "Worst", "Unit", "Where"]:
        raise ResultsError(f"table header {header[:5]} is not Row, Limit, Worst, Unit, Where")
    out = ["| " + " | ".join(header[:5] + ["Source"] + header[5:]) + " |",
           "|" + "---|" * (len(header) + 1)]
    for row in rows[2:]:
        values = cells(row)
        source = next((label for start, label in SOURCES if values[0].startswith(start)), CHANNEL)
        out.append("| " + " | ".join(values[:5] + [source] + values[5:]) + " |")
    return out


def read_specification(path):
    """The about texts of the [[spec]] rows of a limits file."""
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: not TOML ({error})") from None
    specs = limits.get("spec", [])
    if not isinstance(specs, list) or not specs:
        raise ResultsError(f"{path}: no [[spec]] rows")
    abouts = [spec.get("about") if isinstance(spec, dict) else None for spec in specs]
    if not all(isinstance(about, str) and about.strip() for about in abouts):
        raise ResultsError(f"{path}: a [[spec]] row has no about text")
    return [about.strip() for about in abouts]


def specification_rows(rows, abouts):
    """The header and those rows whose text is one of abouts, in the table's order."""
    wanted = set(abouts)
    picked = [row for row in rows[2:] if cells(row)[0] in wanted]
    missing = wanted - {cells(row)[0] for row in picked}
    if missing:
        raise ResultsError(f"the table has no row for {sorted(missing)[0]!r}")
    return rows[:2] + picked


def replace_table(readme, rows):
    """README text with the rows between the two markers."""
    if readme.count(START) != 1 or readme.count(END) != 1 or readme.index(START) > readme.index(END):
        raise ResultsError("README must hold the start marker once, then the end marker once")
    head, rest = readme.split(START)
    _, tail = rest.split(END)
    return head + START + "\n" + "\n".join(rows) + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results", description="Write a sign-off run's table into the README and the datasheet.")
    parser.add_argument("table", help="spec/table.md of a whole sign-off run")
    parser.add_argument("--readme", default="README.md", help="gets the rows of the specification only")
    parser.add_argument("--datasheet", help="also write every row into this file")
    parser.add_argument("--limits", default="signoff/receiver.limits.toml",
                        help="specification whose rows go into the README (default signoff/receiver.limits.toml)")
    args = parser.parse_args(argv)
    try:
        rows = with_source(read_table(args.table))
        short = specification_rows(rows, read_specification(args.limits))

        # Fill in both files before writing either
        targets = [(Path(args.readme), short)]
        if args.datasheet:
            targets.append((Path(args.datasheet), rows))
        texts = [(path, replace_table(path.read_text(), table)) for path, table in targets]
        for (path, text), (_, table) in zip(texts, targets):
            path.write_text(text)
            print(f"results: {len(table) - 2} rows written into {path}", file=sys.stderr)
    except (ResultsError, OSError) as error:
        print(f"results: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
