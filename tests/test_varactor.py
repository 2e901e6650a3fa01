# Varactor bank capacitance and code sweep figures
import numpy as np
import pytest

from sawband import design, netlist, schematic, tables, varactor

UNIT = (5.0, 0.5)
GRID = np.round(np.arange(-1.8, 1.8001, 0.1), 4)


def linear_table(size=UNIT):
    """A C-V curve of 10 fF + 5 fF/V, which the spline holds exactly."""
    return {"varactor_v": GRID, "varactor_c": 10e-15 + 5e-15 * GRID, "varactor_size": np.array(size)}


def driver(bit, well):
    return {"name": f"Mdrive{bit}", "model": "nfet_01v8", "d": well, "g": f"fcode[{bit}]", "s": "vss", "b": "vss"}


def unit(name, gate, well, m=1.0, w=5.0):
    return {"name": name, "gate": gate, "well": well, "body": "vss", "w": w, "l": 0.5, "m": m}


def small_bank():
    """Bit 0 with one unit a side, bit 1 with two, a dummy, and three wiring capacitors."""
    return {"devices": [driver(0, "w0"), driver(1, "w1")],
            "varactors": [unit("C0p", "ap", "w0"), unit("C0n", "an", "w0"), unit("C1p", "ap", "w1", 2.0),
                          unit("C1n", "an", "w1", 2.0), unit("Cdummy", "w1", "w1")],
            "capacitors": [("ap", "an", 1e-15), ("ap", "vss", 2e-15), ("w1", "an", 4e-15)]}


# At vdd 1.8 V node A sits at 1.2 V: a clear bit's units see -0.6 V (7 fF), a set bit's +1.2 V (16 fF).
@pytest.mark.parametrize("code, expected_ff", [
    (0, 1 + (21 + 2) * (21 + 4) / (21 + 2 + 21 + 4)),
    (1, 1 + (16 + 14 + 2) * (16 + 14 + 4) / (32 + 34)),
    (2, 1 + (7 + 32 + 2) * (7 + 32 + 4) / (41 + 43)),
    (3, 1 + (48 + 2) * (48 + 4) / (50 + 52)),
])
def test_capacitance_by_hand(code, expected_ff):
    value = varactor.capacitance(linear_table(), small_bank(), code, 1.8, UNIT, bits=2)
    print(f"fcode {code}: {value * 1e15:.4f} fF against {expected_ff:.4f} fF by hand")
    assert value == pytest.approx(expected_ff * 1e-15, rel=1e-9)


def bad_bank(change):
    cell = small_bank()
    if change == "undriven":
        cell["varactors"].append(unit("Cstray", "ap", "wx"))
    elif change == "no driver":
        cell["devices"] = cell["devices"][:1]
    elif change == "two wells":
        cell["devices"].append(driver(1, "w9"))
    elif change == "well on node":
        cell["varactors"].append(unit("Cback", "w0", "an"))
    elif change == "other size":
        cell["varactors"].append(unit("Cwide", "ap", "w0", w=4.0))
    elif change == "no an":
        cell["varactors"] = [item for item in cell["varactors"] if item["gate"] != "an"]
    return cell


@pytest.mark.parametrize("change, message", [
    ("undriven", "which no code bit drives"), ("no driver", r"fcode\[1\] drives 0 well nets"),
    ("two wells", r"fcode\[1\] drives 2 well nets"), ("well on node", "its well on an"),
    ("other size", "not the unit's"), ("no an", "no varactor on an"),
])
def test_netlists_the_tool_cannot_read_fail(change, message):
    with pytest.raises(varactor.VaractorError, match=message):
        varactor.capacitance(linear_table(), bad_bank(change), 0, 1.8, UNIT, bits=2)


@pytest.mark.parametrize("code", [-1, 4, 1.0, True])
def test_codes_past_the_range_fail(code):
    with pytest.raises(varactor.VaractorError, match="outside 0 to 3"):
        varactor.capacitance(linear_table(), small_bank(), code, 1.8, UNIT, bits=2)


def test_a_table_of_another_size_or_a_bias_off_the_grid_fails():
    with pytest.raises(varactor.VaractorError, match="VARACTOR_SIZE"):
        varactor.capacitance(linear_table((4.0, 0.5)), small_bank(), 0, 1.8, UNIT, bits=2)
    # At 5.43 V a clear bit sees -1.81 V, just past the table's -1.8 V; at 5.4 V it sees -1.8 V.
    assert varactor.capacitance(linear_table(), small_bank(), 0, 5.4, UNIT, bits=2) > 0
    with pytest.raises(varactor.VaractorError, match="outside the table"):
        varactor.capacitance(linear_table(), small_bank(), 0, 5.43, UNIT, bits=2)


@pytest.mark.parametrize("values, step_max, at", [([0.0, 5.0, 6.0], 5.0, 0), ([0.0, 1.0, 6.0], 5.0, 1)])
def test_largest_step_in_either_order(values, step_max, at):
    result = varactor.sweep(values)
    assert result["step_max"] == step_max and result["step_max_code"] == at and result["step_min"] == 1.0


@pytest.mark.parametrize("last, monotonic", [(1.0 + 1e-9, True), (1.0, False), (1.0 - 1e-9, False)])
def test_monotonic_just_either_side_of_a_flat_step(last, monotonic):
    result = varactor.sweep([0.0, 1.0, last])
    assert result["monotonic"] is monotonic and result["step_min_code"] == 1


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [[1.0, 2.0]]])
def test_garbled_sweeps_fail(values):
    with pytest.raises(varactor.VaractorError, match="two or more finite values"):
        varactor.sweep(values)


def bench_output(bump=0.0, break_at=None):
    """Bench output with C = 100 fF + 10 fF a code, one step at code 40 larger by bump, and at 1.98 V a step
    that falls at break_at."""
    lines = []
    for tag in varactor.SUPPLIES:
        for code in range(64):
            value = 100.0 + 10.0 * code + (bump if code > 40 else 0.0)
            if tag == "v198" and break_at is not None and code > break_at:
                value -= 11.0
            lines += [f"cdiff_ff_{tag}_f{code} = {value:g}", f"q_{tag}_f{code} = {300 + code:g}"]
    return "\n".join(lines) + "\n"


def test_bench_figures_from_the_output():
    figures = varactor.bench_figures(bench_output(bump=3.0, break_at=20))
    assert figures["cdiff_ff_v162_f31"] == 410.0 and figures["q_v198_f63"] == 363.0
    assert figures["step_max_ff_v162"] == 13.0 and figures["step_min_ff_v162"] == 10.0
    assert figures["monotonic_v162"] == 1.0
    assert figures["step_min_ff_v198"] == pytest.approx(-1.0) and figures["monotonic_v198"] == 0.0
    assert {name for name, _, _ in varactor.bench_rows()} == set(figures)


@pytest.mark.parametrize("old, new", [("cdiff_ff_v162_f7 = 170\n", ""), ("q_v198_f63 = 363", "q_v198_f63 = nan"),
                                      ("cdiff_ff_v198_f0 = 100", "cdiff_ff_v198_f0 = 1.0.0")])
def test_missing_or_garbled_bench_output_fails(old, new):
    text = bench_output()
    assert old in text
    with pytest.raises(varactor.VaractorError, match="printed no value"):
        varactor.bench_figures(text.replace(old, new))
    with pytest.raises(varactor.VaractorError):
        varactor.bench_figures("")


def bank_netlists(root):
    paths = {"schematic": root / "build" / "netlist" / "varactor_bank.spice",
             "extracted": root / "build" / "extracted" / "varactor_bank.spice"}
    for path in paths.values():
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make netlists and the extraction first", pytrace=False)
    return {view: netlist.flatten(path.read_text(), varactor.CELL) for view, path in paths.items()}


# The bench figures come from the varactor_bank_cell runs that `sawband cellbench` stored
@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_tables_predict_the_bench_within_3_percent(root, cellbench_figures, corner):
    cells = design.load(root / "design" / "resonator.toml")
    size = schematic.unit_size(cells)
    passive = tables.Tables(corner, root / tables.TABLE_DIR).passive()
    worst = 0.0
    for view, cell in bank_netlists(root).items():
        bench = cellbench_figures("varactor_bank_cell", corner, view)
        for tag, supply in varactor.SUPPLIES.items():
            for code in varactor.TABLE_CODES:
                predicted = 1e15 * varactor.capacitance(passive, cell, code, supply, size)
                simulated = bench[f"cdiff_ff_{tag}_f{code}"]
                error = 100 * (predicted - simulated) / simulated
                print(f"{corner} {view} {supply} V fcode {code}: {predicted:.2f} fF against {simulated:.2f} fF "
                      f"({error:+.2f} %)")
                worst = max(worst, abs(error))
    print(f"worst error at {corner}: {worst:.2f} %")
    assert worst <= 3.0


def test_extracted_bank_is_monotonic_at_tt(cellbench_figures):
    figures = cellbench_figures("varactor_bank_cell", "tt", "extracted")
    for tag in varactor.SUPPLIES:
        print(f"tt extracted {tag}: steps {figures[f'step_min_ff_{tag}']:.3f} to {figures[f'step_max_ff_{tag}']:.3f} fF")
        assert figures[f"monotonic_{tag}"] == 1.0
