# Tests of the wire loads taken from the drawn loop

import pytest

from novif import wireload
from novif.measure import MeasureError
from novif.spice import ROOT

# wiring capacitors in the form of the loop's extraction
EXTRACTED = """\
* novif_loop, extracted by Magic
.subckt novif_loop vdd vss in out a1o lp x3 x3f x3c vcm
X0 s1 in vss sky130_fd_pr__res_high_po_1p41 l=37.5
Cw0 s1 vss 1.2e-13
Cw1 a1o xa1_z 1.0e-13
Cw2 s1 vss 3.0e-14
Cw3 x3 x3f 2.0e-14
Cw4 a1o out 5.0e-15
Cw5 net_335_23_n4_16 vss 7.0e-15
Cw6 xc1_plate5 s1 1.2e-14
Cw7 t5 vss 4.0e-15
Cw8 en s2 2.0e-15
.ends novif_loop
"""


def hierarchy():
    return wireload.Hierarchy(wireload.subcircuits(ROOT / "cells" / name for name in wireload.CELLS),
                              wireload.BENCH)


def extraction(tmp_path, body):
    path = tmp_path / "novif_loop.spice"
    path.write_text(body)
    return path


# Names on the schematic

def test_loop_nets_take_the_names_of_the_benches():
    names = hierarchy()
    assert names.name("s1") == "xdut.xopen.xloop.s1"
    assert names.name("vss") == "0"
    assert names.name("a1o") == "out"
    assert names.name("x3f") == "xdut.x3"
    assert names.name("en") == "xdut.xopen.en_i"
    assert names.name("t5") == "xdut.xopen.t5"


def test_nets_inside_the_op_amps_and_banks():
    names = hierarchy()
    assert names.name("xa1_z") == "xdut.xopen.xloop.xa1.z"
    assert names.name("xa3_nb") == "xdut.xopen.xloop.xa3.nb"
    assert names.name("xc1_plate5") == "xdut.xopen.xloop.xc1.plate5"
    assert names.name("xd2_plate0") == "xdut.xopen.xloop.xd2.plate0"


def test_unlabelled_net_is_left_out():
    assert hierarchy().name("net_335_23_n4_16") is None


def test_net_that_the_schematic_lacks_fails():
    with pytest.raises(MeasureError, match="s9"):
        hierarchy().name("s9")
    with pytest.raises(MeasureError, match="xa1_zz"):
        hierarchy().name("xa1_zz")


# Loads

def test_pairs_are_summed_and_joined_pieces_dropped(tmp_path):
    pairs, left_out = wireload.loads(wireload.wiring(extraction(tmp_path, EXTRACTED)), hierarchy())
    assert pairs[("xdut.xopen.xloop.s1", "0")] == pytest.approx(1.5e-13)
    assert pairs[("out", "xdut.xopen.xloop.xa1.z")] == pytest.approx(1.0e-13)
    assert pairs[("xdut.xopen.xloop.s1", "xdut.xopen.xloop.xc1.plate5")] == pytest.approx(1.2e-14)
    assert pairs[("xdut.xopen.en_i", "xdut.xopen.xloop.s2")] == pytest.approx(2.0e-15)
    assert pairs[("xdut.xopen.t5", "0")] == pytest.approx(4.0e-15)
    assert len(pairs) == 5
    assert left_out == pytest.approx(7.0e-15)


def test_netlist_lines_in_femtofarads(tmp_path):
    pairs, left_out = wireload.loads(wireload.wiring(extraction(tmp_path, EXTRACTED)), hierarchy())
    lines = wireload.netlist(pairs, left_out).splitlines()
    assert "cwire4 xdut.xopen.xloop.s1 0 150f" in lines
    assert "* 5 capacitors; 7.0 fF on unlabelled nets left out" in lines


# Broken inputs

def test_missing_extraction_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        wireload.wiring(tmp_path / "novif_loop.spice")


def test_extraction_without_wiring_fails(tmp_path):
    body = "".join(line + "\n" for line in EXTRACTED.splitlines() if not line.startswith("Cw"))
    with pytest.raises(MeasureError, match="no wiring capacitance"):
        wireload.wiring(extraction(tmp_path, body))


def test_garbled_capacitance_fails(tmp_path):
    with pytest.raises(MeasureError, match=r":6: unreadable capacitor"):
        wireload.wiring(extraction(tmp_path, EXTRACTED.replace("3.0e-14", "3.0e-l4")))


def test_cut_line_fails(tmp_path):
    with pytest.raises(MeasureError, match=r":6: unreadable capacitor"):
        wireload.wiring(extraction(tmp_path, EXTRACTED.replace("Cw2 s1 vss 3.0e-14", "Cw2 s1 vss")))


def test_bench_that_places_another_cell_fails(tmp_path):
    bench = tmp_path / "ac.sp"
    bench.write_text("title\nxdut vdd 0 en in out novif_open\n.end\n")
    with pytest.raises(MeasureError, match="places novif_open"):
        wireload.bench_nodes(bench)
