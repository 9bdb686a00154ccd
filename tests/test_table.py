from pathlib import Path

import pytest

from tuprise import table

CASE = Path(__file__).parent / "cases" / "table"
ROOT = Path(__file__).parent.parent


@pytest.fixture
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_rows_corners_and_verdicts(in_root):
    text = table.table("tests/cases/table/signoff/config.toml", CASE / "run" / "spec", CASE / "run" / "report.json", CASE)
    lines = text.splitlines()
    rise = lines.index("   * - rise")
    assert lines[rise + 1:rise + 7] == ["     - at most 150 ns", "     - 34.0", "     -", "     -", "     - 160.2",
                                        "     - schematic, bang-bang block extracted, missed, open"]
    trip = lines.index("   * - trip")
    assert lines[trip + 1:trip + 3] == ["     - 40 to 120 mV, 2 samples", "     - 70.1 to 85.3"]
    assert lines[trip + 6].endswith("schematic, bang-bang block extracted, met")
    two_tone = lines.index("   * - two_tone")
    assert lines[two_tone + 6] == "     - not built, stretch, not measured"


def test_empty_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nrise,tt,,ns,schematic\n")
    with pytest.raises(ValueError):
        table.read_values(tmp_path / "values.csv")


def test_garbled_report_fails(in_root, tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((CASE / "run" / "spec" / "values.csv").read_text())
    (tmp_path / "report.json").write_text('{"checks": {')
    assert table.main(["tests/cases/table/signoff/config.toml", str(tmp_path)]) == 1


def test_markdown_rows(in_root):
    text = table.table("tests/cases/table/signoff/config.toml", CASE / "run" / "spec", CASE / "run" / "report.json", CASE,
                       markdown=True)
    lines = text.splitlines()
    assert lines[0] == "| row | limit | tt | slow_hot | slow_cold | fast_cold | netlist, verdict |"
    assert "| rise | at most 150 ns | 34.0 |  |  | 160.2 | schematic, bang-bang block extracted, missed, open |" in lines
