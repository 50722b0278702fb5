# Model bench

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from novif import opampfit, spice
from novif.measure import MeasureError, column, read_table, successive_approximation
from novif.post import response

F0_HZ = 5e6
LOOP = spice.ROOT / "cells" / "novif_loop.spice"
MODEL_DECK = spice.BENCHES / "model_ac.sp"

# passives of the loop, by instance name in its schematic
# The R_3 legs are switched by bits 4, 3 and 2, and their 4 um switches (a few hundred Ohm) are left out.
RESISTORS = {
    "rk": ["xrk"],
    "rq": [f"xrq{number}" for number in range(1, 15)],
    "ro1": ["xro1"],
    "ro2": ["xro2"],
    "ra": ["xra"],
    "rf": ["xrf"],
    "r3": ["xr3"],
}
LEGS = {5: "xr3_5", 4: "xr3_4", 3: "xr3_3", 2: "xr3_2"}
CAPACITORS = {"ca": "xca", "cf": "xcf", "c3": "xc3"}

# nets of the extracted loop that carry signal, and the model node that each follows
# Plates follow their summing node when the bit is on and their bank's top when it is off.
FOLLOWS = {"in": "in", "out": "out", "a1o": "out", "lp": "lp", "x3": "x3", "x3f": "x3", "x3c": "x3",
           "s1": "s1", "s2": "s2", "s3": "s3"}
BANKS = {"xc1": ("s1", "out"), "xc2": ("s2", "x3"), "xd1": (None, "out"), "xd2": (None, "lp")}

# wiring capacitance between model nodes, and the model parameter that takes it
# Couplings from a summing node that the model has no parameter for (under 1 fF at every code) go to
# that node's capacitance to ground.
WIRING = {
    ("out", "s1"): "c1", ("s1", None): "cs1",
    ("s2", "x3"): "c2", ("s2", None): "cs2",
    ("lp", "s3"): "ca", ("s3", "x3"): "cf", ("s3", None): "cs3",
    ("s1", "s2"): "cw_s1_s2", ("lp", "s1"): "cw_s1_lp", ("s1", "x3"): "cw_s1_x3", ("in", "s1"): "cw_s1_in",
    ("out", "s2"): "cw_s2_out", ("lp", "s2"): "cw_s2_lp", ("s2", "s3"): "cw_s2_s3",
}


def bits(code):
    return {bit for bit in range(6) if code >> bit & 1}


def given_code():
    """The run's code parameter, or None to trim with the model."""
    given = os.environ.get("SIGNOFF_CODE")
    return int(float(given)) if given else None


# Op-amp

def opamp(folder):
    print("op-amp: open-loop gain, output impedance and input admittance", flush=True)
    body = spice.deck_at_code("model_opamp.sp", 0)
    found = re.search(r"(?m)^\.param rl=(\S+) cl=(\S+)$", body)
    if not found:
        raise MeasureError(f"{spice.BENCHES / 'model_opamp.sp'}: no .param rl= cl= line for the load")
    resistance, capacitance = (spice.number(word) for word in found.groups())
    spice.run(body, folder, "NOVIF op-amp for the model fit")
    fitted = opampfit.read(folder / "model_gain.txt", folder / "model_zout.txt", resistance, capacitance)

    # input capacitance of each input at f0, A1 and A3 summing at inn and A2 at inp
    for name, table in (("cin", "model_yin.txt"), ("cin_p", "model_yinp.txt")):
        path = folder / table
        header, data = read_table(path, min_rows=3)
        admittance = column(header, data, "yin", path)
        index = int(np.argmin(np.abs(data[:, 0] - F0_HZ)))
        fitted[name] = float(admittance[index].imag / (2 * math.pi * data[index, 0]))
        if not fitted[name] > 0:
            raise MeasureError(f"{path}: input capacitance {fitted[name]:.3g} F is not positive")
    return fitted


# Passives

def instances():
    """Kit resistors and capacitors of the loop's schematic, by instance name."""
    found = {}
    for line in LOOP.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].startswith("x"):
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model and ("res_" in model or "cap_mim" in model):
                found[words[0]] = (model, " ".join(words[words.index(model) + 1:]))
    return found


def passives(folder, trim_code):
    """Each resistor and capacitor of the loop at the corner, one source across each."""
    print("passives: the loop's resistors and capacitors at this corner", flush=True)
    devices = instances()
    names = [name for group in RESISTORS.values() for name in group] + list(LEGS.values()) + list(CAPACITORS.values())
    missing = [name for name in names if name not in devices]
    if missing:
        raise MeasureError(f"{LOOP}: no {', '.join(missing)}")

    lines = ["vmid mid 0 {vdd/2}"]
    for name in names:
        model, geometry = devices[name]
        if "res_" in model:
            lines.append(f"{name} p_{name} mid 0 {model} {geometry}")
        else:
            lines.append(f"{name} p_{name} mid {model} {geometry}")
        lines.append(f"v_{name} p_{name} mid dc 0 ac 1")
    currents = " ".join(f"i(v_{name})" for name in names)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 3 {0.8 * F0_HZ:g} {1.2 * F0_HZ:g}", f"wrdata passives.txt {currents}", ".endc"]
    spice.run("\n".join(lines), folder, "NOVIF loop passives at the corner")

    path = folder / "passives.txt"
    header, data = read_table(path, min_rows=3)
    index = int(np.argmin(np.abs(data[:, 0] - F0_HZ)))
    omega = 2 * math.pi * data[index, 0]
    value = {}
    for name in names:
        admittance = -column(header, data, f"i(v_{name})", path)[index]
        if "res_" in devices[name][0]:
            value[name] = float((1 / admittance).real)
        else:
            value[name] = float(admittance.imag / omega)
        if not value[name] > 0:
            raise MeasureError(f"{path}: {name} reads {value[name]:.4g}")

    found = {key: sum(value[name] for name in group) for key, group in RESISTORS.items()}
    conductance = 1 / found["r3"] + sum(1 / value[LEGS[bit]] for bit in bits(trim_code) if bit in LEGS)
    found["r3"] = 1 / conductance
    found.update({key: value[name] for key, name in CAPACITORS.items()})
    return found


# Trim bank

def bank(folder, trim_code):
    """The bank's capacitance and what it adds to its summing node, at the code."""
    print(f"bank: capacitance and summing-side load at code {trim_code}", flush=True)
    spice.run(spice.deck_at_code("model_bank.sp", trim_code), folder, f"NOVIF bank from its summing side at code {trim_code}")
    path = folder / "model_bank.txt"
    header, data = read_table(path, min_rows=3)
    index = int(np.argmin(np.abs(data[:, 0] - F0_HZ)))
    omega = 2 * math.pi * data[index, 0]
    top = column(header, data, "itop", path)[index]
    total = column(header, data, "isum", path)[index]
    capacitance, summing = float(top.imag / omega), float((total - top).imag / omega)
    if not capacitance > 0 or not summing > 0:
        raise MeasureError(f"{path}: bank {capacitance:.4g} F, summing side {summing:.4g} F")
    return capacitance, summing


# Wiring of the extracted loop

def follows(net, trim_code):
    """The model node that a net of the loop moves with, or None for an AC ground."""
    if net in FOLLOWS:
        return FOLLOWS[net]
    plate = re.fullmatch(r"(x[cd][12])_plate(\d)", net)
    if plate and plate[1] in BANKS:
        on, off = BANKS[plate[1]]
        return on if int(plate[2]) in bits(trim_code) else off
    return None


def wiring(netlist, trim_code):
    """Extracted capacitance that the model's parameters take, what went to ground, and the count."""
    text = Path(netlist).read_text()
    # the whole IP's extraction, whose loop nets carry the loop's instance name, or the loop's own
    found = re.search(r"(?ms)^\.subckt novif_open .*?^\.ends", text) or \
        re.search(r"(?ms)^\.subckt novif_loop .*?^\.ends", text)
    if not found:
        raise MeasureError(f"{netlist}: no extracted novif_open or novif_loop")
    added = dict.fromkeys(WIRING.values(), 0.0)
    lumped = 0.0
    count = 0
    for line in found[0].splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C") or len(words) < 4:
            continue
        count += 1
        first, second = (follows(re.sub(r"^xloop_", "", net), trim_code) for net in words[1:3])
        if first == second:
            continue
        pair = tuple(sorted((first, second), key=lambda node: (node is None, node)))
        value = spice.number(words[3])
        if pair in WIRING:
            added[WIRING[pair]] += value
            continue
        for node in pair:
            if node in ("s1", "s2", "s3"):
                added[f"c{node}"] += value
                lumped += value
    return added, lumped, count


# Model and transistor responses

def model_deck(parameters):
    """The body of the model's AC deck with the fitted parameters on its .model card."""
    card = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return f".model biquad novif_biquad {card}\n" + spice.deck_at_code("model_ac.sp", 0)


def model_response(folder, parameters):
    spice.run(model_deck(parameters), folder, "NOVIF model biquad")
    return response(folder)


def transistor_response(folder, trim_code):
    spice.run(spice.deck_at_code("ac.sp", trim_code), folder, f"NOVIF AC response at code {trim_code}")
    return response(folder)


class Model:
    """The fitted biquad at each code, from the op-amp fit, the passives and the extracted wiring."""

    def __init__(self, folder, netlist):
        self.folder = folder
        self.netlist = netlist
        self.fitted = opamp(folder / "opamp")
        fitted = self.fitted
        print(f"op-amp: A0 {20 * math.log10(fitted['a0']):.2f} dB, GBW {fitted['fu'] / 1e6:.1f} MHz, "
              f"0 dB at {fitted['fu0db'] / 1e6:.1f} MHz, rms misfit {fitted['rms']:.4f}", flush=True)
        self.found = {}

    def parameters(self, trim_code):
        folder = self.folder / f"code{trim_code:02d}"
        passive = passives(folder / "passives", trim_code)
        capacitance, summing = bank(folder / "bank", trim_code)
        added, lumped, count = wiring(self.netlist, trim_code)

        parameters = {name: self.fitted[name] for name in opampfit.NAMES}
        parameters["rout"] = self.fitted["rout"]
        parameters.update(passive)
        parameters["c1"] = capacitance + added["c1"]
        parameters["c2"] = capacitance + added["c2"]
        parameters["ca"] += added["ca"]
        parameters["cf"] += added["cf"]
        parameters["cdummy"] = capacitance
        parameters["cs1"] = summing + self.fitted["cin"] + added["cs1"]
        parameters["cs2"] = summing + self.fitted["cin_p"] + added["cs2"]
        parameters["cs3"] = self.fitted["cin"] + added["cs3"]
        parameters.update({name: added[name] for name in WIRING.values() if name.startswith("cw_")})
        parameters["conventional"] = 0
        summing_ff = {"bank": summing * 1e15, "opamp_inn": self.fitted["cin"] * 1e15,
                      "opamp_inp": self.fitted["cin_p"] * 1e15,
                      "wiring_s1": added["cs1"] * 1e15, "wiring_s2": added["cs2"] * 1e15,
                      "wiring_s3": added["cs3"] * 1e15, "lumped_to_ground": lumped * 1e15,
                      "extracted_capacitors": count}
        return parameters, summing_ff

    def measure(self, trim_code):
        if trim_code not in self.found:
            parameters, summing_ff = self.parameters(trim_code)
            centre, q, _ = model_response(self.folder / f"code{trim_code:02d}" / "model", parameters)
            print(f"model code {trim_code:2d}: f0 {centre / 1e6:.4f} MHz, Q {q:.3f}, s1 {parameters['cs1'] * 1e15:.0f} fF, "
                  f"s2 {parameters['cs2'] * 1e15:.0f} fF, s3 {parameters['cs3'] * 1e15:.0f} fF", flush=True)
            self.found[trim_code] = (centre, q, parameters, summing_ff)
        return self.found[trim_code]

    def centre(self, trim_code):
        return self.measure(trim_code)[0]


def main():
    folder = spice.run_folder()
    try:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise MeasureError("SIGNOFF_NETLIST is not set")
        model = Model(folder, netlist)

        # trim with the model, whose f0 follows the transistors', and compare at that code
        trim_code = given_code()
        if trim_code is None:
            trim_code, _ = successive_approximation(model.centre, F0_HZ)
        model_f0, model_q, parameters, summing_ff = model.measure(trim_code)
        transistor_f0, transistor_q, _ = transistor_response(folder / "transistor", trim_code)
        print(f"transistors code {trim_code:2d}: f0 {transistor_f0 / 1e6:.4f} MHz, Q {transistor_q:.3f}", flush=True)
    except MeasureError as error:
        sys.exit(f"model: {error}")

    fitted = model.fitted
    error_pct = 100 * (model_q / transistor_q - 1)
    second, third = opampfit.pair_poles(fitted["fp2"], fitted["qp2"])
    fit = {
        "a0_db": 20 * math.log10(fitted["a0"]),
        "fu_mhz": fitted["fu"] / 1e6,
        "fu0db_mhz": fitted["fu0db"] / 1e6,
        "fz_mhz": fitted["fz"] / 1e6,
        "fp2_mhz": second / 1e6,
        "fp3_mhz": third / 1e6,
        "qp2": fitted["qp2"],
        "fdp_mhz": fitted["fdp"] / 1e6,
        "fdz_mhz": fitted["fdz"] / 1e6,
        "rout_ohm": fitted["rout"],
        "zero_gbw": fitted["fz"] / fitted["fu"],
        "p2_gbw": second / fitted["fu"],
        "rz_gbw": third / fitted["fu"],
        "cin_ff": fitted["cin"] * 1e15,
        "cin_p_ff": fitted["cin_p"] * 1e15,
        "fit_rms": fitted["rms"],
    }
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "code": trim_code,
        "params": parameters,
        "fit": fit,
        "summing_ff": summing_ff,
        "f0_model_mhz": model_f0 / 1e6,
        "f0_transistor_mhz": transistor_f0 / 1e6,
        "q_model": model_q,
        "q_transistor": transistor_q,
        "q_error_pct": error_pct,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"code = {trim_code}")
    for name, value in fit.items():
        print(f"{name} = {value:.4g}")
    for name in ("cs1", "cs2", "cs3"):
        print(f"{name}_ff = {parameters[name] * 1e15:.1f}")
    print(f"f0_model_mhz = {model_f0 / 1e6:.4f}")
    print(f"f0_transistor_mhz = {transistor_f0 / 1e6:.4f}")
    print(f"q_model = {model_q:.3f}")
    print(f"q_transistor = {transistor_q:.3f}")
    print(f"q_error_pct = {error_pct:.2f}")


if __name__ == "__main__":
    main()
