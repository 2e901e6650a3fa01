# Cell bench deck handling and tables
import pytest

from sawband import cellbench

BENCH = """** bench
xdut a b cell
.subckt cell a b
R1 a b 1k
.ends
.end
"""


def test_schematic_deck_adds_models(pdk_root):
    text = cellbench.deck(BENCH, "tt")
    lines = text.splitlines()
    assert lines[0] == "** bench" and lines[1].startswith(".lib ") and lines[1].endswith(" tt")


def test_extracted_deck_swaps_the_cell(tmp_path, pdk_root):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\nR1 a b 1.1k\n.ends\n")
    text = cellbench.deck(BENCH, "tt", "cell", netlist)
    assert "R1 a b 1k" not in text and f".include {netlist}" in text


def test_extracted_deck_fails_without_its_netlist(tmp_path, pdk_root):
    with pytest.raises(cellbench.BenchError, match="no extracted netlist"):
        cellbench.deck(BENCH, "tt", "cell", tmp_path / "absent.spice")
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(cellbench.BenchError, match="defines no subcircuit"):
        cellbench.deck(BENCH, "tt", "cell", wrong)


def test_deck_fails_on_a_missing_or_doubled_cell(tmp_path, pdk_root):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\n.ends\n")
    with pytest.raises(cellbench.BenchError, match="0 definitions"):
        cellbench.deck(BENCH.replace(".subckt cell", ".subckt other"), "tt", "cell", netlist)
    with pytest.raises(cellbench.BenchError, match="2 definitions"):
        cellbench.deck(BENCH + ".subckt cell a b\n.ends\n", "tt", "cell", netlist)
    with pytest.raises(cellbench.BenchError, match="no .ends"):
        cellbench.deck(BENCH.replace(".ends", "*"), "tt", "cell", netlist)
    with pytest.raises(cellbench.BenchError, match="empty"):
        cellbench.deck("", "tt")


def test_table_gives_the_change_with_its_sign():
    rows = cellbench.BENCHES["negative_conductance_cell"]["rows"]
    schematic = {name: 2.0 for name, _, _ in rows}
    extracted = {name: 1.5 for name, _, _ in rows}
    text = cellbench.table("negative_conductance_cell", {"schematic": schematic, "extracted": extracted})
    assert "-25.0 %" in text
    text = cellbench.table("negative_conductance_cell", {"schematic": extracted, "extracted": schematic})
    assert "+33.3 %" in text


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(cellbench.BenchError, match="unknown bench"):
        cellbench.run("nosuchbench", tmp_path, tmp_path)


def test_corner_deck_sets_supply_temperature_and_passives(root, tmp_path, pdk_root):
    from sawband import corners
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\nR1 a b 1.1k\n.ends\n")
    bench = BENCH.replace("xdut a b cell", "xdut a b cell\nVdd vdd GND 1.8\n.temp 27")
    text = cellbench.corner_deck(bench, corners.find("slow_hot", root / corners.LIMITS_FILE), {"cell": netlist})
    assert "Vdd vdd GND 1.62" in text and ".temp 27" not in text and ".temp 125" in text
    assert "parameters_cap_high.spice" in text and f".include {netlist}" in text
    with pytest.raises(cellbench.BenchError, match="0 plain Vdd"):
        cellbench.corner_deck(BENCH, corners.find("tt", root / corners.LIMITS_FILE))
    with pytest.raises(cellbench.BenchError, match="2 plain Vdd"):
        cellbench.corner_deck(bench + "Vdd vdd GND 1.8\n", corners.find("tt", root / corners.LIMITS_FILE))


def test_corner_deck_sets_the_supply_parameter(root, pdk_root):
    from sawband import corners
    bench = BENCH.replace("xdut a b cell", "xdut a b cell\nVdd vdd GND 1.8\n.param vdd=1.8 gcode_high=0\n"
                          ".param vload={0.67+0.43*(vdd-1.8)}")
    text = cellbench.corner_deck(bench, corners.find("fast_cold", root / corners.LIMITS_FILE))
    assert ".param vdd=1.98 gcode_high=0" in text and ".param vload={0.67+0.43*(vdd-1.8)}" in text


def test_extracted_deck_names_nodesets_below_a_cell_as_extraction_does(tmp_path, root, pdk_root):
    from sawband import corners
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\nR1 a b 1.1k\n.ends\n")
    bench = BENCH.replace("xdut a b cell", "xdut a b cell\nxother a b other\nVdd vdd GND 1.8\n"
                          ".nodeset v(xdut.xswitch0.gb)={vdd} v(xdut.b)=0.3 v(xother.xinner.n)=0.2 v(a)=1")
    point = corners.find("tt", root / corners.LIMITS_FILE)
    line = [line for line in cellbench.corner_deck(bench, point, {"cell": netlist}).splitlines()
            if line.startswith(".nodeset")]
    print(line)
    assert line == [".nodeset v(xdut.xswitch0_gb)={vdd} v(xdut.b)=0.3 v(xother.xinner.n)=0.2 v(a)=1"]
    assert "v(xdut.xswitch0.gb)" in cellbench.corner_deck(bench, point)


# Stored results: a made-up bench deck and extracted netlist under a root of their own
@pytest.fixture
def small_root(root, tmp_path, pdk_root):
    for name in ("signoff/resonator.limits.toml", "design/corners.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((root / name).read_text())
    deck = BENCH.replace("xdut a b cell", "xdut a b negative_conductance\nVdd vdd GND 1.8").replace(
        ".subckt cell a b", ".subckt negative_conductance a b")
    (tmp_path / "build" / "bench").mkdir(parents=True)
    (tmp_path / "build" / "bench" / "negative_conductance_cell.spice").write_text(deck)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "negative_conductance.spice").write_text(
        ".subckt negative_conductance a b\nR1 a b 1.1k\n.ends\n")
    return tmp_path


FIGURES = {name: 1.5 for name, _, _ in cellbench.BENCHES["negative_conductance_cell"]["rows"]}


def store(small_root, figures=FIGURES, view="extracted"):
    fingerprint = cellbench.view_deck("negative_conductance_cell", small_root, "tt", view)[1]
    return cellbench.save(small_root, "negative_conductance_cell", "tt", view, figures, fingerprint)


def test_stored_figures_read_back(small_root):
    path = store(small_root)
    print(f"stored {path}")
    assert cellbench.stored("negative_conductance_cell", small_root, "tt", "extracted") == FIGURES


def test_missing_stored_result_fails_naming_make_cellbench(small_root):
    store(small_root)
    with pytest.raises(cellbench.BenchError, match="no stored result .*schematic.json; run make cellbench"):
        cellbench.stored("negative_conductance_cell", small_root, "tt", "schematic")
    with pytest.raises(cellbench.BenchError, match="no stored result"):
        cellbench.stored("negative_conductance_cell", small_root, "slow_hot", "extracted")


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:len(text) // 2], "can't be read"),
    (lambda text: "", "can't be read"),
    (lambda text: "[1, 2]", "not a result of format"),
    (lambda text: text.replace('"format": 1', '"format": 0'), "not a result of format"),
    (lambda text: text.replace('"corner": "tt"', '"corner": "slow_hot"'), "holds the corner 'slow_hot'"),
    (lambda text: text.replace('"bench": "negative_conductance_cell"', '"bench": "bias_cell"'), "holds the bench"),
    (lambda text: text.replace('"gn_us_q8": 1.5', '"gn_us_q8": NaN'), "gn_us_q8 is nan"),
    (lambda text: text.replace('"gn_us_q8": 1.5', '"gn_us_q8": "1.5"'), "not a finite number"),
    (lambda text: text.replace('"cn_ff_q0": 1.5,', ''), "lacks cn_ff_q0"),
    (lambda text: text.replace('"figures"', '"numbers"'), "holds no figures"),
    (lambda text: text.replace('"fingerprint": "', '"fingerprint": "0'), "other decks"),
])
def test_garbled_stored_result_fails(small_root, change, message):
    path = store(small_root)
    text = path.read_text()
    path.write_text(change(text))
    with pytest.raises(cellbench.BenchError, match=message):
        cellbench.stored("negative_conductance_cell", small_root, "tt", "extracted")


def test_stored_result_of_another_netlist_fails(small_root):
    store(small_root)
    netlist = small_root / "build" / "extracted" / "negative_conductance.spice"
    netlist.write_text(netlist.read_text().replace("1.1k", "1.2k"))
    with pytest.raises(cellbench.BenchError, match="other decks, netlists or corners"):
        cellbench.stored("negative_conductance_cell", small_root, "tt", "extracted")


def test_a_test_without_its_stored_result_fails_and_does_not_skip(cellbench_figures):
    with pytest.raises(pytest.fail.Exception, match="make cellbench"):
        cellbench_figures("cmfb_loop", "nosuchcorner", "extracted")
