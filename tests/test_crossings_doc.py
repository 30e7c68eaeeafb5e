import shutil

import pytest

from bench import crossings_doc


def test_figures_go_under_their_corner(cases, tmp_path):
    out = tmp_path / "crossings.md"
    crossings_doc.main(cases / "crossings", out, "ff_low_hot,tt_high_cold")
    text = out.read_text()
    assert "| Row | Unit | ff_low_hot | tt_high_cold |" in text
    assert "| output_power | dBm | 6.90875 | 10.1709 |" in text
    assert "| disabled_current | uA | 0.7978677 (temp=85) | not run |" in text
    assert "met on the schematic" in text


def test_a_figure_given_twice_fails():
    rows = [{"row": "pae", "where": "tt_high_cold", "value": "30", "unit": "%"},
            {"row": "pae", "where": "tt_high_cold", "value": "31", "unit": "%"}]
    with pytest.raises(ValueError, match="twice"):
        crossings_doc.pivot(rows)


@pytest.mark.parametrize("missing", ["values.csv", "table.md"])
def test_a_missing_report_fails(cases, tmp_path, missing):
    shutil.copytree(cases / "crossings", tmp_path / "run")
    (tmp_path / "run" / "spec" / missing).unlink()
    with pytest.raises(SystemExit, match="does not exist"):
        crossings_doc.main(tmp_path / "run", tmp_path / "out.md", "ff_low_hot")


def test_an_empty_report_fails(cases, tmp_path):
    shutil.copytree(cases / "crossings", tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit, match="no figures"):
        crossings_doc.main(tmp_path / "run", tmp_path / "out.md", "ff_low_hot")
