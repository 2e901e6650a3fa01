# Resonator bench commands, their nodesets and the stepping count
import os
from pathlib import Path

import pytest

from sawband import bench, corners, operating, pair, spice, supply, tables
from command import sawband

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Stepping notes as ngspice prints them: a point whose gmin stepping fails and goes on to source stepping is one
# point, and a point whose source stepping fails ends its run of notes
LOG_GMIN_THEN_SOURCE = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
No. of Data Rows : 1
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""
LOG_SOURCE_FAILED = """Note: Starting source stepping
Warning: source stepping failed
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""




# Stepping count
@pytest.mark.spice
@pytest.mark.parametrize("deck, points", [("stepping_clean", 0), ("stepping_gmin", 2), ("stepping_source", 2)])
def test_stepped_points_of_an_ngspice_run(run_folder, deck, points):
    output = spice.run((CASES / f"{deck}.spice").read_text(), run_folder)
    print(output)
    assert spice.stepped_points(output) == points


@pytest.mark.parametrize("text, points", [(LOG_GMIN_THEN_SOURCE, 2), (LOG_SOURCE_FAILED, 2), ("", 0),
                                          ("Doing analysis at TEMP = 27\nNo. of Data Rows : 1\n", 0)])
def test_stepped_points_of_a_log(text, points):
    assert spice.stepped_points(text) == points


# Sign-off environment and tables
def environment(folder, header, netlist, corner, vdd=None):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_PROCESS": corner.process, "SIGNOFF_TEMP": f"{corner.temp:g}",
            "SIGNOFF_VDD": f"{vdd or corner.vdd:g}", "SIGNOFF_CORNER": corner.name}


def test_condition_needs_every_variable(tmp_path):
    corner = corners.Corner("tt", "tt", 1.8, 27)
    for path in ("header.spice", "cells.spice"):
        (tmp_path / path).write_text("*\n")
    full = environment(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", corner)
    assert bench.condition(full)["vdd"] == 1.8
    for name in bench.ENVIRONMENT:
        with pytest.raises(bench.BenchError, match=name):
            bench.condition({key: value for key, value in full.items() if key != name})
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.condition(dict(full, SIGNOFF_VDD="1.8V"))
    with pytest.raises(bench.BenchError, match="does not exist"):
        bench.condition(dict(full, SIGNOFF_NETLIST=str(tmp_path / "missing.spice")))


def test_table_corner_by_process_and_temperature(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "design").mkdir()
    (tmp_path / "signoff" / "resonator.limits.toml").write_text(
        '[[corner]]\nname = "hot_a"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\n'
        '[[corner]]\nname = "hot_b"\nprocess = "ss"\nvdd = 1.98\ntemp = 125\nres = "high"\ncap = "high"\n')
    (tmp_path / "design" / "corners.toml").write_text('[[corner]]\nname = "cold"\nprocess = "ss"\nvdd = 1.62\n'
                                                       'temp = -40\n')
    assert bench.table_corner("ss", 125, tmp_path, "hot_b") == "hot_b"
    assert bench.table_corner("ss", 125, tmp_path, "hot_a") == "hot_a"
    assert bench.table_corner("ss", 125, tmp_path, "other") == "hot_a"
    assert bench.table_corner("ss", -40, tmp_path) == "cold"
    with pytest.raises(bench.BenchError, match="no corner of process ff at -40 C"):
        bench.table_corner("ff", -40, tmp_path)
    with pytest.raises(bench.BenchError, match="no corner of process nokit"):
        bench.table_corner("nokit", 27, tmp_path)


# Deck assembly
BENCH_DECK = """** sch_path: bench/example.sch
**.subckt example
xdut a b resonator
Vdd vdd 0 {vdd}
.param vdd=1.8
.nodeset v(a)=1
.control
print v(xdut.xcma.x) v(xdut.vla)
.endc
**.ends
.subckt resonator a b
xcma a b cmfb
.ends
.subckt cmfb p n
R1 p n 1k
.ends
.end
"""


def test_body_drops_cells_supply_nodesets_and_end():
    lines = bench.body(BENCH_DECK)
    print("\n".join(lines))
    assert "xdut a b resonator" in lines
    words = [line.split()[0] for line in lines if line.split()]
    assert not set(words) & {".subckt", ".ends", ".nodeset", ".end"}
    assert not any(line.startswith(".param vdd") for line in lines)
    assert "print v(xdut.xcma.x) v(xdut.vla)" in lines
    with pytest.raises(bench.BenchError, match="don't close"):
        bench.body(BENCH_DECK.replace(".ends\n.end", ".end"))
    with pytest.raises(bench.BenchError, match="no instance xdut"):
        bench.body(BENCH_DECK.replace("xdut a b", "xother a b"))


@pytest.mark.parametrize("view, name", [("netlist", "xdut.xcma.x"), ("extracted", "xdut.xcma_x")])
def test_nets_are_named_as_the_netlist_names_them(root, view, name):
    path = root / "build" / view / "resonator.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make netlists and the extraction first", pytrace=False)
    ports, nets = bench.nets_of(path.read_text())
    assert "outp" in ports and "vdd" in ports
    assert bench.locate("xcma.x", nets) == name
    assert bench.locate("vla", nets) == "xdut.vla"
    assert bench.locate("outp", nets, {"outp": "out_plus"}) == "out_plus"
    assert bench.locate("xfwd.xswitch0.gb", nets) in ("xdut.xfwd.xswitch0.gb", "xdut.xfwd_xswitch0_gb")
    with pytest.raises(bench.BenchError, match="xdut.xcma.nothing is not in"):
        bench.locate("xcma.nothing", nets)


EXTRACTED = """* extracted
.subckt resonator a b
X1 a xcma_x vla 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 b vla xcma_x 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_deck_maps_every_path_and_writes_the_nodesets():
    entries = [("xcma.x", "1.1469"), ("vla", "{0.66*g0}"), ("a", "1.2")]
    text = bench.deck(BENCH_DECK, "header.spice", "cells.spice", entries, EXTRACTED, "* example")
    print(text)
    assert text.splitlines()[:3] == ["* example", ".include header.spice", ".include cells.spice"]
    assert ".nodeset v(xdut.xcma_x)=1.1469 v(xdut.vla)={0.66*g0} v(a)=1.2" in text
    assert "print v(xdut.xcma_x) v(xdut.vla)" in text
    assert text.rstrip().endswith(".end")
    with pytest.raises(bench.BenchError, match="xdut.xcmb.x is not in"):
        bench.deck(BENCH_DECK, "h", "c", [("xcmb.x", "1")], EXTRACTED, "* example")
    with pytest.raises(bench.BenchError, match="2 nodes, but the block's netlist has 3 ports"):
        bench.deck(BENCH_DECK, "h", "c", entries, EXTRACTED.replace("resonator a b", "resonator a b c"), "* x")


def test_bench_current_is_read_from_the_deck():
    assert bench.bench_current("xdut a resonator\nIbias vdd ibias 10u\n") == pytest.approx(10e-6)
    with pytest.raises(bench.BenchError, match="no Ibias"):
        bench.bench_current("xdut a resonator\n")


# Search check
@pytest.mark.parametrize("flips, passes", [(0, True), (1, False), (3, False)])
def test_search_flips(flips, passes):
    log = f"gcode = 5\nsearch_flips = {flips:e}\n"
    if passes:
        bench.search_flips(log)
    else:
        with pytest.raises(bench.BenchError, match="false operating point"):
            bench.search_flips(log)


def test_search_flips_missing_or_doubled_fails():
    with pytest.raises(bench.BenchError, match="no value for search_flips"):
        bench.search_flips("gcode = 5\n")
    with pytest.raises(bench.BenchError, match="printed twice"):
        bench.search_flips("search_flips = 0\nsearch_flips = 0\n")


# Operating point against ngspice
@pytest.fixture(scope="module")
def cells(root):
    return operating.load_cells(root / "build" / "netlist")


def test_loop_roles_need_every_device(cells):
    cell = cells["cmfb"]
    for name, role in (("XMtrim", "trim"), ("XMmirror_ref", "mirror ref"), ("XMdiode_out", "diode out")):
        with pytest.raises(operating.OperatingError, match=f"no {role}"):
            operating.loop_roles(dict(cell, devices=[d for d in cell["devices"] if d["name"] != name]))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(operating.OperatingError, match="missing"):
        operating.load_cells(tmp_path)


def test_nodesets_follow_the_gcode_bits(root, cells):
    point = operating.solve(tables.Tables("tt", root / tables.TABLE_DIR), cells, 1.8)
    entries = dict(operating.nodesets(point))
    vtg, vlb = point["nodes"]["vtg"], point["nodes"]["vlb"]
    assert entries["xfwd.vt2"] == f"{{{vtg:.4f}*g2}}"
    assert entries["xfwd.vl3"] == f"{{{vlb:.4f}*g3+1.8000*(1-g3)}}"
    assert entries["xfb.xswitch0.gb"] == "{1.8000*(1-g0)}"
    assert entries["xbank.w5"] == "0"
    assert len([name for name in entries if name.startswith(("xfwd.", "xfb."))]) == 2 * 4 * 3


@pytest.mark.spice
@pytest.mark.parametrize("corner_name, view", [("tt", "extracted"), ("ss_cold", "extracted"), ("tt", "netlist")])
def test_supply_bench_converges_at_once_and_matches_the_tool(root, tmp_path, cells, corner_name, view):
    """Run the supply bench as the sign-off does, then hold the tool's nodes to ngspice's operating point."""
    corner = corners.find(corner_name, root / corners.LIMITS_FILE, root / corners.CROSSINGS_FILE)
    header = tmp_path / "header.spice"
    header.write_text(corners.header(corner) + f"\n.param vdd={corner.vdd:g}\n")
    netlist_path = root / "build" / view / "resonator.spice"
    figures = bench.run("supply", root=root,
                        environment=environment(tmp_path, header, netlist_path, corner))
    assert figures["stepped_ops"] == 0
    assert figures["idd_ma"] > 0

    # Compare at the supply bench's codes, where every slice is on
    table_set = tables.Tables(corner.name, root / tables.TABLE_DIR)
    point = operating.solve(table_set, cells, corner.vdd, gcode=15)
    vectors = supply.read_raw(tmp_path / "supply.raw")
    ports, nets = bench.nets_of(netlist_path.read_text())
    outer = {port: port for port in ports}
    worst = 0.0
    # Take the negative conductance's tail at the supply bench's qcode, not at the nodesets' middle code
    nodes = dict(point["nodes"])
    nodes["xnc.tail"] = pair.solve(table_set, cells["negative_conductance"],
                                   {"vdd": corner.vdd, "vcm": nodes["vcm"], "qbias": nodes["qb"]}, 15)["tail"]
    for path, value in nodes.items():
        name = bench.locate(path, nets, outer).lower()
        measured = supply.vector(vectors, name, "v")
        limit = 0.05 if path.endswith(".x") else 0.01
        print(f"{path}: tool {value:.4f} V, ngspice {measured:.4f} V")
        assert abs(value - measured) <= limit, f"{path} is {1000 * (value - measured):+.1f} mV off"
        worst = max(worst, abs(value - measured))
    print(f"worst {1000 * worst:.1f} mV")


def test_command_outside_the_sign_off_fails(root):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    code, _, err = sawband("bench", "supply", env=env)
    assert code == 2 and "not set" in err


# Convergence of the sign-off's runs
def spec_folder(tmp_path, logs):
    for (name, run), text in logs.items():
        (tmp_path / name / run).mkdir(parents=True, exist_ok=True)
        if text is not None:
            (tmp_path / name / run / "run.log").write_text(text)
    return tmp_path


CLEAN = "Doing analysis at TEMP = 27\nNo. of Data Rows : 1\n"


def test_convergence_passes_clean_runs_and_fails_a_stepped_one(tmp_path):
    logs = {(name, run): CLEAN for name in bench.BENCHES for run in ("tt", "slow_hot")}
    folder = spec_folder(tmp_path, logs)
    assert [row[2:] for row in bench.convergence(folder)] == [(0, 0)] * 6
    code, out, _ = sawband("convergence", "--dir", str(folder))
    assert code == 0 and "convergence: PASS" in out
    (folder / "trim" / "slow_hot" / "run.log").write_text(CLEAN + LOG_GMIN_THEN_SOURCE)
    assert ("trim", "slow_hot", 2, 0) in bench.convergence(folder)
    code, out, _ = sawband("convergence", "--dir", str(folder))
    assert code == 1 and "1 of 6 runs" in out


def test_convergence_fails_a_missing_bench_or_log(tmp_path):
    folder = spec_folder(tmp_path, {("tune", "tt"): CLEAN, ("trim", "tt"): CLEAN})
    with pytest.raises(bench.BenchError, match="no runs of supply"):
        bench.convergence(folder)
    spec_folder(tmp_path, {("supply", "tt"): None})
    with pytest.raises(bench.BenchError, match="has no run.log"):
        bench.convergence(folder)
    code, _, err = sawband("convergence", "--dir", str(tmp_path / "nothing"))
    assert code == 2 and "no runs of tune" in err


# KLU stops
def fake_runs(monkeypatch, failures):
    """Replace ngspice by a stand-in that fails with each message of failures in turn, then passes."""
    decks = []

    def run_in(text, folder, deck_name, log_name, init=(), merge=False):
        decks.append(text)
        (folder / deck_name).write_text(text)
        (folder / log_name).write_text(f"run {len(decks)}\n")
        if len(decks) <= len(failures):
            raise spice.SpiceError(failures[len(decks) - 1])
        return f"run {len(decks)}\n"

    monkeypatch.setattr(spice, "run_in", run_in)
    return decks


def test_a_stopped_klu_transient_runs_again_on_sparse(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["ngspice reported 'Timestep too small' in run"])
    output, rerun = bench.execute("* deck\n.option klu\ntran 1n 4u\n", tmp_path)
    assert (output, rerun) == ("run 2\n", 1)
    assert ".option klu" in decks[0] and ".option klu" not in decks[1]
    assert (tmp_path / "run_klu.log").read_text() == "run 1\n"
    assert ".option klu" in (tmp_path / "run_klu.sp").read_text()
    assert ".option klu" not in (tmp_path / "run.sp").read_text()


@pytest.mark.parametrize("message, text", [("ngspice reported 'Error: no such vector' in run", ".option klu\n"),
                                           ("ngspice reported 'Timestep too small' in run", "* sparse\n")])
def test_other_failures_are_not_rerun(monkeypatch, tmp_path, message, text):
    decks = fake_runs(monkeypatch, [message])
    with pytest.raises(spice.SpiceError, match=message.split("'")[1]):
        bench.execute(text, tmp_path)
    assert len(decks) == 1


def test_a_stop_on_sparse_too_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["ngspice reported 'Timestep too small' in run"] * 2)
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        bench.execute("* deck\n.option klu\n", tmp_path)


def test_convergence_counts_a_stopped_klu_run(tmp_path):
    logs = {(name, "tt"): CLEAN for name in bench.BENCHES}
    folder = spec_folder(tmp_path, logs)
    (folder / "trim" / "tt" / "run_klu.log").write_text(LOG_SOURCE_FAILED)
    assert ("trim", "tt", 2, 1) in bench.convergence(folder)
    code, out, _ = sawband("convergence", "--dir", str(folder))
    assert code == 1 and "1 ran again on Sparse 1.3" in out
