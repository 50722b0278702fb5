# Tests of the NOVIF datasheet generator

import shutil
from pathlib import Path

import pytest

from novif import datasheet
from novif.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, values):
    """A sign-off run folder holding only a report and a values.csv."""
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "datasheet_report.json", tmp_path / "report.json")
    shutil.copy(CASES / values, tmp_path / "spec" / "values.csv")
    return tmp_path


def test_missing_table(tmp_path):
    run = run_folder(tmp_path, "datasheet_values.csv")
    with pytest.raises(MeasureError, match=r"spec/table\.md: missing"):
        datasheet.build(run, output=tmp_path / "datasheet.md")


def test_garbled_values_line(tmp_path):
    run = run_folder(tmp_path, "datasheet_values_garbled.csv")
    with pytest.raises(MeasureError, match=r"values\.csv:3: '13\.4O9' is not a number"):
        datasheet.build(run, output=tmp_path / "datasheet.md")


def test_model_without_fit(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_model_nofit.json", folder / "model.json")
    with pytest.raises(MeasureError, match=r"model\.json: no fit"):
        datasheet.read_model(tmp_path, "tt")


def test_main_names_the_file(tmp_path):
    run = run_folder(tmp_path, "datasheet_values.csv")
    with pytest.raises(SystemExit, match=r"^datasheet: .*table\.md: missing"):
        datasheet.main(["datasheet", str(run), str(tmp_path / "datasheet.md")])
    assert not (tmp_path / "datasheet.md").exists()


# Netlist of the schematic rows

def schematic_folder(tmp_path, deck, extracted=False):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = "* novif_loop, extracted by Magic\n" if extracted else "* NOVIF resonator loop\n"
    (tmp_path / "cells.spice").write_text(f"* cells\n{header}.subckt novif_loop vdd vss\n.ends\n")
    (tmp_path / "run.sp").write_text(deck)
    return tmp_path


def test_schematic_run_names_its_wire_loads(tmp_path):
    deck = f'* run\n.include "{datasheet.ROOT}/benches/wireload.inc"\n.include cells.spice\n'
    label = datasheet.netlist(schematic_folder(tmp_path, deck))
    assert label == "schematic with the wire loads of `benches/wireload.inc`"


def test_schematic_run_without_wire_loads_lists_its_cells(tmp_path):
    label = datasheet.netlist(schematic_folder(tmp_path, "* run\n.include cells.spice\n"))
    assert label == "schematic (novif_loop)"


def test_extracted_run_is_not_called_a_schematic(tmp_path):
    deck = f'* run\n.include "{datasheet.ROOT}/benches/wireload.inc"\n'
    assert datasheet.netlist(schematic_folder(tmp_path, deck, extracted=True)) == "extracted blocks"


def test_schematic_run_without_a_deck_fails(tmp_path):
    folder = schematic_folder(tmp_path, "* run\n")
    (folder / "run.sp").unlink()
    with pytest.raises(MeasureError, match="no run.sp or header.spice"):
        datasheet.netlist(folder)
