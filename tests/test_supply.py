# Supply bench tails, raw file reader and operating-point check
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sawband import cmloop, spice, supply
from command import sawband

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
HIER = CASES / "supply_hand_hier.spice"
FLAT = CASES / "supply_hand_flat.spice"

# Hand: each tail is the sum of its pair's drain currents, and the dummy finger of the input stage
# (1 uA in the raw file) is left out.
#   fwd slice 0: 1.62 + 1.68 = 3.30 uA at 0.431 V, slice 1: 1.70 + 1.66 = 3.36 uA at 0.428 V
#   fb slice 0: 1.71 + 1.69 = 3.40 uA at 0.419 V, slice 1: 1.64 + 1.61 = 3.25 uA at 0.425 V
#   input: 33.1 + 33.2 + 33.0 + 33.3 = 132.6 uA at 0.407 V
#   nc: 0.77 + 0.79 = 1.56 uA at 0.486 V
# The larger fwd tail comes second and the larger fb tail first, so min and max are picked in both orders.
HAND = {"tail_ua_fwd_min": 3.30, "tail_ua_fwd_max": 3.36, "tail_v_fwd_min": 0.428, "tails_fwd": 2,
        "tail_ua_fb_min": 3.25, "tail_ua_fb_max": 3.40, "tail_v_fb_min": 0.419, "tails_fb": 2,
        "tail_ua_input_min": 132.6, "tail_ua_input_max": 132.6, "tail_v_input_min": 0.407, "tails_input": 1,
        "tail_ua_nc_min": 1.56, "tail_ua_nc_max": 1.56, "tail_v_nc_min": 0.486, "tails_nc": 1}

GOOD_OP = {"vdd_v": 1.8, "vcm_v": 1.2, "cm_a_mv": -1.6, "cm_b_mv": -1.4, "vload_a_v": 0.666, "vload_b_v": 0.666,
           "idd_ua": 453.2}


def hand_figures(netlist_path, raw_name):
    devices = supply.flatten(netlist_path.read_text(), "resonator", "xdut")
    return supply.tail_figures(devices, supply.read_raw(CASES / raw_name))


def write_log(path, **changes):
    """A bench log with the operating-point figures printed as ngspice prints them."""
    values = {**GOOD_OP, **changes}
    lines = ["Circuit: ** bench", "No. of Data Rows : 1"]
    lines += [f"{name} = {value:e}" for name, value in values.items() if value is not None]
    path.write_text("\n".join(lines) + "\n")
    return path




# Netlists
def test_hierarchy_is_flattened_to_kit_devices():
    devices = {device.path: device for device in supply.flatten(HIER.read_text(), "resonator", "xdut")}
    print(f"{len(devices)} kit devices: {', '.join(sorted(devices))}")
    assert len(devices) == 2 * 2 * 4 + 6 + 3
    pair = devices["xdut.xfwd.xslice1.xmpair_n"]
    assert pair.model == "sky130_fd_pr__nfet_01v8"
    assert pair.nets == ("bp", "outn", "xfwd.xslice1.tail", "vss")
    assert pair.current() == "@m.xdut.xfwd.xslice1.xmpair_n.msky130_fd_pr__nfet_01v8[id]"

    # Continuation lines are joined, and bus pins keep their index
    assert devices["xdut.xfb.xslice0.xmpair_p"].nets == ("outp", "bp", "xfb.xslice0.tail", "vss")
    assert devices["xdut.xfb.xslice1.xmpark"].nets == ("xfb.xslice1.tail", "gcode[1]", "vdd", "vdd")


def test_flat_twin_is_read_as_magic_writes_it():
    devices = {device.path: device for device in supply.flatten(FLAT.read_text(), "resonator", "xdut")}
    assert len(devices) == 26
    assert devices["xdut.x5"].nets == ("bp", "outn", "a_n12_34#", "vss")
    assert devices["xdut.x23"].nets == ("xnc_tail", "outp", "outn", "vss")


def test_hand_netlist_by_hand():
    figures = hand_figures(HIER, "supply_hand_hier.raw")
    for name, value in figures.items():
        print(f"{name} = {value:.6g} (hand {HAND[name]:g})")
    assert list(figures) == list(HAND)
    assert figures == pytest.approx(HAND, rel=1e-12)


def test_flat_and_hierarchical_forms_agree():
    hier = hand_figures(HIER, "supply_hand_hier.raw")
    flat = hand_figures(FLAT, "supply_hand_flat.raw")
    print(f"flat: {flat}")
    assert flat == pytest.approx(hier, rel=1e-12)


def test_min_and_max_do_not_depend_on_the_order():
    # Swap the slices of the gyrator, so that the larger fwd tail comes first and the larger fb tail second
    text = HIER.read_text()
    first = "xslice0 inp inn outp outn vtail gcode[0] vdd vss slice\n"
    second = "xslice1 inp inn outp outn vtail gcode[1] vdd vss slice\n"
    swapped = text.replace(first + second, second + first)
    assert swapped != text
    devices = supply.flatten(swapped, "resonator", "xdut")
    assert [device.path for device in devices][:2] == ["xdut.xfwd.xslice1.xmpair_p", "xdut.xfwd.xslice1.xmpair_n"]
    figures = supply.tail_figures(devices, supply.read_raw(CASES / "supply_hand_hier.raw"))
    assert figures == pytest.approx(HAND, rel=1e-12)

    # Swap the currents and voltages of the two fwd slices as well
    vectors = supply.read_raw(CASES / "supply_hand_hier.raw")
    for kind in ("i(@m.xdut.xfwd.{}.xmpair_p.msky130_fd_pr__nfet_01v8[id])",
                 "i(@m.xdut.xfwd.{}.xmpair_n.msky130_fd_pr__nfet_01v8[id])", "v(xdut.xfwd.{}.tail)"):
        one, other = kind.format("xslice0"), kind.format("xslice1")
        vectors[one], vectors[other] = vectors[other], vectors[one]
    figures = supply.tail_figures(devices, vectors)
    assert figures == pytest.approx(HAND, rel=1e-12)


@pytest.mark.parametrize("line, group", [
    ("xnc outp outn qb vss cross_pair\n", "nc"), ("xin inp inn outp outn vti vss input_stage\n", "input"),
    ("xfb bp bn outp outn vtg gcode[1] gcode[0] vdd vss gyrator\n", "fb")])
def test_missing_group_fails(line, group):
    text = HIER.read_text()
    assert line in text
    devices = supply.flatten(text.replace(line, ""), "resonator", "xdut")
    with pytest.raises(supply.SupplyError, match=f"no {group} pair"):
        supply.tail_figures(devices, supply.read_raw(CASES / "supply_hand_hier.raw"))


def test_netlists_that_cannot_give_tails_fail():
    text = HIER.read_text()
    raw = supply.read_raw(CASES / "supply_hand_hier.raw")
    cases = {
        "one side": (text.replace("XMpair_n outn outp tail vss", "XMpair_n outn outp tail_n vss"), "outn only"),
        "multiplier": (text.replace("XMpair_n outn outp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1",
                                    "XMpair_n outn outp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=2"),
                       "multiplier"),
        "no vector": (text.replace(".ends\n\n.subckt resonator", "XMextra outp outn tail vss "
                                   "sky130_fd_pr__nfet_01v8 L=0.5 W=1\n.ends\n\n.subckt resonator"),
                      "no vector @m.xdut.xnc.xmextra"),
    }
    for name, (changed, message) in cases.items():
        assert changed != text, name
        with pytest.raises(supply.SupplyError, match=message):
            supply.tail_figures(supply.flatten(changed, "resonator", "xdut"), raw)
    with pytest.raises(supply.SupplyError, match="which the netlist does not define"):
        supply.flatten(text.replace("cross_pair\n", "cross_pairs\n"), "resonator", "xdut")
    with pytest.raises(supply.SupplyError, match="has 3 nets"):
        supply.flatten(text.replace("xnc outp outn qb vss", "xnc outp outn qb"), "resonator", "xdut")
    with pytest.raises(supply.SupplyError, match="no subcircuit resonator"):
        supply.flatten(text.replace(".subckt resonator", ".subckt amplifier"), "resonator", "xdut")


def test_deck_includes_are_followed_and_the_kits_are_not(tmp_path, pdk_root):
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    shutil.copy(FLAT, tmp_path / "flat.spice")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inner.spice").write_text(".include ../flat.spice\n")
    deck = tmp_path / "deck.spice"
    deck.write_text(f"* deck\n.include {models}\n.include cells/inner.spice\n"
                    "xdut inp inn outp outn g1 g0 vtg vti qb vdd 0 resonator\n.end\n")
    text = supply.read_netlist(deck)
    assert "models_fet" not in text and text.count(".subckt resonator") == 1
    figures = supply.tail_figures(supply.flatten(text, "resonator", "xdut"),
                                  supply.read_raw(CASES / "supply_hand_flat.raw"))
    assert figures == pytest.approx(HAND, rel=1e-12)
    (tmp_path / "cells" / "inner.spice").write_text(".include ../absent.spice\n")
    with pytest.raises(supply.SupplyError, match="no netlist"):
        supply.read_netlist(deck)


# Raw files
def spoil(target, fault):
    lines = (CASES / "supply_hand_hier.raw").read_text().splitlines()
    at = lines.index("Values:") + 10
    if fault == "garbled":
        lines[at] = "\t1.2.3e-06"
    elif fault == "nan":
        lines[at] = "\tnan"
    elif fault == "short":
        del lines[at]
    elif fault == "points":
        lines[lines.index("No. Points: 1")] = "No. Points: 2"
    elif fault == "complex":
        lines[lines.index("Flags: real")] = "Flags: complex"
    target.write_text("" if fault == "empty" else "\n".join(lines) + "\n")
    return target


@pytest.mark.parametrize("fault, message", [
    ("empty", "is empty"), ("garbled", "not a number"), ("nan", "not finite"), ("short", "values after"),
    ("points", "2 points"), ("complex", "flags")])
def test_bad_raw_file_fails(tmp_path, fault, message):
    with pytest.raises(supply.SupplyError, match=message):
        supply.read_raw(spoil(tmp_path / "supply.raw", fault))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="no raw file"):
        supply.read_raw(tmp_path / "supply.raw")


def test_reader_reads_the_example_bench():
    # A cut of the extracted top's supply run: the printed figures, and the input stage's pair fingers and tails.
    # ngspice writes a vector made from a node voltage as v(name), and one made from a difference bare. It
    # prints a negative value to 6 digits, so the two agree to 1e-5.
    vectors = supply.read_raw(FIXTURES / "supply_example_cut.raw")
    printed = spice.results((FIXTURES / "supply_example_run.log").read_text(), cmloop.PRINTED + ["idd_ma"])
    print(f"{len(vectors)} vectors; printed {printed}")
    assert "v(vdd_v)" in vectors and "cm_a_mv" in vectors
    for name, value in printed.items():
        assert supply.vector(vectors, name, "v") == pytest.approx(value, rel=1e-5)

    # Check that the 12 pair fingers carry what the 8 tail fingers sink, each finger listed either way round
    pairs = ["x18", "x45", "x46", "x48", "x60", "x83", "x88", "x98", "x100", "x110", "x113", "x115"]
    tails = ["x2", "x26", "x36", "x51", "x59", "x73", "x80", "x108"]

    def total(names):
        return sum(vectors[f"i(@m.xdut.xin.{name}.msky130_fd_pr__nfet_01v8[id])"] for name in names)

    print(f"input stage: pairs {total(pairs) * 1e6:.4f} uA, tails {total(tails) * 1e6:.4f} uA")
    assert total(pairs) == pytest.approx(total(tails), rel=1e-5)
    assert total(pairs) == pytest.approx(132.4e-6, rel=0.01)

    # The empty [ib] vectors, which ngspice lists with dims=0, are read as well
    assert len(vectors) == 53 and "i(@m.xdut.xin.x2.msky130_fd_pr__nfet_01v8[ib])" in vectors


@pytest.mark.spice
def test_reader_reads_what_ngspice_writes(tmp_path):
    title, body = (CASES / "supply_kit.spice").read_text().split("\n", 1)
    folder = tmp_path / "run"
    output = spice.run(f"{title}\n{spice.model_lib('tt')}\n{body}", folder)
    printed = spice.results(output, ["id_fwd", "id_fb", "id_input", "id_nc", "id_fwd_n", "v_fwd", "v_fb",
                                     "v_input", "v_nc"])
    vectors = supply.read_raw(folder / "supply.raw")
    print(f"{len(vectors)} vectors; printed {printed}")

    # Read the same values that ngspice printed
    assert vectors["i(@m.xdut.xmfwd_n.msky130_fd_pr__nfet_01v8[id])"] == pytest.approx(printed["id_fwd_n"], rel=1e-6)
    assert vectors["v(xdut.tf)"] == pytest.approx(printed["v_fwd"], rel=1e-6)
    assert printed["id_fwd_n"] > 0

    # Each tail carries its pair's current, whichever terminal of a finger is listed on it
    figures = supply.tail_figures(supply.flatten(body, "resonator", "xdut"), vectors)
    for group in supply.GROUPS:
        print(f"{group}: tail {figures[f'tail_ua_{group}_min']:.5f} uA against its tail device "
              f"{printed[f'id_{group}'] * 1e6:.5f} uA, at {figures[f'tail_v_{group}_min']:.5f} V")
        assert figures[f"tails_{group}"] == 1
        assert figures[f"tail_ua_{group}_min"] == pytest.approx(printed[f"id_{group}"] * 1e6, rel=1e-4)
        assert figures[f"tail_ua_{group}_max"] == figures[f"tail_ua_{group}_min"]
        assert figures[f"tail_v_{group}_min"] == pytest.approx(printed[f"v_{group}"], rel=1e-6)


# Operating point
def test_good_operating_point_passes(tmp_path):
    assert supply.operating_point(write_log(tmp_path / "run.log")) == pytest.approx(GOOD_OP)


@pytest.mark.parametrize("name", ["cm_a_mv", "cm_b_mv"])
@pytest.mark.parametrize("sign", [1, -1])
def test_offset_just_inside_passes_and_just_past_fails(tmp_path, name, sign):
    limit = cmloop.OFFSET_LIMIT_MV
    supply.operating_point(write_log(tmp_path / "run.log", **{name: sign * (limit - 0.01)}))
    with pytest.raises(supply.SupplyError, match="from vcm"):
        supply.operating_point(write_log(tmp_path / "run.log", **{name: sign * (limit + 0.01)}))


@pytest.mark.parametrize("name", ["vload_a_v", "vload_b_v"])
def test_load_gate_just_off_a_rail_passes_and_just_on_it_fails(tmp_path, name):
    margin, vdd = cmloop.LOAD_GATE_MARGIN_V, GOOD_OP["vdd_v"]
    for value in (margin + 0.001, vdd - margin - 0.001):
        supply.operating_point(write_log(tmp_path / "run.log", **{name: value}))
    for value in (margin - 0.001, vdd - margin + 0.001):
        with pytest.raises(supply.SupplyError, match="rail"):
            supply.operating_point(write_log(tmp_path / "run.log", **{name: value}))


@pytest.mark.parametrize("name", cmloop.PRINTED)
def test_log_lacking_a_figure_fails(tmp_path, name):
    with pytest.raises(supply.SupplyError, match=f"printed no value for {name}"):
        supply.operating_point(write_log(tmp_path / "run.log", **{name: None}))


def test_missing_log_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="no bench log"):
        supply.operating_point(tmp_path / "run.log")


def test_example_log_passes():
    printed = supply.operating_point(FIXTURES / "supply_example_run.log")
    assert printed["cm_a_mv"] == pytest.approx(-1.62103)


# Command
@pytest.fixture
def bench_folder(tmp_path):
    """A supply bench folder as the sign-off leaves it, with the hierarchical hand netlist."""
    shutil.copy(HIER, tmp_path / "cells.spice")
    shutil.copy(CASES / "supply_hand_hier.raw", tmp_path / "supply.raw")
    write_log(tmp_path / "run.log")
    return tmp_path


def test_command_prints_the_tail_figures(bench_folder):
    code, out, _ = sawband("measure", "supply", "--dir", str(bench_folder))
    assert code == 0
    assert [line.split(" = ")[0] for line in out.splitlines()] == list(HAND)
    assert spice.results(out, list(HAND)) == pytest.approx(HAND, rel=1e-5)


def test_command_takes_the_log_and_netlist_names_and_signoff_dir(bench_folder):
    (bench_folder / "run.log").rename(bench_folder / "ngspice.out")
    shutil.copy(FLAT, bench_folder / "deck.spice")
    shutil.copy(CASES / "supply_hand_flat.raw", bench_folder / "supply.raw")
    done = subprocess.run([sys.executable, "-m", "sawband", "measure", "supply", "--log", "ngspice.out",
                           "--netlist", "deck.spice"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(bench_folder)})
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert spice.results(done.stdout, list(HAND)) == pytest.approx(HAND, rel=1e-5)


@pytest.mark.parametrize("bench", ["supply", "tune", "trim"])
def test_command_refuses_a_false_operating_point(bench_folder, bench):
    kick = ["--kick", "100e-9"] if bench == "trim" else []
    write_log(bench_folder / "run.log", cm_b_mv=30.5)
    code, out, err = sawband("measure", bench, "--dir", str(bench_folder), *kick)
    assert code == 2 and out == "" and "node B sits +30.5 mV from vcm" in err
    write_log(bench_folder / "run.log", vload_a_v=None)
    code, out, err = sawband("measure", bench, "--dir", str(bench_folder), *kick)
    assert code == 2 and out == "" and "printed no value for vload_a_v" in err
    (bench_folder / "run.log").unlink()
    code, out, err = sawband("measure", bench, "--dir", str(bench_folder), *kick)
    assert code == 2 and out == "" and "no bench log" in err


def test_command_refuses_bad_files(bench_folder):
    spoil(bench_folder / "supply.raw", "nan")
    code, out, err = sawband("measure", "supply", "--dir", str(bench_folder))
    assert code == 2 and out == "" and "not finite" in err
    (bench_folder / "supply.raw").unlink()
    code, out, err = sawband("measure", "supply", "--dir", str(bench_folder))
    assert code == 2 and "no raw file" in err
    code, out, err = sawband("measure", "supply", "--dir", str(bench_folder), "--netlist", "absent.spice")
    assert code == 2 and "no netlist" in err
    code, out, err = sawband("measure", "supply", "--dir", str(bench_folder), "--kick", "1e-7")
    assert code == 2 and "no kick" in err
