# Gyrator relations and the node-A conductance terms
import math
import re
from pathlib import Path

import pytest

from sawband import bias as bias_model
from sawband import cellbench, corners, design, gyrator, netlist, relations, spice, tables

OMEGA = 2 * math.pi * 25e6
ROOT = Path(__file__).resolve().parent.parent


def test_series_branch_and_delay_term_by_hand():
    # gm 340 uS each, C_B 2.1 pF, G_B 5 uS, tau 20 ps at 25 MHz
    l_s, r_s = relations.gyrator_series(340e-6, 340e-6, 2.1e-12, 5e-6, 20e-12, OMEGA)
    assert l_s == pytest.approx((2.1e-12 + 5e-6 * 20e-12) / 1.156e-7, rel=1e-9)
    assert l_s == pytest.approx(18.1670e-6, rel=1e-5)
    assert r_s == pytest.approx((5e-6 - OMEGA ** 2 * 2.1e-12 * 20e-12) / 1.156e-7, rel=1e-9)
    assert r_s == pytest.approx(34.288, rel=1e-4)
    assert relations.delay_conductance(340e-6, 340e-6, 2.1e-12, 20e-12) == pytest.approx(-1.10095e-6, rel=1e-5)


def test_delay_makes_the_series_resistance_negative():
    _, r_s = relations.gyrator_series(340e-6, 340e-6, 2.1e-12, 1e-6, 40e-12, OMEGA)
    assert r_s < 0


def ideal_loop(gm, tau, c_b, g_b, omega):
    """Node-A admittance of an ideal gyrator whose stages delay by tau/2 each."""
    stage = gm * complex(math.cos(omega * tau / 2), -math.sin(omega * tau / 2))
    return stage * stage / complex(g_b, omega * c_b)


@pytest.mark.parametrize("g_b", [0.0, 5e-6])
def test_series_branch_matches_the_exact_loop(g_b):
    gm, tau, c_b = 340e-6, 30e-12, 2.1e-12
    l_s, r_s = relations.gyrator_series(gm, gm, c_b, g_b, tau, OMEGA)
    exact = ideal_loop(gm, tau, c_b, g_b, OMEGA)
    series = 1 / complex(r_s, OMEGA * l_s)
    assert series.imag == pytest.approx(exact.imag, rel=1e-3)
    assert series.real == pytest.approx(exact.real, abs=0.02 * abs(exact.real) + 1e-9)


def test_delay_term_is_the_real_part_of_a_lossless_node_b():
    gm, tau, c_b = 340e-6, 30e-12, 2.1e-12
    for omega in (2 * math.pi * 20e6, OMEGA, 2 * math.pi * 30e6):
        assert ideal_loop(gm, tau, c_b, 0.0, omega).real == pytest.approx(
            relations.delay_conductance(gm, gm, c_b, tau), rel=0.01)


def test_loop_delay_cancels_the_overlap_of_the_other_stage():
    # Cdg 3 fF and Cgd 1 fF in each stage: the net transcapacitance is 2 fF, tau 2 fF / 400 uS per stage
    stage = {"y21": complex(400e-6, -OMEGA * 3e-15), "y12": complex(0, -OMEGA * 1e-15)}
    assert gyrator.loop_delay(stage, stage, OMEGA) == pytest.approx(2 * 2e-15 / 400e-6, rel=1e-9)
    other = {"y21": complex(200e-6, -OMEGA * 3e-15), "y12": complex(0, -OMEGA * 2e-15)}
    expected = (3e-15 - 2e-15) / 400e-6 + (3e-15 - 1e-15) / 200e-6
    assert gyrator.loop_delay(stage, other, OMEGA) == pytest.approx(expected, rel=1e-9)
    assert gyrator.loop_delay(other, stage, OMEGA) == pytest.approx(expected, rel=1e-9)


INPUT_STAGE = """
* input transconductor on node A, inputs at the common mode, with its own load loop
.include {netlist}
Vsi ap api 0
Vsn an ani 0
Xin cm cm api ani vti vli vdd GND gm_input
Itaili vdd vti {tail}
XMrefi vti vti GND GND sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=8
Bli vli0 GND V = 0.6 - 1e6 * (i(Vsi) + i(Vsn))
Rli vli0 vli 1k
Cli vli GND 1
"""

CODE = 8
INPUT_TAIL = 133.3e-6


def on_slices(cell, code):
    """Instance names of the slices that a code turns on, from the flattened schematic."""
    active = gyrator.on_groups(cell, code)
    return sorted({entry["pair_p"][0]["name"].split("/")[0] for entry in gyrator.slices(cell)["slices"]
                   if entry["group"] in active})


def terms_deck(root, slices):
    """The gyrator bench at one code with the input stage on node A and probes of every term."""
    text = (root / "build" / "bench" / "gyrator.spice").read_text()
    text = re.sub(r"^\.control$.*?^\.endc$", "", text, flags=re.S | re.M)
    stage = INPUT_STAGE.format(netlist=root / "build" / "netlist" / "gm_input.spice", tail=INPUT_TAIL)
    lines = [".control", "set num_threads=1"]
    lines += [f"alter @eg{bit}[gain] = {(CODE >> bit) & 1}" for bit in range(4)]
    lines.append("op")
    probes = {"in_pair": ["xin.xmpair_p.msky130_fd_pr__nfet_01v8"], "in_load": ["xin.xmload_p.msky130_fd_pr__pfet_01v8"]}
    for stage_name in ("fwd", "fb"):
        probes[f"{stage_name}_pair"] = [f"x{stage_name}.{name}.xmpair_p.msky130_fd_pr__nfet_01v8" for name in slices]
        probes[f"{stage_name}_load"] = [f"x{stage_name}.{name}.xmload_p.msky130_fd_pr__pfet_01v8" for name in slices]
    for name, paths in probes.items():
        for quantity in ("gm", "gds"):
            lines.append(f"let {name}_{quantity} = " + " + ".join(f"@m.{path}[{quantity}]" for path in paths))
            lines.append(f"print {name}_{quantity}")
    lines += ["ac lin 1 25meg 25meg", "let ya = -i(vap) / v(ap)", "let ya_re = real(ya)", "let ya_im = imag(ya)",
              "print ya_re ya_im", "alter rgp = 1m", "alter rgn = 1m", "ac lin 1 25meg 25meg",
              "let yp = -i(vap) / v(ap)", "let yp_re = real(yp)", "let yp_im = imag(yp)", "print yp_re yp_im",
              ".endc"]
    return cellbench.deck(text.replace("\n.end\n", stage + "\n".join(lines) + "\n.end\n"), "tt"), list(probes)


def terms(folder):
    """Every probed term of the terms deck at CODE, from one ngspice run."""
    gyrator_cell = netlist.flatten((ROOT / "build" / "netlist" / "gm_gyrator.spice").read_text(), gyrator.CELL)
    deck, probes = terms_deck(ROOT, on_slices(gyrator_cell, CODE))
    output = spice.run(deck, folder / "run")
    names = [f"{name}_{quantity}" for name in probes for quantity in ("gm", "gds")] + ["ya_re", "ya_im", "yp_re", "yp_im"]
    return gyrator_cell, spice.results(output, names)


BACKGROUND = {"gyrator_terms": terms}


@pytest.mark.spice
def test_each_conductance_term_within_two_percent_of_the_net(root, background):
    gyrator_cell, found = background.result("gyrator_terms")

    # Measure the delay term from the loop that ngspice gives, with gm and G_B from its operating point
    loop = complex(found["ya_re"] - found["yp_re"], found["ya_im"] - found["yp_im"])
    product = found["fwd_pair_gm"] * found["fb_pair_gm"]
    g_b = found["fwd_pair_gds"] + found["fwd_load_gds"]
    c_b = (loop.real * g_b - product) / (loop.imag * OMEGA)
    tau = -(loop.imag * g_b + loop.real * OMEGA * c_b) / (OMEGA * product)
    measured = {"input gds": found["in_pair_gds"], "gyrator gds": found["fb_pair_gds"],
                "loads": found["fb_load_gds"] + found["in_load_gds"],
                "delay term": relations.delay_conductance(found["fwd_pair_gm"], found["fb_pair_gm"], c_b, tau)}
    net = found["ya_re"]

    # Predict the same terms from the tables
    table_set = tables.Tables("tt", root / tables.TABLE_DIR)
    bias_cell = netlist.flatten((root / "build" / "netlist" / "bias.spice").read_text(), "bias")
    bias = bias_model.bench_point(table_set, bias_cell,
                                  gyrator.bench_bias((root / "build" / "bench" / "gyrator.spice").read_text()))
    input_cell = netlist.flatten((root / "build" / "netlist" / "gm_input.spice").read_text(), "gm_input")
    capacitor = netlist.flatten((root / "build" / "netlist" / "cap_node_b.spice").read_text(), gyrator.CAPACITOR)
    result = gyrator.admittance(table_set, gyrator_cell, capacitor, bias, 25e6, CODE)
    stage, point = result["forward"], result["point"]
    vcm, vdd = bias["vcm"], bias["vdd"]
    active = point["active"]
    slices = point["found"]["slices"]
    on = [(entry, state) for entry, state in zip(slices, point["slices"]) if state["on"]]
    gyrator_gds = sum(gyrator.device_total(table_set, entry["pair_p"], vcm - state["node"], vcm - state["node"],
                                           state["node"])["gds"] for entry, state in on)
    load_gds = sum(gyrator.device_total(table_set, point["found"]["loads"][name]["load_p"], point["load_vsg"],
                                        vdd - vcm, 0.0)["gds"] for name in active)
    input_reference = {"name": "XMrefi", "d": "vti", "g": "vti", "s": "GND", "b": "GND", "model": "nfet_01v8",
                       "w": 4.0, "l": 1.0, "nf": 1.0, "m": 8.0}
    input_roles = gyrator.plain_roles(input_cell)
    reference, count = gyrator._finger(table_set, input_reference)
    vti = gyrator.solve_root(lambda v: reference.at(v, v)["id"] * count - INPUT_TAIL, 0.05, 1.75, "vti")

    def input_balance(node):
        drive = vcm - node
        through = sum(gyrator.device_total(table_set, input_roles[side], drive, drive, node)["id"]
                      for side in ("pair_p", "pair_n"))
        return through - gyrator.device_total(table_set, input_roles["tail"], vti, node, 0.0)["id"]

    input_node = gyrator.solve_root(input_balance, 0.01, vcm - 0.01, "the input tail node")
    input_drive = vcm - input_node
    input_current = gyrator.device_total(table_set, input_roles["pair_p"], input_drive, input_drive, input_node)["id"]
    input_vsg = gyrator.solve_root(lambda v: gyrator.device_total(table_set, input_roles["load_p"], v, vdd - vcm,
                                                                  0.0)["id"] - input_current, 0.05, 1.75, "vli")
    node_b = result["node_b"]
    tau_tool = gyrator.loop_delay(stage, stage, OMEGA)
    predicted = {"input gds": gyrator.device_total(table_set, input_roles["pair_p"], input_drive, input_drive,
                                                   input_node)["gds"],
                 "gyrator gds": gyrator_gds,
                 "loads": load_gds + gyrator.device_total(table_set, input_roles["load_p"], input_vsg, vdd - vcm,
                                                          0.0)["gds"],
                 "delay term": relations.delay_conductance(stage["y21"].real, stage["y21"].real,
                                                           node_b.imag / OMEGA, tau_tool)}
    print(f"net node-A conductance {net * 1e6:.3f} uS; C_B {c_b * 1e12:.3f} pF, tau {tau * 1e12:.2f} ps "
          f"(tool {node_b.imag / OMEGA * 1e12:.3f} pF, {tau_tool * 1e12:.2f} ps)")
    for term in measured:
        share = (predicted[term] - measured[term]) / net
        print(f"{term}: tool {predicted[term] * 1e6:.4f} uS, ngspice {measured[term] * 1e6:.4f} uS, "
              f"{100 * share:+.2f} % of the net")
        assert abs(share) <= 0.02, f"{term} is {100 * share:+.2f} % of the net conductance off"


def test_garbled_gyrator_inputs_fail(root):
    deck = (root / "build" / "bench" / "gyrator.spice").read_text()
    with pytest.raises(gyrator.PairError, match="no Ibias source"):
        gyrator.bench_bias(deck.replace("Ibias vdd", "* Ibias vdd"))
    with pytest.raises(gyrator.PairError, match="no bias cell"):
        gyrator.bench_bias(deck.replace("vdd GND bias\n", "vdd GND other\n"))
    cell = netlist.flatten((root / "build" / "netlist" / "gm_gyrator.spice").read_text(), gyrator.CELL)
    no_load = dict(cell, devices=[device for device in cell["devices"]
                                  if not (device["g"] == "vl2" and device["model"] == "pfet_01v8"
                                          and "outn" in (device["d"], device["s"]))])
    with pytest.raises(gyrator.PairError, match="group 2 has no load on one side"):
        gyrator.slices(no_load)
    no_pass = dict(cell, devices=[device for device in cell["devices"] if device["name"] != "xswitch1/XMload_on_n"])
    with pytest.raises(gyrator.PairError, match=r"gcode\[1\] has no pass device from vload"):
        gyrator.groups(no_pass)
    with pytest.raises(gyrator.PairError, match="gcode 16 is outside 0 to 15"):
        gyrator.on_groups(cell, 16)
    table_set = tables.Tables("tt", root / tables.TABLE_DIR)
    with pytest.raises(gyrator.PairError, match="no MIM on p"):
        gyrator.node_capacitance(table_set, {"mims": [], "capacitors": []})
    with pytest.raises(tables.TableError, match="no MIM unit of 17x16"):
        table_set.mim(17.0, 16.0)


def test_slices_and_groups_follow_the_design(root):
    cell = netlist.flatten((root / "build" / "netlist" / "gm_gyrator.spice").read_text(), gyrator.CELL)
    found = gyrator.slices(cell)
    counts = {}
    for entry in found["slices"]:
        counts[entry["group"]] = counts.get(entry["group"], 0) + 1
    print(f"slices by group: {counts}")
    assert counts == {"base": 8, 0: 1, 1: 2, 2: 4, 3: 8}
    assert gyrator.on_groups(cell, 0) == {"base"} and gyrator.on_groups(cell, 10) == {"base", 1, 3}


def test_node_capacitance_counts_a_cross_capacitor_twice(root):
    table_set = tables.Tables("tt", root / tables.TABLE_DIR)
    mim = design.load(root / "design" / "resonator.toml")["cap_node_a"]["devices"]["mim"]
    unit = table_set.mim(mim.w, mim.l)
    cell = {"mims": [{"top": "p", "bottom": "vss", "w": mim.w, "l": mim.l, "m": 2}],
            "capacitors": [("p", "n", 1e-15), ("p", "vss", 3e-15), ("n", "vss", 5e-15)]}
    assert gyrator.node_capacitance(table_set, cell) == pytest.approx(2 * unit + 2e-15 + 3e-15, rel=1e-12)


# Rows are seen from the positive nets, as the bench measures the current into the positive node, so a
# capacitor from inp to outn enters the input row only and its mirror from inn to outp the output row.
@pytest.mark.parametrize("capacitor, changes", [
    (("inp", "outp", 1e-15), {"y11": 1, "y12": -1, "y21": -1, "y22": 1}),
    (("inp", "outn", 1e-15), {"y11": 1, "y12": 1, "y21": 0, "y22": 0}),
    (("outp", "inn", 1e-15), {"y11": 0, "y12": 0, "y21": 1, "y22": 1}),
    (("outn", "outp", 1e-15), {"y11": 0, "y12": 0, "y21": 0, "y22": 2}),
    (("inp", "vss", 1e-15), {"y11": 1, "y12": 0, "y21": 0, "y22": 0}),
    (("outp", "xbase_3/tail", 1e-15), {"y11": 0, "y12": 0, "y21": 0, "y22": 1}),
])
def test_wiring_enters_the_two_port_with_its_sign(root, capacitor, changes):
    table_set = tables.Tables("tt", root / tables.TABLE_DIR)
    bias = {"vdd": 1.8, "vcm": 1.15, "vtail": 0.72}
    cell = netlist.flatten((root / "build" / "netlist" / "gm_gyrator.spice").read_text(), gyrator.CELL)
    point = gyrator.operating_point(table_set, cell, bias, 8)
    plain = gyrator.two_port(table_set, cell, bias, point, OMEGA)
    wired = gyrator.two_port(table_set, dict(cell, capacitors=[capacitor]), bias, point, OMEGA)
    for key, count in changes.items():
        assert (wired[key] - plain[key]).imag / OMEGA == pytest.approx(count * 1e-15, abs=1e-21)
