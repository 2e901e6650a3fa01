"""Bias cell prediction from the tables."""

from . import gyrator, pair
from .pair import PairError, _finger, device_total, solve_root

CELL = "bias"
OUTPUTS = ("vtail_gyrator", "vtail_input", "qbias")


def _single(devices, what):
    if not devices:
        raise PairError(f"the bias netlist has no {what}")
    return devices


def _oriented(device):
    """A device with its source on its rail, or a replica pair's drain on its output, as an extraction may swap them."""
    rail = {"nfet_01v8": "vss", "pfet_01v8": "vdd"}[device["model"]]
    if device["d"] == rail or device["g"] == "vcm" and device["s"] in OUTPUTS:
        return dict(device, d=device["s"], s=device["d"], ad=device["as"], pd=device["ps"],
                    **{"as": device["ad"], "ps": device["pd"]})
    return device


def _series(resistors, start, end):
    """The resistors of the one series path from start to end, through nodes that join exactly two."""
    touching = {}
    for resistor in resistors:
        # Leave out dummies tied off at both heads, which carry no current
        if resistor["a"] == resistor["b"]:
            continue
        for node in (resistor["a"], resistor["b"]):
            touching.setdefault(node, []).append(resistor)
    path, node, used = [], start, set()
    while node != end:
        ahead = [r for r in touching.get(node, []) if id(r) not in used]
        if node != start and len(touching.get(node, [])) != 2 or len(ahead) != 1:
            raise PairError(f"the divider from {start} to {end} is not one series path at node {node}")
        resistor = ahead[0]
        used.add(id(resistor))
        path.append(resistor)
        node = resistor["b"] if resistor["a"] == node else resistor["a"]
        if len(path) > len(resistors):
            raise PairError(f"the divider from {start} to {end} does not reach {end}")
    return path


def roles(cell):
    """Devices of the bias cell by role, found by their nets."""
    devices = [_oriented(device) for device in cell["devices"] if device["model"] in ("nfet_01v8", "pfet_01v8")]
    nfets = [device for device in devices if device["model"] == "nfet_01v8"]
    pfets = [device for device in devices if device["model"] == "pfet_01v8"]
    found = {"reference": _single([d for d in nfets if d["d"] == d["g"] == "ibias"], "reference diode on ibias")}
    sinks = [d for d in nfets if d["g"] == "ibias" and d["d"] != "ibias"]
    gates = {d["d"] for d in sinks}
    if len(gates) != 1:
        raise PairError(f"the reference copies drain into {sorted(gates) or 'no net'}, not one PMOS diode")
    gate = gates.pop()
    found["sink"] = sinks
    found["mirror"] = _single([d for d in pfets if d["d"] == d["g"] == gate], "PMOS mirror diode")
    for output in OUTPUTS:
        found[f"source_{output}"] = _single([d for d in pfets if d["g"] == gate and d["d"] == output],
                                            f"PMOS source into {output}")
    for output, tag in (("vtail_gyrator", "gyrator"), ("vtail_input", "input")):
        upper = _single([d for d in nfets if d["g"] == "vcm" and d["d"] == output], f"replica pair under {output}")
        nodes = {d["s"] for d in upper}
        if len(nodes) != 1:
            raise PairError(f"the replica pair under {output} has sources on {sorted(nodes)}")
        node = nodes.pop()
        found[f"replica_{tag}_pair"] = upper
        found[f"replica_{tag}_tail"] = _single([d for d in nfets if d["d"] == node and d["g"] == output],
                                               f"replica tail under {output}")
    found["divider_top"] = _series(cell["resistors"], "vdd", "vcm")
    found["divider_bottom"] = _series(cell["resistors"], "vss", "vcm")
    found["qbias_diode"] = _single([d for d in nfets if d["d"] == d["g"] == "qbias"], "qbias diode")
    return found


def solve(tables, cell, vdd, ibias):
    """Every node and leg current of the bias cell, from the tables."""
    found = roles(cell)
    total = lambda role, vgs, vds, vsb=0.0: device_total(tables, found[role], vgs, vds, vsb)["id"]

    # Set the reference and turn it through the PMOS mirror
    vn = solve_root(lambda v: total("reference", v, v) - ibias, 0.05, 1.75, "the reference diode")
    vsg = solve_root(lambda v: total("mirror", v, v) - total("sink", vn, vdd - v), 0.05, min(vdd, 1.75),
                     "the PMOS mirror diode")

    def source(output, voltage):
        return total(f"source_{output}", vsg, vdd - voltage)

    # Set the common-mode reference by the divider
    ohms = {side: sum(tables.resistor(r["model"], r["l"]) / r["m"] for r in found[f"divider_{side}"])
            for side in ("top", "bottom")}
    vcm = vdd * ohms["bottom"] / (ohms["top"] + ohms["bottom"])
    legs = {"vcm": vdd / (ohms["top"] + ohms["bottom"])}

    # Solve each replica: the gate node feeds its own tail through the pair devices at vcm
    nodes = {"vcm": vcm, "pgate": vdd - vsg}
    for output, tag in (("vtail_gyrator", "gyrator"), ("vtail_input", "input")):
        def tail_node(gate):
            current = source(output, gate)
            high = min(gate, vcm) - 1e-3
            return solve_root(lambda x: total(f"replica_{tag}_pair", vcm - x, gate - x, x) - current, 1e-3, high,
                              f"the {tag} replica's tail node"), current

        def residual(gate):
            node, current = tail_node(gate)
            return total(f"replica_{tag}_tail", gate, node) - current

        gate = solve_root(residual, 0.3, vcm - 0.05, output)
        nodes[output] = gate
        nodes[f"replica_{tag}"] = tail_node(gate)[0]
        legs[output] = source(output, gate)
    nodes["qbias"] = solve_root(lambda v: total("qbias_diode", v, v) - source("qbias", v), 0.05, vdd - 0.05,
                                "qbias")
    legs["qbias"] = source("qbias", nodes["qbias"])
    supply = ibias + total("sink", vn, vdd - vsg) + sum(legs.values())
    return {"vn": vn, "vsg": vsg, "nodes": nodes, "legs": legs, "supply": supply, "divider_ohms": ohms}


def bench_point(tables, cell, bench):
    """Supply, common mode and slice tail gate that the bias cell gives a bench of the gyrator."""
    point = solve(tables, cell, bench["vdd"], bench["ibias"])
    return {"vdd": bench["vdd"], "vcm": point["nodes"]["vcm"], "vtail": point["nodes"]["vtail_gyrator"]}


def slice_current(tables, gyrator_cell, vcm, vtail):
    """Tail current of one base slice of the gyrator with its nodes at vcm."""
    entry = next(item for item in gyrator.slices(gyrator_cell)["slices"] if item["group"] == "base")

    def balance(node):
        drive = vcm - node
        through = sum(device_total(tables, entry[side], drive, drive, node)["id"] for side in ("pair_p", "pair_n"))
        return through - device_total(tables, entry["tail"], vtail, node, 0.0)["id"]

    node = solve_root(balance, 0.01, vcm - 0.01, "a slice's tail node")
    return device_total(tables, entry["tail"], vtail, node, 0.0)["id"], node


def input_tail(tables, input_cell, vcm, vtail):
    """Tail current of the input stage with its nodes at vcm."""
    roles_found = gyrator.plain_roles(input_cell)

    def balance(node):
        drive = vcm - node
        through = sum(device_total(tables, roles_found[side], drive, drive, node)["id"]
                      for side in ("pair_p", "pair_n"))
        return through - device_total(tables, roles_found["tail"], vtail, node, 0.0)["id"]

    node = solve_root(balance, 0.01, vcm - 0.01, "the input stage's tail node")
    return device_total(tables, roles_found["tail"], vtail, node, 0.0)["id"], node


def predict(tables, cells, vdd, ibias, qcode=15):
    """Figures of the bias cell bench: each output, and each tail at the node voltage of the top.

    cells maps bias, gm_gyrator, gm_input and negative_conductance to their flattened netlists."""
    point = solve(tables, cells[CELL], vdd, ibias)
    nodes = point["nodes"]
    vcm = nodes["vcm"]
    slice_amps, slice_node = slice_current(tables, cells[gyrator.CELL], vcm, nodes["vtail_gyrator"])
    input_amps, input_node = input_tail(tables, cells["gm_input"], vcm, nodes["vtail_input"])
    dac = pair.solve(tables, cells[pair.CELL], {"vdd": vdd, "vcm": vcm, "qbias": nodes["qbias"]}, qcode)
    return {"vcm_v": vcm, "vtail_gyrator_v": nodes["vtail_gyrator"], "vtail_input_v": nodes["vtail_input"],
            "qbias_v": nodes["qbias"], "slice_ua": slice_amps * 1e6, "input_tail_ua": input_amps * 1e6,
            "dac_unit_na": dac["current"] / qcode * 1e9, "idd_ua": point["supply"] * 1e6,
            "slice_node_v": slice_node, "input_node_v": input_node, "point": point}
