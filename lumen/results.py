"""README results table from a sign-off run."""

import argparse
import sys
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


def with_source(rows):
    """Rows with a Source column after the first five, for the datasheet."""
    def cells(row):
        return [cell.strip() for cell in row.strip().strip("|").split("|")]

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


def replace_table(readme, rows):
    """README text with the rows between the two markers."""
    if readme.count(START) != 1 or readme.count(END) != 1 or readme.index(START) > readme.index(END):
        raise ResultsError("README must hold the start marker once, then the end marker once")
    head, rest = readme.split(START)
    _, tail = rest.split(END)
    return head + START + "\n" + "\n".join(rows) + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results", description="Write a sign-off run's table into README.md.")
    parser.add_argument("table", help="spec/table.md of a whole sign-off run")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", help="also write the table, with a Source column, into this file")
    args = parser.parse_args(argv)
    try:
        rows = read_table(args.table)
        readme = Path(args.readme)
        readme.write_text(replace_table(readme.read_text(), rows))
        if args.datasheet:
            datasheet = Path(args.datasheet)
            datasheet.write_text(replace_table(datasheet.read_text(), with_source(rows)))
    except (ResultsError, OSError) as error:
        print(f"results: error: {error}", file=sys.stderr)
        return 1
    print(f"results: {len(rows) - 2} rows written into {args.readme}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
