# Tests of the antenna check's reading of Magic

from pathlib import Path

import pytest

from novif import antenna
from novif.antenna import AntennaError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


# Magic's antenna section

def test_violations_counted():
    violations, feedback, scale = antenna.parse(read("antenna_violations.log"))
    assert len(violations) == 3
    assert [v.plane for v in violations] == ["metal1", "metal2", "metal1 contact"]
    assert [v.ratio for v in violations] == [430.93, 1762.47, 512.5]
    assert {v.limit for v in violations} == {400}
    assert violations[1].gate == (3905, -61634, 3935, -61550)
    assert violations[1].antenna == (810, -61563, 890, -61509)
    assert violations[0].cell == "novif_loop_flat"
    assert feedback == 57
    assert scale == pytest.approx(0.005)


def test_clean_block_has_no_violation():
    violations, feedback, _ = antenna.parse(read("antenna_clean.log"))
    assert violations == [] and feedback == 0


@pytest.mark.parametrize("name", ["antenna_truncated.log", "antenna_garbled.log"])
def test_broken_output_is_refused(name):
    with pytest.raises(AntennaError):
        antenna.parse(read(name))


def test_violation_cut_short_is_refused():
    text = read("antenna_violations.log").replace("Antenna rect (63736 -100) to (63836 -78)\n", "")
    with pytest.raises(AntennaError, match="cut short"):
        antenna.parse(text)


def test_unknown_line_in_section_is_refused():
    text = read("antenna_clean.log").replace("antennacheck finished.", "Error: node not found\nantennacheck finished.")
    with pytest.raises(AntennaError, match="line"):
        antenna.parse(text)


def test_violations_without_feedback_are_refused():
    text = read("antenna_violations.log").replace("ANTENNA_END 57", "ANTENNA_END 0")
    with pytest.raises(AntennaError, match="feedback"):
        antenna.parse(text)


def test_script_error_is_refused():
    text = read("antenna_clean.log") + "ANTENNA_FAILED no cell novif_buf in the GDS\n"
    with pytest.raises(AntennaError, match="no cell"):
        antenna.parse(text)


def test_missing_section_is_refused():
    with pytest.raises(AntennaError):
        antenna.parse(read("antenna_clean.log").replace("Running antenna checks.\n", ""))


# Gate nets from the flat extraction

# device lines written by hand in the form of Magic's .ext: a MIM, two nfets on named gates, a pfet on an
# unnamed gate and a resistor
DEVICES = """\
device csubckt sky130_fd_pr__cap_mim_m3_1 100 -200 101 -199 w=1000 l=1000 "None" "out" 256 0 "out" 0 100,4
device msubckt sky130_fd_pr__nfet_01v8_lvt 300 -400 301 -399 l=30 w=84 "vss" "t5b" 60 0 "a_1#" 84 10,2 "out" 84 10,2
device msubckt sky130_fd_pr__nfet_01v8_lvt 500 600 501 601 l=30 w=84 "vss" "t2b" 60 0 "a_2#" 84 10,2 "lp" 84 10,2
device msubckt sky130_fd_pr__pfet_01v8_lvt 700 800 701 801 l=200 w=400 "vdd" "a_700_790#" 400 0 "vdd" 400 10,2 "a_3#" 400 10,2
device rsubckt sky130_fd_pr__res_high_po_0p35 900 -100 901 -99 l=6752 "vss" "a_4#" 0 0 "vss" 140 10,2 "vss" 0 0
"""


def test_gate_nets_from_extraction():
    nets = antenna.gate_nets(DEVICES)
    assert nets[(300, -400)] == "t5b"
    assert nets[(500, 600)] == "t2b"
    assert nets[(700, 800)] == "a_700_790#"


# Failures of the run

def test_missing_gds_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        antenna.main(["antenna", "build/gds/novif_none.gds"])
    assert stop.value.code == 2
    assert "FAILED" in capsys.readouterr().out


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "novif_buf.gds").write_bytes(b"")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        antenna.main(["antenna", "novif_buf.gds"])
    assert stop.value.code == 2
