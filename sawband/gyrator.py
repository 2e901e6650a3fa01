"""Gyrator active inductor prediction from the tables."""

import math
import re

from . import netlist
from .pair import PairError, _finger, device_total, solve_root

CELL = "gm_gyrator"
CAPACITOR = "cap_node_b"
FREQUENCIES = (20e6, 25e6, 30e6)
CODES = (0, 8, 15)
PORTS = {"inp": ("in", 1), "inn": ("in", -1), "outp": ("out", 1), "outn": ("out", -1)}
RAILS = ("vdd", "vss")


def bench_bias(deck_text):
    """Supply and reference current of a bench that biases its cells from the bias cell."""
    values = {}
    for name, source in (("vdd", "Vdd"), ("ibias", "Ibias")):
        match = re.search(rf"^{source}\s+\S+\s+\S+\s+(\S+)\s*$", deck_text, re.M | re.I)
        if not match:
            raise PairError(f"the bench deck has no {source} source")
        values[name] = netlist.number(match.group(1))
    if not re.search(r"^x\S*\s.*\sbias\s*$", deck_text, re.M | re.I):
        raise PairError("the bench deck has no bias cell")
    return values



def _other(device, net):
    """The drain or source of a device that is not on net, or None when neither is."""
    if device["d"] == net:
        return device["s"]
    if device["s"] == net:
        return device["d"]
    return None


def plain_roles(cell):
    """Transistors of an unsliced transconductor (the input stage) by role; dummies on the rails drop out."""
    roles = {"pair_p": [], "pair_n": [], "tail": [], "load_p": [], "load_n": []}
    for device in cell["devices"]:
        touches = {device["d"], device["s"]}
        if device["g"] == "inp" and "outp" in touches:
            roles["pair_p"].append(device)
        elif device["g"] == "inn" and "outn" in touches:
            roles["pair_n"].append(device)
        elif device["g"] == "vtail":
            roles["tail"].append(device)
        elif device["g"] == "vload" and "outp" in touches:
            roles["load_p"].append(device)
        elif device["g"] == "vload" and "outn" in touches:
            roles["load_n"].append(device)
    for role, devices in roles.items():
        if not devices:
            raise PairError(f"the transconductor netlist has no {role.replace('_', ' ')} device")
    return roles


def groups(cell):
    """Gate nets of the slice groups: the base on vtail and vload, and one group a gcode bit.

    A bit's nets are found through its pass devices, which join vtail and vload to the group's gates."""
    found = {"base": {"tail": "vtail", "load": "vload", "bit": None}}
    for device in cell["devices"]:
        match = re.fullmatch(r"gcode\[(\d+)\]", device["g"])
        if not match or device["model"] != "nfet_01v8":
            continue
        bit = int(match.group(1))
        for kind, source in (("tail", "vtail"), ("load", "vload")):
            net = _other(device, source)
            if net is not None:
                entry = found.setdefault(bit, {"bit": bit})
                if kind in entry and entry[kind] != net:
                    raise PairError(f"gcode[{bit}] passes {source} to both {entry[kind]} and {net}")
                entry[kind] = net
    for name, entry in found.items():
        for kind in ("tail", "load"):
            if kind not in entry:
                raise PairError(f"gcode[{name}] has no pass device from v{kind}")
    return found


def slices(cell):
    """Every slice of the transconductor, with its group, pair devices and tail, and the loads of each group."""
    group_of = {entry["tail"]: name for name, entry in groups(cell).items()}
    load_group = {entry["load"]: name for name, entry in groups(cell).items()}
    tails = {}
    for device in cell["devices"]:
        if device["model"] == "nfet_01v8" and device["g"] in group_of and "vss" in (device["d"], device["s"]):
            node = _other(device, "vss")
            if node not in RAILS:
                tails.setdefault(node, []).append(device)
    found = []
    for node, tail_devices in tails.items():
        gates = {device["g"] for device in tail_devices}
        if len(gates) != 1:
            raise PairError(f"the tail devices of slice node {node} have gates on {sorted(gates)}")
        pair = {"pair_p": [], "pair_n": []}
        for device in cell["devices"]:
            if node in (device["d"], device["s"]):
                side = {("inp", "outp"): "pair_p", ("inn", "outn"): "pair_n"}.get((device["g"], _other(device, node)))
                if side:
                    pair[side].append(device)
        if not pair["pair_p"] or not pair["pair_n"]:
            raise PairError(f"slice node {node} has no pair device on one side")
        park = [device for device in cell["devices"] if device["model"] == "pfet_01v8"
                and {device["d"], device["s"]} == {node, "vdd"}]
        if not park:
            raise PairError(f"slice node {node} has no park device to vdd, so an off slice would float")
        found.append({"node": node, "group": group_of[gates.pop()], "tail": tail_devices, "park": park, **pair})
    if not found:
        raise PairError("the transconductor netlist has no slice")
    loads = {}
    for device in cell["devices"]:
        if device["model"] == "pfet_01v8" and device["g"] in load_group:
            for side, net in (("load_p", "outp"), ("load_n", "outn")):
                if net in (device["d"], device["s"]):
                    loads.setdefault(load_group[device["g"]], {"load_p": [], "load_n": []})[side].append(device)
    for name in {entry["group"] for entry in found}:
        if name not in loads or not loads[name]["load_p"] or not loads[name]["load_n"]:
            raise PairError(f"slice group {name} has no load on one side")
    return {"slices": found, "loads": loads}


def on_groups(cell, code):
    """Names of the groups that a gcode turns on."""
    bits = [name for name in groups(cell) if name != "base"]
    if not 0 <= code < 2 ** len(bits):
        raise PairError(f"gcode {code} is outside 0 to {2 ** len(bits) - 1}")
    return {"base"} | {bit for bit in bits if (code >> bit) & 1}


def operating_point(tables, cell, bias, code):
    """Tail gate, tail nodes and load gate of every slice at a gcode, with both sides at the common mode."""
    vdd, vcm, vtail = bias["vdd"], bias["vcm"], bias["vtail"]
    found = slices(cell)
    active = on_groups(cell, code)
    points, current = [], 0.0
    for entry in found["slices"]:
        # Park an off slice's tail node at vdd; its pair is then cut off
        if entry["group"] not in active:
            points.append({"node": vdd, "on": False})
            continue

        def balance(node):
            drive = vcm - node
            pair = sum(device_total(tables, entry[side], drive, drive, node)["id"] for side in ("pair_p", "pair_n"))
            return pair - device_total(tables, entry["tail"], vtail, node, 0.0)["id"]

        node = solve_root(balance, 0.01, vcm - 0.01, f"the tail node of slice {entry['node']}")
        points.append({"node": node, "on": True})
        current += device_total(tables, entry["pair_p"], vcm - node, vcm - node, node)["id"]

    # Set the on loads to carry the pair current, as the bench's common-mode loop does
    on_loads = [device for name in active for device in found["loads"][name]["load_p"]]
    load_vsg = solve_root(lambda v: device_total(tables, on_loads, v, vdd - vcm, 0.0)["id"] - current,
                          0.05, 1.75, "the load gate")
    return {"vtail": vtail, "slices": points, "load_vsg": load_vsg, "current": current, "active": active,
            "found": found}


def _junctions(tables, devices, node, vdb, bias):
    total = 0.0
    for device in devices:
        table, count = _finger(tables, device)
        area, perimeter = (device["ad"], device["pd"]) if device["d"] == node else (device["as"], device["ps"])
        edge = table.at(*bias)["cjd"] * count
        total += tables.junction(device["model"], vdb, area, perimeter, device["w"] * device.get("m", 1.0), edge)
    return total


def two_port(tables, cell, bias, point, omega):
    """Half-circuit admittances y11, y12, y21, y22 of the transconductor (inputs to outputs, inverting).

    Every slice counts, on or off: an off slice has its tail and loads off and its pair still on the nodes."""
    vdd, vcm = bias["vdd"], bias["vcm"]
    y = {"in": {"in": 0j, "out": 0j}, "out": {"in": 0j, "out": 0j}}
    found = point["found"]
    for entry, state in zip(found["slices"], point["slices"]):
        node = state["node"]
        if not state["on"]:
            # Take the parked pair with its node side as the source: cut off at VGS 0, where its source
            # capacitance is the gate overlap and the junction, and the transcapacitance equals Cgs.
            drive = (0.0, vdd - vcm, vcm)
            pair = device_total(tables, entry["pair_p"], *drive)
            junction = _junctions(tables, entry["pair_p"], "outp", vcm, (0.0, 0.0, vcm))
            y["in"]["in"] += complex(0, omega * pair["cgg"])
            y["in"]["out"] += complex(0, -omega * pair["cgs"])
            y["out"]["in"] += complex(0, -omega * pair["cgs"])
            y["out"]["out"] += complex(0, omega * (pair["cgs"] + junction))
            continue
        drive = (vcm - node, vcm - node, node)
        pair = device_total(tables, entry["pair_p"], *drive)
        junction = _junctions(tables, entry["pair_p"], "outp", vcm, drive)
        y["in"]["in"] += complex(0, omega * pair["cgg"])
        y["in"]["out"] += complex(0, -omega * pair["cgd"])
        y["out"]["in"] += complex(pair["gm"], -omega * pair["cdg"])
        y["out"]["out"] += complex(pair["gds"], omega * (pair["cdd"] + junction))
    for name, loads in found["loads"].items():
        drive = (point["load_vsg"] if name in point["active"] else 0.0, vdd - vcm, 0.0)
        load = device_total(tables, loads["load_p"], *drive)
        junction = _junctions(tables, loads["load_p"], "outp", vdd - vcm, drive)
        y["out"]["out"] += complex(load["gds"], omega * (load["cdd"] + junction))

    # Add the wiring, seen from the positive side of each port; inner nets are at AC ground
    for first, second, value in cell["capacitors"]:
        for near, far in ((first, second), (second, first)):
            if near in PORTS and PORTS[near][1] > 0:
                port = PORTS[near][0]
                y[port][port] += complex(0, omega * value)
                if far in PORTS:
                    other, sign = PORTS[far]
                    y[port][other] -= complex(0, omega * value * sign)
    return {"y11": y["in"]["in"], "y12": y["in"]["out"], "y21": y["out"]["in"], "y22": y["out"]["out"]}


def node_capacitance(tables, cell):
    """Half-circuit capacitance of the node capacitor cell, seen from its p side."""
    total = 0.0
    for mim in cell["mims"]:
        if mim["top"] == "p":
            total += tables.mim(mim["w"], mim["l"]) * mim["m"]
    if total == 0:
        raise PairError("the node capacitor netlist has no MIM on p")
    for first, second, value in cell["capacitors"]:
        if "p" in (first, second):
            total += 2 * value if {first, second} == {"p", "n"} else value
    return total


def admittance(tables, transconductor, capacitor, bias, frequency, code):
    """Node-A admittance of the gyrator (half circuit) with node B free, and with node B at AC ground."""
    omega = 2 * math.pi * frequency
    point = operating_point(tables, transconductor, bias, code)
    forward = two_port(tables, transconductor, bias, point, omega)
    feedback = forward
    node_b = forward["y22"] + feedback["y11"] + complex(0, omega * node_capacitance(tables, capacitor))
    own = forward["y11"] + feedback["y22"]
    loop = (feedback["y21"] - forward["y12"]) * (forward["y21"] - feedback["y12"]) / node_b
    return {"free": own + loop, "grounded": own, "node_b": node_b, "forward": forward, "point": point}


def loop_delay(forward, feedback, omega):
    """Excess delay of the loop: each stage's transcapacitance over its gm, less the other stage's Cgd.

    The overlap Cgd in y21 of one stage cancels against y12 of the other, because one pair is crossed."""
    total = 0.0
    for stage, other in ((forward, feedback), (feedback, forward)):
        transcapacitance = -stage["y21"].imag / omega
        overlap = -other["y12"].imag / omega
        total += (transcapacitance - overlap) / stage["y21"].real
    return total
