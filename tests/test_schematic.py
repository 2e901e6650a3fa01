# Generated gyrator schematic
import re

import pytest

from sawband import design, schematic


def instances(text):
    return re.findall(r"^C \{(gm_\w+)\.sym\} \S+ \S+ 0 0 \{name=(\w+)\}$", text, re.M)


def test_every_slice_and_switch_is_its_own_instance():
    text = schematic.gyrator(8, 4)
    found = instances(text)
    slices = [name for symbol, name in found if symbol == "gm_slice"]
    switches = [name for symbol, name in found if symbol == "gm_switch"]
    print(f"{len(slices)} slices, {len(switches)} switches")
    assert len(slices) == 8 + 1 + 2 + 4 + 8 and len(set(slices)) == len(slices)
    assert switches == ["xswitch0", "xswitch1", "xswitch2", "xswitch3"]
    assert "mult" not in text and " m=" not in text
    assert "lab=gcode[3:0]" in text


def test_groups_take_their_own_gate_nets():
    groups = schematic.slice_groups(3, 2)
    assert groups == [("base", 3, "vtail", "vload", "vdd"), ("bit0", 1, "vt0", "vl0", "gcode[0]"),
                      ("bit1", 2, "vt1", "vl1", "gcode[1]")]
    text = schematic.gyrator(3, 2)
    assert text.count("lab=vt1}") == 2 + 1 and text.count("lab=vl0}") == 1 + 1


@pytest.mark.parametrize("base, bits", [(0, 4), (8, 0)])
def test_empty_groups_fail(base, bits):
    with pytest.raises(design.DesignError, match="at least 1"):
        schematic.gyrator(base, bits)


@pytest.mark.parametrize("params, message", [({"base_slices": 8}, "missing key"),
                                             ({"base_slices": 8.5, "code_bits": 4}, "whole numbers")])
def test_bad_gyrator_parameters_fail(params, message):
    with pytest.raises(design.DesignError, match=message):
        schematic.gyrator_parameters({"gm_gyrator": {"params": params, "devices": {}}})


def test_symbol_bus_width(root):
    assert schematic.symbol_bits((root / "xschem" / "gm_gyrator.sym").read_text()) == 4
    with pytest.raises(design.DesignError, match="0 gcode bus pins"):
        schematic.symbol_bits("B 5 0 0 1 1 {name=vtail dir=in}")
