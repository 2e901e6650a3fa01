# Bias cell prediction against its cell bench
from pathlib import Path

import pytest

from sawband import bias, cellbench, corners, netlist, pair, tables

TOLERANCE = 0.03
CORNERS = ("tt", "slow_hot", "fast_cold", "ss_cold")
CELLS = ("bias", "gm_gyrator", "gm_input", "negative_conductance")
IBIAS = 10e-6


def cells_of(root):
    found = {}
    for cell in CELLS:
        path = root / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing; run 'make netlists' first", pytrace=False)
        found[cell] = netlist.flatten(path.read_text(), cell)
    return found


# The bench figures come from the bias_cell runs that `sawband cellbench` stored
@pytest.mark.parametrize("view", ["schematic", "extracted"])
@pytest.mark.parametrize("corner", CORNERS)
def test_prediction_within_three_percent_of_the_bench(root, cellbench_figures, corner, view):
    point = corners.find(corner, root / corners.LIMITS_FILE, root / corners.CROSSINGS_FILE)
    names = [row[0] for row in cellbench.BENCHES["bias_cell"]["rows"]]
    measured = cellbench_figures("bias_cell", corner, view)

    # Predict from the tables, with the bias cell of the view
    cells = cells_of(root)
    if view == "extracted":
        cells["bias"] = netlist.flatten((root / "build" / "extracted" / "bias.spice").read_text(), "bias")
    predicted = bias.predict(tables.Tables(corner, root / tables.TABLE_DIR), cells, point.vdd, IBIAS)
    worst = 0.0
    for name in names:
        error = (predicted[name] - measured[name]) / abs(measured[name])
        worst = max(worst, abs(error))
        print(f"{name}: tool {predicted[name]:.5g}, ngspice {measured[name]:.5g}, {100 * error:+.2f} %")
    assert worst <= TOLERANCE, f"worst error {100 * worst:.2f} % against {100 * TOLERANCE:g} %"


def test_garbled_bias_netlists_fail(root):
    cell = cells_of(root)["bias"]
    without = lambda name: dict(cell, devices=[device for device in cell["devices"] if device["name"] != name])
    for name, message in (("XMref", "no reference diode"), ("XMmirror", "no PMOS mirror diode"),
                          ("XMsrc_qbias", "no PMOS source into qbias"), ("XMrep_tail", "no replica tail"),
                          ("XMrep_input_tail", "no replica tail")):
        with pytest.raises(pair.PairError, match=message):
            bias.roles(without(name))
    with pytest.raises(pair.PairError, match="not one series path at node vdd"):
        bias.roles(dict(cell, resistors=[]))
    broken = [r for r in cell["resistors"] if r["name"] != "XRvcm_bottom3"]
    with pytest.raises(pair.PairError, match="not one series path at node b4"):
        bias.roles(dict(cell, resistors=broken))
    doubled = dict(cell, devices=cell["devices"] + [dict(cell["devices"][1], name="XMsink2", d="other")])
    with pytest.raises(pair.PairError, match="not one PMOS diode"):
        bias.roles(doubled)


def test_a_missing_resistor_table_fails(root, tmp_path):
    cells = cells_of(root)
    cells["bias"]["resistors"] = [dict(cells["bias"]["resistors"][0], l=7.0)] + cells["bias"]["resistors"][1:]
    with pytest.raises(tables.TableError, match="no resistor res_xhigh_po_0p69:7 "):
        bias.predict(tables.Tables("tt", root / tables.TABLE_DIR), cells, 1.8, IBIAS)


def test_divider_by_hand(root):
    # Four units over eight of one resistor give 2/3 vdd, whatever the unit
    table_set = tables.Tables("tt", root / tables.TABLE_DIR)
    point = bias.solve(table_set, cells_of(root)["bias"], 1.62, IBIAS)
    unit = table_set.resistor("res_xhigh_po_0p69", 11.4)
    assert point["divider_ohms"]["top"] == pytest.approx(4 * unit, rel=1e-12)
    assert point["nodes"]["vcm"] == pytest.approx(2 / 3 * 1.62, rel=1e-12)
    assert point["legs"]["vcm"] == pytest.approx(1.62 / (12 * unit), rel=1e-12)


def test_tied_off_dummies_stay_out_of_the_divider(root):
    cell = cells_of(root)["bias"]
    dummy = dict(cell["resistors"][0], a="vss", b="vss", body="vss")
    found = bias.roles(dict(cell, resistors=cell["resistors"] + [dict(dummy, name="XR1"), dict(dummy, name="XR2")]))
    print(f"divider with two tied-off dummies: {len(found['divider_top'])} top, {len(found['divider_bottom'])} bottom")
    assert [r["name"] for r in found["divider_top"]] == ["XRvcm_top0", "XRvcm_top1", "XRvcm_top2", "XRvcm_top3"]
    assert len(found["divider_bottom"]) == 8
