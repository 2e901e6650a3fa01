"""Operating point of the resonator block."""

import math
from pathlib import Path

from . import bias, gyrator, netlist, pair
from .pair import PairError, device_total, solve_root

CELLS = ("bias", "gm_gyrator", "gm_input", "negative_conductance", "cmfb")
GCODE_BITS = 4
FCODE_BITS = 6
IBIAS = 10e-6
# The negative conductance's tail moves by about 0.1 V over qcode 1 to 15, which is altered without a reset, so its
# nodeset is taken at a middle code
QCODE_NODESET = 8

# Common-mode loops of the top: instance, the node pair it senses and the load gate it drives
LOOPS = (("xcma", ("outp", "outn"), "vla"), ("xcmb", ("bp", "bn"), "vlb"))
# Gyrators of the top and the load gate of their output node
GYRATORS = (("xfwd", "vlb"), ("xfb", "vla"))


class OperatingError(PairError):
    """An operating point that the tables can't give."""


def load_cells(folder):
    """The flattened schematic netlists of the block's cells, from a folder of netlists."""
    found = {}
    for cell in CELLS:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise OperatingError(f"{path} is missing; run make netlists")
        found[cell] = netlist.flatten(path.read_text(), cell)
    return found


def _one(devices, what):
    if not devices:
        raise OperatingError(f"the cmfb netlist has no {what}")
    return devices


def loop_roles(cell):
    """Devices of a common-mode loop cell by role, found by the nets they join."""
    mos = [device for device in cell["devices"] if device["model"] in ("nfet_01v8", "pfet_01v8")]
    nfets = [device for device in mos if device["model"] == "nfet_01v8"]
    pfets = [device for device in mos if device["model"] == "pfet_01v8"]

    def joins(device, net):
        return net in (device["d"], device["s"])

    roles = {
        "pair_sense": [d for d in nfets if d["g"] == "sense" and joins(d, "dsense")],
        "pair_ref": [d for d in nfets if d["g"] == "vcm" and joins(d, "vload")],
        "tail_sense": [d for d in nfets if d["g"] == "vtail" and joins(d, "ssense")],
        "tail_ref": [d for d in nfets if d["g"] == "vtail" and joins(d, "sref")],
        "diode_sense": [d for d in pfets if d["g"] == "dsense" and joins(d, "dsense")],
        "diode_out": [d for d in pfets if d["g"] == "vload" and joins(d, "vload")],
        "slow_sense": [d for d in nfets if d["g"] == "sense" and joins(d, "x")],
        "slow_ref": [d for d in nfets if d["g"] == "vcm" and joins(d, "y")],
        "slow_tail": [d for d in nfets if d["g"] == "vtail" and joins(d, "sslow")],
        "mirror_ref": [d for d in pfets if d["g"] == "y" and joins(d, "y")],
        "trim": [d for d in nfets if d["g"] == "x" and joins(d, "vload")],
    }
    return {role: _one(devices, role.replace("_", " ")) for role, devices in roles.items()}


def _loop(tables, cell, vdd, vcm, vtail, vload):
    """Inner nodes of a common-mode loop with its node pair at vcm and its load gate at vload."""
    roles = loop_roles(cell)

    # Clamp VDS at zero: a bracket end may put a source above its drain, where the device carries nothing
    def current(role, vgs, vds, vsb=0.0):
        return device_total(tables, roles[role], vgs, max(vds, 0.0), vsb)["id"]

    def diode(role, amps):
        return solve_root(lambda v: current(role, v, v) - amps, 0.05, min(vdd, 1.75), f"the {role} diode")

    # Balance each wideband pair device over its tail; the sense side's drain is its own diode
    def sense_node(node):
        amps = current("tail_sense", vtail, node)
        drain = vdd - diode("diode_sense", amps)
        return current("pair_sense", vcm - node, drain - node, node) - amps

    ssense = solve_root(sense_node, 1e-3, vcm - 0.05, "the sense pair's source")
    wide = current("tail_sense", vtail, ssense)
    dsense = vdd - diode("diode_sense", wide)
    sref = solve_root(lambda node: current("pair_ref", vcm - node, vload - node, node)
                      - current("tail_ref", vtail, node), 1e-3, vcm - 0.05, "the reference pair's source")

    # Split the slow tail between its two devices; the mirror diode carries the reference half
    def slow_node(node):
        half = current("slow_tail", vtail, node) / 2
        drain = vdd - diode("mirror_ref", half)
        return current("slow_ref", vcm - node, drain - node, node) - half

    sslow = solve_root(slow_node, 1e-3, vcm - 0.05, "the slow pair's source")
    y = vdd - diode("mirror_ref", current("slow_tail", vtail, sslow) / 2)

    # Set the trim gate to carry what the output diode takes beyond the reference pair
    surplus = current("diode_out", vdd - vload, vdd - vload) - current("pair_ref", vcm - sref, vload - sref, sref)
    if surplus <= 0:
        raise OperatingError(f"the output diode takes {surplus * 1e6:.3g} uA beyond the reference pair, so the trim "
                             "device can't balance the loop")
    x = solve_root(lambda v: current("trim", v, vload) - surplus, 0.05, vdd, "the trim gate")
    return {"sense": vcm, "ssense": ssense, "sref": sref, "dsense": dsense, "sslow": sslow, "y": y, "x": x}


def solve(tables, cells, vdd, ibias=IBIAS, gcode=0):
    """Node voltages of the block at a supply and gcode, named by their path in the resonator top.

    Both node pairs sit at vcm, as their common-mode loops hold them."""
    point = bias.solve(tables, cells["bias"], vdd, ibias)
    nodes = point["nodes"]
    vcm, vtg = nodes["vcm"], nodes["vtail_gyrator"]
    found = {"vcm": vcm, "outp": vcm, "outn": vcm, "bp": vcm, "bn": vcm,
             "vtg": vtg, "vti": nodes["vtail_input"], "qb": nodes["qbias"],
             "xbias.pgate": nodes["pgate"], "xbias.xg": nodes["replica_gyrator"],
             "xbias.xi": nodes["replica_input"]}

    # Set the load gates to carry half a slice's current, as every load at A and B is a slice load unit
    slices = gyrator.operating_point(tables, cells["gm_gyrator"], {"vdd": vdd, "vcm": vcm, "vtail": vtg}, gcode)
    vload = vdd - slices["load_vsg"]
    found["vla"] = found["vlb"] = vload

    # Balance the input stage and the negative conductance over their tails
    found["xin.tail"] = bias.input_tail(tables, cells["gm_input"], vcm, nodes["vtail_input"])[1]
    found["xnc.tail"] = pair.solve(tables, cells["negative_conductance"],
                                   {"vdd": vdd, "vcm": vcm, "qbias": nodes["qbias"]}, QCODE_NODESET)["tail"]
    for instance, _, load in LOOPS:
        for name, value in _loop(tables, cells["cmfb"], vdd, vcm, vtg, found[load]).items():
            found[f"{instance}.{name}"] = value
    for name, value in found.items():
        if not math.isfinite(value) or not 0.0 <= value <= vdd:
            raise OperatingError(f"node {name} solves to {value:.4g} V, outside the supply")
    return {"nodes": found, "vdd": vdd, "slice_current": slices["current"], "bias": point}


def nodesets(point):
    """Nodeset lines for a bench of the top instance xdut, with the gcode-dependent nets as expressions of the
    parameters g0 to g3 and every varactor well low.

    Each entry is (net path, value or expression text)."""
    nodes, vdd = point["nodes"], point["vdd"]
    entries = [(name, f"{value:.4f}") for name, value in nodes.items()]
    for instance, load in GYRATORS:
        for bit in range(GCODE_BITS):
            on = f"g{bit}"
            entries += [(f"{instance}.xswitch{bit}.gb", f"{{{vdd:.4f}*(1-{on})}}"),
                        (f"{instance}.vt{bit}", f"{{{nodes['vtg']:.4f}*{on}}}"),
                        (f"{instance}.vl{bit}", f"{{{nodes[load]:.4f}*{on}+{vdd:.4f}*(1-{on})}}")]
    entries += [(f"xbank.w{bit}", "0") for bit in range(FCODE_BITS)]
    return entries
