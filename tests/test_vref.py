# Tests of the mid-rail reference's bench and drawn tables

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from novif import post
from novif.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def two_pole(frequency, dc, first, second):
    s = 2j * np.pi * np.asarray(frequency)
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def write_break(folder, frequency, ratio, driver=300 + 200j, load=2000 - 500j):
    """Write the bench's two injection tables for a driver of output impedance driver into load."""
    # a driver of gain -A has a return ratio A load / (load + driver), as in the return ratio test
    gain = ratio * (load + driver) / load
    voltage_ratio = gain + driver / load
    current_ratio = (1 + gain) * load / driver
    vfo, current = -voltage_ratio, current_ratio / (1 + current_ratio)
    rows = "".join(f" {f:.10e} {a.real:.10e} {a.imag:.10e} 1 0\n" for f, a in zip(frequency, vfo))
    (folder / "vref_stb_v.txt").write_text(" frequency v(vfo) v(vfo) v(vcm) v(vcm)\n" + rows)
    rows = "".join(f" {f:.10e} {a.real:.10e} {a.imag:.10e}\n" for f, a in zip(frequency, current))
    (folder / "vref_stb_i.txt").write_text(" frequency i(vbuffer) i(vbuffer)\n" + rows)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# Follower margin

def test_vref_margin_of_a_two_pole_follower(tmp_path, capsys):
    frequency = np.logspace(3, math.log10(3.2e9), 651)
    ratio = two_pole(frequency, 140, 3e3, 20e6)
    write_break(tmp_path, frequency, ratio)
    post.vref(tmp_path)
    found = figures(capsys.readouterr().out)

    # solve the crossing of the same loop on a fine grid
    fine = np.logspace(5, 7, 200001)
    exact = two_pole(fine, 140, 3e3, 20e6)
    index = np.argmin(np.abs(np.abs(exact) - 1))
    assert found["pm_buffer_deg"] == pytest.approx(180 + math.degrees(np.angle(exact[index])), abs=0.3)
    assert found["f_buffer_mhz"] == pytest.approx(fine[index] / 1e6, rel=1e-2)
    assert found["crossings_buffer"] == 1


def test_vref_tables_of_different_sweeps(tmp_path):
    frequency = np.logspace(3, math.log10(3.2e9), 651)
    write_break(tmp_path, frequency, two_pole(frequency, 140, 3e3, 20e6))
    lines = (tmp_path / "vref_stb_i.txt").read_text().splitlines()
    (tmp_path / "vref_stb_i.txt").write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(MeasureError, match="not the frequencies"):
        post.vref(tmp_path)


def test_vref_sweep_that_ends_short(tmp_path):
    frequency = np.logspace(3, 9, 601)
    write_break(tmp_path, frequency, two_pole(frequency, 140, 3e3, 20e6))
    with pytest.raises(MeasureError, match="short of"):
        post.vref(tmp_path)


# Drawn tables against the schematic

def schematic():
    """Every instance of the reference's schematic: terminals and parameters."""
    devices = {}
    for line in (ROOT / "cells" / "novif_vref.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        sizes = {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}
        devices[words[0]] = (nets[-1].removeprefix("sky130_fd_pr__"), nets[:-1], sizes)
    return devices


@pytest.fixture(scope="module")
def script():
    sys.path.insert(0, str(ROOT / "layout"))
    spec = importlib.util.spec_from_file_location("novif_vref_layout", ROOT / "layout" / "novif_vref.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_vref_transistors_match_the_schematic(script):
    mos = {name: item for name, item in schematic().items() if "fet" in item[0]}
    assert set(script.DEVICES) == set(mos)
    for name, (device, total, length, count, drain, gate, source, body) in script.DEVICES.items():
        kind, nets, sizes = mos[name]
        assert (device, drain, gate, source, body) == (kind, *nets), name
        assert (total, length) == (sizes["w"], sizes["l"]), name
        placed = sum(block.count(name) for row in script.ROWS for block in row)
        assert placed == count, name


def test_vref_resistors_and_capacitors_match_the_schematic(script):
    devices = schematic()
    resistors = [item for item in script.RESISTORS if item]
    assert {item[0] for item in resistors} == {name for name, item in devices.items() if item[0] == "res_high_po"}
    for name, length, top, bottom in resistors:
        _, nets, sizes = devices[name]
        assert {top, bottom} == set(nets[:2]), name
        assert (script.RESISTOR_WIDTH, length) == (sizes["w"], sizes["l"]), name
    assert set(script.CAPS) == {name for name, item in devices.items() if item[0] == "cap_mim_m3_1"}
    for name, (side, net) in script.CAPS.items():
        _, nets, sizes = devices[name]
        assert (net, "vss") == tuple(nets), name
        assert side == sizes["w"] == sizes["l"], name
