# Tests of the bias layout's tables against its schematic

import importlib.util
import sys
import types
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "novif_bias.spice"


def load_layout():
    """Import layout/novif_bias.py, with empty klayout modules in place when klayout is not installed.

    Only the tables are read, so the drawing functions never reach klayout.
    """
    saved = {name: sys.modules.get(name) for name in ("klayout", "klayout.db", "sky130")}
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        package = types.ModuleType("klayout")
        package.db = types.ModuleType("klayout.db")
        sys.modules["klayout"] = package
        sys.modules["klayout.db"] = package.db
    try:
        spec = importlib.util.spec_from_file_location("novif_bias_layout", ROOT / "layout" / "novif_bias.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        for name, previous in saved.items():
            if previous is None:
                sys.modules.pop(name, None)
            else:
                sys.modules[name] = previous
    return module


def schematic():
    """Every instance of the bias subcircuit: name, nets, model and parameters."""
    instances = {}
    inside = False
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1] == "novif_bias"
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if inside and words[0].startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=") for word in words[1:] if "=" in word)
            instances[words[0]] = (fields[:-1], fields[-1], {key: float(value) for key, value in parameters.items()})
    return instances


@pytest.fixture(scope="module")
def layout():
    print("importing layout/novif_bias.py")
    return load_layout()


def test_every_schematic_device_has_a_table_entry(layout):
    mosfets = {name for name, (nets, _, _) in schematic().items() if len(nets) == 4}
    assert mosfets == set(layout.DEVICES)
    assert set(schematic()) - mosfets == {layout.RESISTOR[0]}


@pytest.mark.parametrize("name", sorted(name for name, item in schematic().items() if len(item[0]) == 4))
def test_device_matches_the_schematic(layout, name):
    nets, model, parameters = schematic()[name]
    device, width, length, fingers, drain, gate, source = layout.DEVICES[name]
    print(f"{name}: {device} W={width} L={length} fingers={fingers}")
    assert model == f"sky130_fd_pr__{device}"
    assert [drain, gate, source] == nets[:3]
    assert nets[3] == ("vss" if device.startswith("nfet") else "vdd")
    assert width == pytest.approx(parameters["w"])
    assert length == pytest.approx(parameters["l"])
    assert fingers == parameters.get("nf", 1)


def test_every_finger_is_placed(layout):
    placed = Counter()
    for _, fingers in layout.PFET_ROW:
        placed.update(name for name in fingers if name)
    for _, fingers, _, _, _ in layout.LOWER:
        placed.update(fingers)
    placed.update(name for name, _, _, _, _ in layout.PAIR)
    assert placed == {name: item[3] for name, item in layout.DEVICES.items()}


def test_pfet_row_uses_one_unit(layout):
    for _, fingers in layout.PFET_ROW:
        for name in filter(None, fingers):
            _, width, length, count = layout.DEVICES[name][:4]
            assert (width / count, length) == (layout.PFET_FINGER, 4)


def test_pair_is_drawn_whole(layout):
    for name, _, _, strips, slots in layout.PAIR:
        _, width, _, fingers, drain, _, source = layout.DEVICES[name]
        print(f"{name}: one finger of {width} um between {strips[0]} and {strips[1]}")
        assert fingers == 1
        assert sorted(strips) == sorted([drain, source])
        assert set(slots) == set(strips)


def test_resistor_matches_the_schematic(layout):
    name, width, length, first, second = layout.RESISTOR
    nets, model, parameters = schematic()[name]
    print(f"{name}: W={width} L={length} between {first} and {second}")
    assert model == "sky130_fd_pr__res_high_po"
    assert nets[:2] == [first, second]
    assert width == pytest.approx(parameters["w"])
    assert length == pytest.approx(parameters["l"])
