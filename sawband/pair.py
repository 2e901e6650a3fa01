"""Cross-coupled pair prediction from the tables."""

import math
import re

from scipy import optimize

from . import netlist, relations

CELL = "negative_conductance"
FREQUENCY = 25e6
BITS = 4


class PairError(Exception):
    """A bias or netlist that the prediction can't use."""


def _finger(tables, device):
    """Table and finger count of a netlist transistor."""
    fingers = int(round(device["nf"]))
    if fingers < 1 or abs(device["nf"] - fingers) > 1e-9:
        raise PairError(f"{device['name']} has a finger count of {device['nf']}")
    finger_w = round(device["w"] / fingers, 6)
    return tables.mos(device["model"], finger_w, device["l"], nf=fingers), fingers * device.get("m", 1.0)


def solve_root(function, low, high, what):
    """Root of a function that changes sign once between low and high."""
    value_low, value_high = function(low), function(high)
    if value_low == 0:
        return low
    if (value_low > 0) == (value_high > 0):
        raise PairError(f"no solution for {what} between {low:.4g} and {high:.4g} V")
    return optimize.brentq(function, low, high, xtol=1e-9, rtol=1e-12, maxiter=200)


def bench_sources(deck_text, current, reference):
    """Supply, common mode, a bias current and its diode-connected reference device, read from a bench deck.

    current is the name of the bench's current source, reference the net its reference device sits on."""
    values = {}
    for name, source in (("vdd", "Vdd"), ("vcm", "Vcm"), ("current", current)):
        match = re.search(rf"^{source}\s+\S+\s+\S+\s+(\S+)", deck_text, re.M | re.I)
        if not match:
            raise PairError(f"the bench deck has no {source} source")
        values[name] = netlist.number(match.group(1))
    top = netlist.subcircuit(deck_text, None)
    references = [device for device in top["devices"] if device["d"] == device["g"] == reference]
    if len(references) != 1:
        raise PairError(f"the bench deck has {len(references)} diode-connected {reference} references, not one")
    values["reference"] = references[0]
    return values


def bench_bias(deck_text):
    """Supply, common mode, unit current and reference device of the cross-coupled pair's bench."""
    values = bench_sources(deck_text, "Iq", "qbias")
    values["unit"] = values.pop("current")
    return values


def _dac_units(cell):
    """Switch and source transistors of each DAC bit, found by their gate nets."""
    bits = {}
    for device in cell["devices"]:
        match = re.fullmatch(r"qcode\[(\d+)\]", device["g"])
        if match:
            bits.setdefault(int(match.group(1)), {"switch": [], "source": []})["switch"].append(device)
    sources = [device for device in cell["devices"] if device["g"] == "qbias"]
    for bit, entry in bits.items():
        nodes = {device["s"] if device["d"] == "tail" else device["d"] for device in entry["switch"]}
        entry["source"] = [device for device in sources if {device["d"], device["s"]} & nodes]
        if not entry["source"]:
            raise PairError(f"bit {bit} has switches but no current source")
    if sorted(bits) != list(range(BITS)):
        raise PairError(f"the DAC bits found are {sorted(bits)}, not 0 to {BITS - 1}")
    return bits


def _pair_devices(cell):
    """Pair transistors of each side: gate on the other node and drain or source on this one."""
    sides = {"outp": [], "outn": []}
    for device in cell["devices"]:
        for node, other in (("outp", "outn"), ("outn", "outp")):
            if device["g"] == other and node in (device["d"], device["s"]):
                sides[node].append(device)
    if not sides["outp"] or not sides["outn"]:
        raise PairError("the netlist has no cross-coupled pair between outp and outn")
    return sides


def solve(tables, cell, bias, code):
    """Node voltages and currents of the cell at a qcode, from the tables."""
    if not 0 <= code < 2 ** BITS:
        raise PairError(f"qcode {code} is outside 0 to {2 ** BITS - 1}")
    vdd, vcm = bias["vdd"], bias["vcm"]
    gate_on = bias.get("code_level", vdd)

    # Set qbias from the bench's diode-connected reference, unless the bias cell gives it
    if "qbias" in bias:
        qbias = bias["qbias"]
    else:
        reference, reference_count = _finger(tables, bias["reference"])
        qbias = solve_root(lambda v: reference.at(v, v)["id"] * reference_count - bias["unit"], 0.05, 1.75,
                           "qbias")

    # Find the current of every DAC unit at a tail voltage
    bits = _dac_units(cell)
    groups = {}
    for bit, entry in bits.items():
        if len(entry["switch"]) != len(entry["source"]):
            raise PairError(f"bit {bit} has {len(entry['switch'])} switches and {len(entry['source'])} sources")
        gate = gate_on if (code >> bit) & 1 else 0.0
        for switch, source in zip(entry["switch"], entry["source"]):
            key = (gate, switch["model"], switch["w"], switch["l"], switch["nf"], switch.get("m", 1.0),
                   source["model"], source["w"], source["l"], source["nf"], source.get("m", 1.0))
            if key not in groups:
                groups[key] = [gate, _finger(tables, switch), _finger(tables, source), 0]
            groups[key][3] += 1
    units = list(groups.values())

    def unit_current(gate, switch, source, tail):
        (switch_table, switch_count), (source_table, source_count) = switch, source

        def mismatch(node):
            through_source = source_table.at(qbias, node)["id"] * source_count
            gate_drive = max(gate - node, 0.0)
            through_switch = switch_table.at(gate_drive, tail - node, node)["id"] * switch_count
            return through_source - through_switch

        node = solve_root(mismatch, 0.0, tail, "a DAC unit's middle node") if tail > 0 else 0.0
        return source_table.at(qbias, node)["id"] * source_count

    # Balance the pair current against the DAC at the tail node
    pair = _pair_devices(cell)
    pair_tables = [_finger(tables, device) for device in pair["outp"] + pair["outn"]]

    def balance(tail):
        drive = vcm - tail
        through_pair = sum(table.at(drive, drive, tail)["id"] * count for table, count in pair_tables)
        return through_pair - sum(count * unit_current(gate, switch, source, tail)
                                  for gate, switch, source, count in units)

    tail = solve_root(balance, 1e-4, vcm - 0.01, "the tail node")
    current = sum(count * unit_current(gate, switch, source, tail) for gate, switch, source, count in units)
    return {"qbias": qbias, "tail": tail, "current": current}


def device_total(tables, devices, vgs, vds, vsb):
    """Table figures summed over the fingers of a set of transistors at one bias."""
    total = {}
    for device in devices:
        table, count = _finger(tables, device)
        for key, value in table.at(vgs, vds, vsb).items():
            total[key] = total.get(key, 0.0) + value * count
    return total


def predict(tables, cell, bias, code, frequency=FREQUENCY):
    """Predicted G_n and C_n across the pair (S and F) at a qcode, with its operating point."""
    point = solve(tables, cell, bias, code)
    vcm, tail = bias["vcm"], point["tail"]
    drive = vcm - tail
    pair = _pair_devices(cell)
    side = {node: device_total(tables, devices, drive, drive, tail) for node, devices in pair.items()}
    omega = 2 * math.pi * frequency
    admittance = relations.mos_pair_admittance(side["outp"], side["outn"], omega)

    # Add the junctions on outp, then the wiring seen from outp
    junction = 0.0
    for device in pair["outp"]:
        table, count = _finger(tables, device)
        edge = table.at(drive, drive, tail)["cjd"] * count
        area, perimeter = (device["ad"], device["pd"]) if device["d"] == "outp" else (device["as"], device["ps"])
        junction += tables.junction(device["model"], vcm, area, perimeter, device["w"] * device.get("m", 1.0), edge)
    wiring = 0.0
    for first, second, value in cell["capacitors"]:
        if "outp" in (first, second):
            wiring += value if {first, second} == {"outp", "outn"} else value / 2
    capacitance = admittance.imag / omega + junction / 2 + wiring
    return {"g_n": -admittance.real, "c_n": capacitance, "junction": junction, "wiring": wiring, **point}
