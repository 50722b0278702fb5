# Tests of the op-amp and loop layout tables against their schematics

import importlib.util
import re
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"


def load(name):
    """Import a layout script for its tables, with empty klayout modules when klayout is not installed."""
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        package = types.ModuleType("klayout")
        package.db = types.ModuleType("klayout.db")
        sys.modules.setdefault("klayout", package)
        sys.modules.setdefault("klayout.db", package.db)
    sys.path.insert(0, str(LAYOUT))
    try:
        spec = importlib.util.spec_from_file_location(f"{name}_layout", LAYOUT / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(LAYOUT))
    return module


def instances(cell):
    """Every device of a cell's subcircuit: name to nets, model and parameters."""
    found = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        parameters = {key: float(value) for key, value in (word.split("=") for word in words[1:] if "=" in word)}
        found[words[0]] = (nets[:-1], nets[-1], parameters)
    return found


@pytest.fixture(scope="module")
def opamp():
    return load("novif_opamp")


@pytest.fixture(scope="module")
def loop():
    return load("novif_loop")


def test_opamp_devices_match_schematic(opamp):
    schematic = instances("novif_opamp")
    mos = {name: entry for name, entry in schematic.items() if "fet" in entry[1]}
    assert set(opamp.DEVICES) == set(mos)
    for name, (kind, width, length, fingers, drain, gate, source, body) in opamp.DEVICES.items():
        nets, model, parameters = mos[name]
        assert model == f"sky130_fd_pr__{kind}", name
        assert nets == [drain, gate, source, body], name
        assert width == pytest.approx(parameters["w"]) and length == pytest.approx(parameters["l"]), name
        assert fingers == parameters.get("nf", 1), name


def test_opamp_passives_match_schematic(opamp):
    schematic = instances("novif_opamp")
    for name, (width, length, first, second) in opamp.RESISTORS.items():
        nets, model, parameters = schematic[name]
        assert model.endswith("res_high_po") and nets[:2] == [first, second], name
        assert (width, length) == pytest.approx((parameters["w"], parameters["l"])), name
    assert opamp.CC == pytest.approx((schematic["xcc"][2]["w"], schematic["xcc"][2]["l"]))


def test_every_mirror_copy_is_whole_units(opamp):
    for name in opamp.MIRROR:
        _, width, length, fingers = opamp.DEVICES[name][:4]
        assert (width / fingers, length) == (10, 2), name


def test_loop_resistors_match_schematic(loop):
    schematic = instances("novif_loop")
    drawn = [item for item in loop.RESISTORS if item]
    for name, top, bottom, length in drawn:
        if name.startswith("xr3"):
            continue
        nets, _, parameters = schematic[name]
        assert {top, bottom} == set(nets[:2]), name
        assert length == pytest.approx(parameters["l"]) and parameters["w"] == pytest.approx(1.41), name
    segments = [length for name, _, _, length in drawn if re.fullmatch(r"xr3[a-d]", name)]
    assert sum(segments) == pytest.approx(schematic["xr3"][2]["l"])
    for net, total, _ in loop.LEGS:
        assert total == pytest.approx(schematic[f"xr3_{net[1:]}"][2]["l"]), net


def test_matched_pairs_sit_about_the_centre(loop):
    names = [item[0] if item else None for item in loop.RESISTORS]
    last = len(names) - 1
    for first, second in (("xro1", "xro2"), ("xra", "xrf")):
        assert names.index(first) + names.index(second) == last, (first, second)


def test_every_inverted_bus_has_its_diodes(loop):
    diodes = {name: entry for name, entry in instances("novif_loop").items() if entry[1].endswith("diode_pw2nd_05v5")}
    for bit in range(6):
        on_bus = [entry for entry in diodes.values() if entry[0] == ["vss", f"t{bit}b"]]
        assert len(on_bus) == 2, bit
        for _, _, parameters in on_bus:
            assert parameters["area"] == pytest.approx(loop.DIODE_SIDE ** 2)
            assert parameters["pj"] == pytest.approx(4 * loop.DIODE_SIDE)
    assert len(diodes) == 12
