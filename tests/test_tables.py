# Table lookups against fresh ngspice operating points
import math
from pathlib import Path

import numpy as np
import pytest

from sawband import corners, design, spice, tables

BIAS = {"nfet_01v8": (0.6125, 0.6375, 0.3), "pfet_01v8": (0.8125, 0.4625, 0.1)}
TOLERANCE = {"id": 0.01, "gm": 0.01, "gds": 0.03, "gmb": 0.02, "cgg": 0.02, "cgs": 0.02, "cgd": 0.02,
             "cdg": 0.02, "cdd": 0.05, "cdb": 0.05, "cjd": 0.02}
CURRENT_TOLERANCE = {"id": 0.01, "gm": 0.01, "gds": 0.03}
ROOT = Path(__file__).resolve().parent.parent

# Off-grid biases where the lookup once missed ngspice, with the instance forms that each corner sweeps
OFF_GRID = {
    "pfet_vds_near_zero": ("tt", tables.Geometry("pfet_01v8", 4.0, 1.0), (0.9961, 0.0191, 0.3030)),
    "nfet_vsb_weak_fast_cold": ("fast_cold", tables.Geometry("nfet_01v8", 3.75, 1.0), (0.1438, 0.4936, 0.2662)),
    "nfet_vsb_weak_tt": ("tt", tables.Geometry("nfet_01v8", 3.0, 0.5), (0.0819, 0.5396, 0.0472)),
    "nfet_first_vgs_cell": ("tt", tables.Geometry("nfet_01v8", 1.0, 4.0), (0.0037, 1.7869, 0.0696)),
}
INSTANCE = {"nfet_01v8": (0.7, 0.45, 0.0), "pfet_01v8": (0.9, 0.45, 0.0)}
SWEPT = {
    "tt": [("pfet_01v8", 4.0, 1, 1.0), ("nfet_01v8", 3.0, 1, 0.5), ("nfet_01v8", 1.0, 1, 4.0)],
    "fast_cold": [("nfet_01v8", 3.75, 1, 1.0), ("nfet_01v8", 4.0, 4, 1.0), ("pfet_01v8", 4.0, 4, 1.0)],
    "slow_hot": [("nfet_01v8", 4.0, 4, 1.0), ("pfet_01v8", 4.0, 4, 1.0)],
}


def fresh_point(geometry, folder, bias=None, corner="tt", fingers=1):
    """One finger of an instance of that many fingers at a bias, straight from ngspice."""
    vgs, vds, vsb = bias or BIAS[geometry.device]
    sign = 1 if geometry.device.startswith("n") else -1
    deck, names = tables.mos_deck(corners.find(corner), geometry, fingers)
    lines = deck.splitlines()
    start = lines.index(".control")
    probe = [f"alter vg dc = {sign * vgs}", f"alter vd dc = {sign * vds}", f"alter vb dc = {-sign * vsb}", "op"]
    probes = [line for line in lines if line.startswith("save ")][0].split()[1:]
    for name, probe_name in zip(names, probes):
        probe += [f"let q_{name} = {probe_name}", f"print q_{name}"]
    deck = "\n".join(lines[:start + 2] + probe + [".endc", ".end"]) + "\n"
    found = spice.results(spice.run(deck, folder), [f"q_{name}" for name in names])
    value = {name: found[f"q_{name}"] / fingers for name in names}
    return {"id": abs(value["id"]), "gm": abs(value["gm"]), "gds": abs(value["gds"]), "gmb": abs(value["gmb"]),
            "cgg": value["cgg"] + value["cgso"] + value["cgdo"], "cgs": -value["cgs"] + value["cgso"],
            "cgd": -value["cgd"] + value["cgdo"], "cdg": -value["cdg"] + value["cgdo"],
            "cdd": value["cdd"] + value["cgdo"], "cdb": -value["cdb"], "cjd": value["cjd"]}


def compare(looked_up, fresh, tolerance, label):
    """Relative error of each quantity, printed; returns the quantities that miss."""
    missed = []
    for quantity, limit in tolerance.items():
        error = (looked_up[quantity] - fresh[quantity]) / abs(fresh[quantity])
        print(f"{label} {quantity}: table {looked_up[quantity]:.5g}, ngspice {fresh[quantity]:.5g}, "
              f"{100 * error:+.3f} %")
        if abs(error) > limit:
            missed.append(f"{quantity} is {100 * error:+.2f} % off")
    return missed


def sweep(out):
    """Tables of the instance forms that these tests need, swept into a folder of their own."""
    for name, forms in SWEPT.items():
        devices = {f"d{index}": design.Device("sweep", f"d{index}", ("M1",), device, l, finger_w, fingers, False)
                   for index, (device, finger_w, fingers, l) in enumerate(forms)}
        corner = corners.find(name, ROOT / corners.LIMITS_FILE)
        tables.build({"sweep": {"params": {}, "devices": devices}}, [corner], out=out, work=out / "runs", jobs=1)
    return out


# Sweep in the background, in one worker of the session's pool
BACKGROUND = {"tables_swept": sweep}


@pytest.fixture(scope="module")
def swept(background):
    return background.result("tables_swept")


@pytest.mark.spice
@pytest.mark.parametrize("geometry", tables.geometries(design.load()), ids=lambda geometry: geometry.name)
def test_lookup_at_each_used_finger_width(root, tmp_path, geometry):
    table = tables.Tables("tt", root / tables.TABLE_DIR).mos(geometry.device, geometry.finger_w, geometry.l)
    looked_up = table.at(*BIAS[geometry.device])
    fresh = fresh_point(geometry, tmp_path / "run")
    assert not compare(looked_up, fresh, TOLERANCE, geometry.name)


@pytest.mark.spice
@pytest.mark.parametrize("case", list(OFF_GRID))
def test_lookup_off_the_grid(swept, tmp_path, case):
    corner, geometry, bias = OFF_GRID[case]
    looked_up = tables.Tables(corner, swept).mos(geometry.device, geometry.finger_w, geometry.l).at(*bias)
    fresh = fresh_point(geometry, tmp_path / "run", bias, corner)
    assert not compare(looked_up, fresh, CURRENT_TOLERANCE, f"{case} {geometry.name} at {corner} {bias}")


@pytest.mark.spice
@pytest.mark.parametrize("corner", ["slow_hot", "fast_cold"])
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_finger_of_a_four_finger_instance(swept, tmp_path, corner, device):
    geometry = tables.Geometry(device, 4.0, 1.0)
    bias = INSTANCE[device]
    table_set = tables.Tables(corner, swept)
    shifted = table_set.mos(device, 4.0, 1.0, nf=4).at(*bias)
    plain = table_set.mos(device, 4.0, 1.0).at(*bias)
    fresh = fresh_point(geometry, tmp_path / "run", bias, corner, fingers=4)
    print(f"instance W 16 nf 4, threshold shift {1e3 * table_set.mos(device, 4.0, 1.0, nf=4).shift:+.3f} mV")
    plain_missed = compare(plain, fresh, {"id": 0.005, "gm": 0.005}, f"{device} nf 1 at {corner}")
    assert not compare(shifted, fresh, {"id": 0.01, "gm": 0.01}, f"{device} nf 4 at {corner}")

    # The plain finger is a different device at this corner, so the case must see the shift
    assert plain_missed, "the single-finger lookup already matches; the case can't see the shift"
    for quantity in ("id", "gm"):
        assert abs(shifted[quantity] / fresh[quantity] - 1) < 0.1 * abs(plain[quantity] / fresh[quantity] - 1)


@pytest.mark.spice
def test_threshold_shifts_are_stored(swept):
    slow = tables.MosTable(swept / "slow_hot" / "nfet_01v8_w4_l1.npz")
    typical = tables.MosTable(swept / "tt" / "pfet_01v8_w4_l1.npz")
    print(f"slow_hot nfet W 4 L 1 delvto: {slow.delvto}")
    # The kit's figures at slow_hot: 16.467 mV for one finger of W 4, 15.567 mV for W 16 in four fingers
    assert slow.delvto[1] == pytest.approx(0.016467, abs=2e-6)
    assert slow.delvto[4] == pytest.approx(0.015567, abs=2e-6)
    assert typical.delvto == {1: 0.0}
    with pytest.raises(tables.TableError, match="no instance of 4 fingers"):
        tables.Tables("tt", swept).mos("pfet_01v8", 4.0, 1.0, nf=4)


def test_instance_forms_of_the_design():
    cells = design.load()
    forms = tables.instance_forms(cells)
    assert set(forms) == set(tables.geometries(cells))
    for entry in cells.values():
        for device in entry["devices"].values():
            if isinstance(device, design.Device):
                fingers = forms[tables.Geometry(device.device, device.finger_w, device.l)]
                assert 1 in fingers and device.fingers in fingers


VT = tables.BOLTZMANN_V_PER_K * (27 + 273.15)


def made_up(vgs, vds, vsb):
    """Figures whose logarithms, or the figures themselves for capacitances, are polynomials of the bias."""
    drain = -np.expm1(-vds / VT)
    current = 1e-9 * np.exp(vgs / 0.05 - vgs ** 2 - vsb / 0.5 + 0.2 * vds) * drain
    gm = 20 * current * np.exp(-vgs)
    figures = {"id": current, "gm": gm, "gmb": 0.2 * gm, "gds": 1e-8 * np.exp(vgs / 0.1 - vds)}
    for index, quantity in enumerate(tables.MOS_QUANTITIES[4:]):
        figures[quantity] = 1e-15 * (1 + index + vgs - 0.5 * vds + 0.25 * index * vsb)
    return figures


def small_table(tmp_path, device="nfet_01v8", name="nfet_01v8_w1_l0.5", l=0.5, **changes):
    """A five-by-five-by-four table of made-up figures, written as sawband tables writes one."""
    vgs, vds, vsb = np.linspace(0, 0.4, 5), np.linspace(0, 0.2, 5), np.linspace(0, 0.6, 4)
    grid = np.meshgrid(vgs, vds, vsb, indexing="ij")
    content = {"corner": np.array("tt"), "device": np.array(device), "finger_w": np.array(1.0),
               "l": np.array(l), "temp": np.array(27.0), "vgs": vgs, "vds": vds, "vsb": vsb,
               **made_up(*grid), "noise_vgs": np.array([0.3, 0.4]), "noise": np.array([1e-14, 2e-14]),
               "noise_vds": np.array(0.6), "noise_hz": np.array(25e6),
               "fingers": np.array([1, 4]), "delvto": np.array([0.010, 0.012])}
    content.update(changes)
    content = {key: value for key, value in content.items() if value is not None}
    folder = tmp_path / "tt"
    folder.mkdir(exist_ok=True)
    path = folder / f"{name}.npz"
    np.savez(path, **content)
    return path


def test_interpolation_by_hand(tmp_path):
    table = tables.MosTable(small_table(tmp_path))
    for bias in [(0.05, 0.0125, 0.1), (0.23, 0.0, 0.37), (0.37, 0.17, 0.55), (0.0, 0.2, 0.6)]:
        looked_up, expected = table.at(*bias), made_up(*bias)
        for quantity in tables.MOS_QUANTITIES:
            assert looked_up[quantity] == pytest.approx(expected[quantity], rel=1e-9), (quantity, bias)
    assert table.at(0.3, 0.0, 0.2)["id"] == 0.0


def test_junction_row_at_vds_zero_comes_from_the_rows_above(tmp_path):
    vgs, vds, vsb = np.meshgrid(np.linspace(0, 0.4, 5), np.linspace(0, 0.2, 5), np.linspace(0, 0.6, 4),
                                indexing="ij")
    junction = made_up(vgs, vds, vsb)["cjd"]
    junction[:, 0, 0] *= 0.6
    table = tables.MosTable(small_table(tmp_path, cjd=junction))
    assert table.at(0.2, 0.0, 0.0)["cjd"] == pytest.approx(made_up(0.2, 0.0, 0.0)["cjd"], rel=1e-9)


def test_lookup_just_past_the_grid_fails(tmp_path):
    table = tables.MosTable(small_table(tmp_path))
    assert table.at(0.4, 0.2, 0.6)["id"] == pytest.approx(made_up(0.4, 0.2, 0.6)["id"], rel=1e-9)
    assert table.at(0.0, 0.0, 0.0)["cgg"] == pytest.approx(made_up(0.0, 0.0, 0.0)["cgg"], rel=1e-9)
    for bias in [(0.401, 0.1, 0.3), (-0.001, 0.1, 0.3), (0.2, 0.201, 0.3), (0.2, -0.001, 0.3),
                 (0.2, 0.1, 0.601), (0.2, 0.1, -0.001)]:
        with pytest.raises(tables.TableError, match="outside the table"):
            table.at(*bias)
    with pytest.raises(tables.TableError, match="outside the table"):
        table.noise_at(0.29)


def test_bias_searches_invert_the_lookup(tmp_path):
    table = tables.MosTable(small_table(tmp_path))
    target = made_up(0.27, 0.1, 0.2)["id"]
    vgs = table.vgs_for_current(target, 0.1, 0.2)
    assert vgs == pytest.approx(0.27, abs=1e-9)
    assert table.at(vgs, 0.1, 0.2)["id"] == pytest.approx(target, rel=1e-9)
    with pytest.raises(tables.TableError, match="not reached"):
        table.vgs_for_current(10 * made_up(0.4, 0.1, 0.2)["id"], 0.1, 0.2)

    # gm/ID of the made-up table is 20 exp(-VGS)
    assert table.vgs_for_gm_id(15.0, 0.1, 0.2) == pytest.approx(math.log(20 / 15), abs=1e-9)
    with pytest.raises(tables.TableError, match="outside"):
        table.vgs_for_gm_id(17.0, 0.1, 0.2)


@pytest.mark.parametrize("device, delvto, shift", [
    ("nfet_01v8", [0.010, 0.012], 0.002),
    ("nfet_01v8", [0.012, 0.010], -0.002),
    ("pfet_01v8", [-0.012, -0.011], -0.001),
    ("pfet_01v8", [-0.011, -0.012], 0.001),
])
def test_instance_form_moves_the_gate(tmp_path, device, delvto, shift):
    name = f"{device}_w1_l0.5"
    small_table(tmp_path, device=device, name=name, delvto=np.array(delvto))
    table_set = tables.Tables("tt", tmp_path)
    finger, instance = table_set.mos(device, 1.0, 0.5), table_set.mos(device, 1.0, 0.5, nf=4)
    assert instance.shift == pytest.approx(shift, abs=1e-15)
    # A higher threshold magnitude needs more gate drive for the same figures
    assert instance.at(0.25, 0.1, 0.2) == pytest.approx(finger.at(0.25 - shift, 0.1, 0.2), rel=1e-12)
    assert instance.vgs_for_current(finger.at(0.2, 0.1, 0.2)["id"], 0.1, 0.2) == pytest.approx(0.2 + shift,
                                                                                               abs=1e-9)
    assert table_set.mos(device, 1.0, 0.5, nf=1) is finger


@pytest.mark.parametrize("nf, message", [(2, "no instance of 2 fingers"), (0, "at least 1"),
                                         (1.5, "whole number"), (True, "whole number")])
def test_untabulated_instance_forms_fail(tmp_path, nf, message):
    small_table(tmp_path)
    with pytest.raises(tables.TableError, match=message):
        tables.Tables("tt", tmp_path).mos("nfet_01v8", 1.0, 0.5, nf=nf)


@pytest.mark.parametrize("changes, message", [
    ({"id": np.ones((2, 2, 2))}, "id has shape"),
    ({"noise": np.array([1e-14])}, "noise has shape"),
    ({"vgs": None}, "missing entry vgs"),
    ({"vds": np.array([0.0, 0.1, 0.1, 0.15, 0.2])}, "rise strictly"),
    ({"temp": np.array("warm")}, "temp is not a finite number"),
    ({"device": np.array(1.0)}, "device is not a name"),
    ({"fingers": np.array([4]), "delvto": np.array([0.01])}, "single finger"),
    ({"delvto": np.array([0.01])}, "delvto has shape"),
])
def test_garbled_tables_fail(tmp_path, changes, message):
    path = small_table(tmp_path, **changes)
    with pytest.raises(tables.TableError, match=message):
        tables.MosTable(path)


def test_non_finite_and_unreadable_tables_fail(tmp_path):
    vgs, vds, vsb = np.meshgrid(np.linspace(0, 0.4, 5), np.linspace(0, 0.2, 5), np.linspace(0, 0.6, 4),
                                indexing="ij")
    gm = made_up(vgs, vds, vsb)["gm"]
    gm[1, 2, 3] = np.nan
    with pytest.raises(tables.TableError, match="not a finite number"):
        tables.MosTable(small_table(tmp_path, gm=gm))

    path = small_table(tmp_path)
    whole = path.read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(tables.TableError, match="garbled"):
        tables.MosTable(path)
    path.write_text("{garbled")
    with pytest.raises(tables.TableError, match="garbled"):
        tables.MosTable(path)
    with pytest.raises(tables.TableError, match="no table"):
        tables.MosTable(tmp_path / "absent.npz")


def test_widths_are_never_interpolated(tmp_path):
    small_table(tmp_path)
    table_set = tables.Tables("tt", tmp_path)
    assert table_set.mos("nfet_01v8", 1.0, 0.5).finger_w == 1.0
    with pytest.raises(tables.TableError, match="finger width 1.5"):
        table_set.mos("nfet_01v8", 1.5, 0.5)
    with pytest.raises(tables.TableError, match="brackets L 0.6"):
        table_set.mos("nfet_01v8", 1.0, 0.6)
    with pytest.raises(tables.TableError, match="no tables for corner"):
        tables.Tables("nokit", tmp_path)


def test_lengths_between_two_tables_blend(tmp_path):
    small_table(tmp_path)
    vgs, vds, vsb = np.meshgrid(np.linspace(0, 0.4, 5), np.linspace(0, 0.2, 5), np.linspace(0, 0.6, 4),
                                indexing="ij")
    small_table(tmp_path, name="nfet_01v8_w1_l1.5", l=1.5, cgg=3 * made_up(vgs, vds, vsb)["cgg"])
    blend = tables.Tables("tt", tmp_path).mos("nfet_01v8", 1.0, 1.0)
    assert blend.at(0.0, 0.0, 0.0)["cgg"] == pytest.approx(2 * made_up(0.0, 0.0, 0.0)["cgg"], rel=1e-9)
    assert blend.vgs_for_current(made_up(0.27, 0.1, 0.2)["id"], 0.1, 0.2) == pytest.approx(0.27, abs=1e-9)
    assert blend.noise_at(0.35) == pytest.approx(1.5e-14, rel=1e-12)


def passive_table(tmp_path, **changes):
    """A passive table of made-up figures, written as sawband tables writes one."""
    vdb = np.array([0.0, 0.5, 1.0])
    content = {"junction_vdb": vdb, "nfet_01v8_area": np.array([1e-15, 0.8e-15, 0.6e-15]),
               "nfet_01v8_perimeter": np.array([1e-16, 0.9e-16, 0.8e-16]),
               "pfet_01v8_area": np.array([2e-15, 1.6e-15, 1.2e-15]),
               "pfet_01v8_perimeter": np.array([2e-16, 1.8e-16, 1.6e-16]),
               "varactor_v": np.array([-1.0, 0.0, 1.0]), "varactor_size": np.array([5.0, 0.5]),
               "varactor_c": np.array([1e-14, 2e-14, 3e-14]), "mim_f_per_um2": np.array(2e-15),
               "mim_unit_size": np.array([[10.0, 10.0], [16.0, 16.0]]), "mim_unit_f": np.array([2e-13, 5e-13]),
               "resistor": np.array(tables.RESISTOR), "resistor_size": np.array([0.35, 10.0]),
               "resistor_ohm_per_square": np.array(2000.0),
               "resistor_unit_key": np.array(["res_xhigh_po_0p69:12.5"]), "resistor_unit_ohm": np.array([39.4e3])}
    content.update(changes)
    folder = tmp_path / "tt"
    folder.mkdir(exist_ok=True)
    np.savez(folder / "passive.npz", **{key: value for key, value in content.items() if value is not None})
    return tables.Tables("tt", tmp_path)


def test_passive_lookups(tmp_path):
    table_set = passive_table(tmp_path)
    assert table_set.mim(16.0, 16.0) == pytest.approx(5e-13)
    with pytest.raises(tables.TableError, match="no MIM unit of 17x16"):
        table_set.mim(17.0, 16.0)
    # Edge plus 0.9 fF/um2 over 2 um2 and 0.095 fF/um over the 3 um of perimeter beyond the gate edge
    assert table_set.junction("nfet_01v8", 0.25, 2.0, 4.0, 1.0, 1e-16) == pytest.approx(
        1e-16 + 2 * 0.9e-15 + 3 * 0.95e-16, rel=1e-12)
    with pytest.raises(tables.TableError, match="outside the table"):
        table_set.junction("nfet_01v8", 1.001, 2.0, 4.0, 1.0, 0.0)
    assert table_set.resistor("res_xhigh_po_0p69", 12.5) == pytest.approx(39.4e3)
    with pytest.raises(tables.TableError, match="no resistor res_xhigh_po_0p69:12 "):
        table_set.resistor("res_xhigh_po_0p69", 12.0)


@pytest.mark.parametrize("changes, message", [
    ({"mim_unit_f": None}, "missing entry mim_unit_f"),
    ({"mim_unit_f": np.array([2e-13])}, "mim_unit_f has shape"),
    ({"pfet_01v8_area": np.array([2e-15, np.inf, 1e-15])}, "not a finite number"),
    ({"junction_vdb": np.array([0.0, 0.5, 0.5])}, "rise strictly"),
    ({"resistor_unit_ohm": np.array([39.4e3, 1.0])}, "resistor_unit_ohm has shape"),
    ({"resistor_unit_ohm": None}, "missing entry resistor_unit_ohm"),
])
def test_garbled_passive_tables_fail(tmp_path, changes, message):
    table_set = passive_table(tmp_path, **changes)
    with pytest.raises(tables.TableError, match=message):
        table_set.passive()


def test_missing_passive_table_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(tables.TableError, match="no table"):
        tables.Tables("tt", tmp_path).mim(10.0, 10.0)


def test_sweep_files_with_a_bad_row_fail(tmp_path):
    path = tmp_path / "sweep.txt"
    scale = np.array([0.0, 0.025])
    path.write_text(" v-sweep a b\n 0 1 2\n 0.025 3 4\n")
    assert tables._read_sweep(path, ["a", "b"], scale).tolist() == [[1.0, 2.0], [3.0, 4.0]]
    for text, message in [(" v-sweep a b\n 0 1 2\n 0.025 1\n", "columns"),
                          (" v-sweep a b\n 0 1 nan\n 0.025 1 2\n", "not finite"),
                          (" v-sweep a b\n 0 1 x2\n 0.025 1 2\n", "x2"),
                          (" v-sweep a\n 0 1\n 0.025 1\n", "header"),
                          (" v-sweep a b\n 0 1 2\n", "1 rows, expected 2"),
                          (" v-sweep a b\n 0 1 2\n 0.05 1 2\n", "differ from the grid")]:
        path.write_text(text)
        with pytest.raises(tables.TableError, match=message):
            tables._read_sweep(path, ["a", "b"], scale)
    with pytest.raises(tables.TableError, match="wrote no"):
        tables._read_sweep(tmp_path / "absent.txt", ["a", "b"], scale)
