"""README results table tests."""

import pytest

from lumen import results

TABLE = """| Row | Limit | Worst |
|---|---|---|
| Settled pulse transimpedance | at least 450 | 498.08 |
| Supply current | at most 12 | 10.128 |
"""


def test_table_replaces_only_the_marked_block(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    readme = f"# Title\n\nBefore.\n\n{results.START}\n| old |\n{results.END}\n\nAfter.\n"
    text = results.replace_table(readme, results.read_table(table))
    assert "| old |" not in text
    assert "| Supply current | at most 12 | 10.128 |" in text
    assert text.startswith("# Title\n\nBefore.\n\n") and text.endswith("\n\nAfter.\n")


def test_missing_table_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_table(tmp_path / "none.md")


@pytest.mark.parametrize("text", ["", "no table here\n", "| a | b |\n| c | d |\n| e | f |\n",
                                  "| a | b |\n|---|---|\n| c |\n"])
def test_garbled_table_fails(tmp_path, text):
    table = tmp_path / "table.md"
    table.write_text(text)
    with pytest.raises(results.ResultsError):
        results.read_table(table)


def test_readme_without_markers_fails():
    with pytest.raises(results.ResultsError):
        results.replace_table("# Title\n", ["| a |", "|---|", "| b |"])


def test_source_column_names_each_kind_of_row():
    rows = ["| Row | Limit | Worst | Unit | Where | Least |", "|---|---|---|---|---|---|",
            "| Model against transistors on the change | at most 0.1 | 0.004 | pp | ss_cold | 0.002 |",
            "| Hold slack, fast corner | at least 0 | 0.39 | ns | tt | 0.39 |",
            "| Supply current | at most 12 | 10.1 | uA | tt | 10.1 |"]
    out = results.with_source(rows)
    assert out[0] == "| Row | Limit | Worst | Unit | Where | Source | Least |"
    assert out[2].split("|")[6].strip() == "model and transistors"
    assert out[3].split("|")[6].strip() == "routed register"
    assert out[4].split("|")[6].strip() == results.CHANNEL


def test_source_column_refuses_another_header():
    with pytest.raises(results.ResultsError):
        results.with_source(["| Name | Value |", "|---|---|", "| a | b |"])
