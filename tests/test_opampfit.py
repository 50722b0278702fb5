# Tests of the op-amp fit of the model

import math

import numpy as np
import pytest

from novif import opampfit
from novif.measure import MeasureError

LOAD_OHM, LOAD_F = 5e3, 3.5e-12

# a Miller op-amp near the fitted one at tt, and one with the pair split into real poles at 2.5 and 8 GBW
COMPLEX_PAIR = {"a0": 3000.0, "fu": 120e6, "fz": 80e6, "fp2": 450e6, "qp2": 0.7, "fdp": 6e6, "fdz": 6.5e6}
REAL_PAIR = {"a0": 5000.0, "fu": 150e6, "fz": 150e6, "fp2": math.sqrt(20) * 150e6, "qp2": math.sqrt(20) / 10.5,
             "fdp": 3e6, "fdz": 3.3e6}
ROUT = 200.0


def sweep():
    return np.logspace(3, math.log10(5e9), 40 * 7 + 1)


def bench(parameters, rout=ROUT):
    """Loaded gain and output impedance as the op-amp bench measures them."""
    frequency = sweep()
    load = opampfit.load_impedance(frequency, LOAD_OHM, LOAD_F)
    gain = opampfit.gain(parameters, frequency) * load / (load + rout)
    impedance = 1 / (1 / rout + 1 / load)
    return frequency, gain, impedance


def write_table(path, frequency, values):
    rows = [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, values)]
    path.write_text("frequency v(out) v(out)\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("parameters", [COMPLEX_PAIR, REAL_PAIR], ids=["complex pair", "real pair"])
def test_fit_recovers_a_known_opamp(parameters):
    frequency, gain, impedance = bench(parameters)
    load = opampfit.load_impedance(frequency, LOAD_OHM, LOAD_F)
    rout = opampfit.output_resistance(frequency, impedance, load)
    found = opampfit.fit(frequency, gain, load, rout)
    assert rout == pytest.approx(ROUT, rel=1e-6)
    for name in ("a0", "fu", "fz", "fp2", "qp2"):
        assert found[name] == pytest.approx(parameters[name], rel=0.01), name
    for name in ("fdp", "fdz"):
        assert found[name] == pytest.approx(parameters[name], rel=0.05), name


def test_real_pair_reads_as_second_and_rz_pole():
    frequency, gain, impedance = bench(REAL_PAIR)
    load = opampfit.load_impedance(frequency, LOAD_OHM, LOAD_F)
    found = opampfit.fit(frequency, gain, load, ROUT)
    second, rz = opampfit.pair_poles(found["fp2"], found["qp2"])
    assert second / found["fu"] == pytest.approx(2.5, rel=0.02)
    assert rz / found["fu"] == pytest.approx(8, rel=0.02)


def test_fit_tells_a_doubled_gbw_apart():
    doubled = dict(COMPLEX_PAIR, fu=2 * COMPLEX_PAIR["fu"])
    frequency, gain, _ = bench(doubled)
    load = opampfit.load_impedance(frequency, LOAD_OHM, LOAD_F)
    found = opampfit.fit(frequency, gain, load, ROUT)
    assert found["fu"] == pytest.approx(doubled["fu"], rel=0.01)


def test_fit_refuses_a_response_of_another_form():
    frequency, gain, _ = bench(COMPLEX_PAIR)
    load = opampfit.load_impedance(frequency, LOAD_OHM, LOAD_F)
    # a 2 ns delay: 360 degrees of lag by 500 MHz, which no pole pair can follow
    delayed = gain * np.exp(-2j * np.pi * frequency * 2e-9)
    with pytest.raises(MeasureError, match="does not fit"):
        opampfit.fit(frequency, delayed, load, ROUT)


def test_read_from_the_bench_tables(tmp_path):
    frequency, gain, impedance = bench(COMPLEX_PAIR)
    write_table(tmp_path / "gain.txt", frequency, gain)
    write_table(tmp_path / "zout.txt", frequency, impedance)
    found = opampfit.read(tmp_path / "gain.txt", tmp_path / "zout.txt", LOAD_OHM, LOAD_F)
    assert found["fu"] == pytest.approx(COMPLEX_PAIR["fu"], rel=0.01)
    assert found["rout"] == pytest.approx(ROUT, rel=1e-6)


def test_read_fails_on_a_truncated_table(tmp_path):
    frequency, gain, impedance = bench(COMPLEX_PAIR)
    write_table(tmp_path / "gain.txt", frequency, gain)
    write_table(tmp_path / "zout.txt", frequency, impedance)
    text = (tmp_path / "gain.txt").read_text()
    (tmp_path / "gain.txt").write_text(text[:len(text) // 2].rsplit(" ", 1)[0])
    with pytest.raises(MeasureError, match="gain.txt"):
        opampfit.read(tmp_path / "gain.txt", tmp_path / "zout.txt", LOAD_OHM, LOAD_F)


def test_read_fails_on_a_garbled_table(tmp_path):
    frequency, gain, impedance = bench(COMPLEX_PAIR)
    write_table(tmp_path / "gain.txt", frequency, gain)
    write_table(tmp_path / "zout.txt", frequency, impedance)
    lines = (tmp_path / "zout.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "zout.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="zout.txt:41"):
        opampfit.read(tmp_path / "gain.txt", tmp_path / "zout.txt", LOAD_OHM, LOAD_F)
