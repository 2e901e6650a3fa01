# Gyrator transconductance at large signal swing
from pathlib import Path

import pytest

from sawband import bias, corners, gyrator, netlist, spice, tables
from sawband.swing import describing_gm

SWEEP_START, SWEEP_STOP, SWEEP_STEP = -0.3, 0.3, 0.002
SMALL_AMPLITUDE = 0.002
REPORTED_AMPLITUDES = (0.05, 0.1, 0.2)
SLICES_ON = 23
ROOT = Path(__file__).resolve().parent.parent

# The bias cell sets vcm and the slice tails, as in the top; the load gates follow an ideal common-mode loop.
DECK = """* {title}
{header}
.include {gyrator}
.include {bias}
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vcm vt vti qb vdd 0 bias
Ecm cm 0 vcm 0 1
Vd vd 0 0
Eip inp cm vd 0 0.5
Ein inn cm vd 0 -0.5
Vop outp cm 0
Von outn cm 0
Bload vl0 0 V=0.6+1e6*(i(Vop)+i(Von))
Rf vl0 vload 1k
Cf vload 0 1
{dut}
.options itl1=200 itl2=100
* Start the bias cell's nets and the load gate at the tables' solution: from the plain start the first point at
* tt needs gmin stepping, and after it every point of the sweep falls back to gmin stepping as well
{nodesets}
.control
set num_threads=1
op
let gm_pair = {device}[gm]
let id_pair = {device}[id]
print gm_pair id_pair
dc Vd {start} {stop} {step}
let idiff = i(Von) - i(Vop)
let points = length(idiff)
print points
set wr_singlescale
set wr_vecnames
wrdata transfer.txt idiff
.endc
.end
"""

CASES = {
    # The whole gyrator at tt with every slice on
    "gyrator": {"corner": "tt", "slices": SLICES_ON, "device": "@m.xdut.xbase_0.xmpair_p.msky130_fd_pr__nfet_01v8",
                "dut": "Xdut inp inn outp outn vt vload vdd vdd vdd vdd vdd 0 gm_gyrator"},
    # One slice at ss and -40 C, where the loss of gm is largest
    "slice": {"corner": "ss_cold", "slices": 1, "device": "@m.xdut.xmpair_p.msky130_fd_pr__nfet_01v8",
              "dut": "Xdut inp inn outp outn vt vload vdd vdd 0 gm_slice"},
}


# Operating point and DC transfer curve of each case, simulated in the background
BACKGROUND = {f"swing_{case}": (lambda folder, case=case: _simulate(ROOT, folder, CASES[case])) for case in CASES}


@pytest.fixture(scope="module")
def curves(background):
    return lambda case: background.result(f"swing_{case}")


def nodesets(root, corner, netlists):
    """Nodesets of the bias cell's nets and the load gate, from the tables at the corner with every slice on."""
    table_set = tables.Tables(corner.name, root / tables.TABLE_DIR)
    point = bias.solve(table_set, netlist.flatten(netlists["bias"].read_text(), "bias"), corner.vdd, 10e-6)
    nodes = point["nodes"]
    cell = netlist.flatten(netlists["gm_gyrator"].read_text(), gyrator.CELL)
    slices = gyrator.operating_point(table_set, cell, {"vdd": corner.vdd, "vcm": nodes["vcm"],
                                                        "vtail": nodes["vtail_gyrator"]}, 15)
    tail = next(state["node"] for state in slices["slices"] if state["on"])
    nets = {"vt": nodes["vtail_gyrator"], "vti": nodes["vtail_input"], "qb": nodes["qbias"], "ibias": point["vn"],
            "xbias.pgate": corner.vdd - point["vsg"], "xbias.xg": tail, "xbias.xi": tail,
            "vload": corner.vdd - slices["load_vsg"]}
    return "\n".join(f".nodeset v({net})={value:.4f}" for net, value in nets.items())


def _simulate(root, folder, case):
    netlists = {name: root / "build" / "netlist" / f"{name}.spice" for name in ("gm_gyrator", "bias")}
    for path in netlists.values():
        if not path.is_file():
            pytest.fail(f"{path} is missing; run 'make netlists' first", pytrace=False)
    corner = corners.find(case["corner"], root / corners.LIMITS_FILE, root / corners.CROSSINGS_FILE)

    # Sweep inp = cm + vd/2 and inn = cm - vd/2 with both outputs held at vcm
    try:
        deck = DECK.format(title=f"gyrator DC transfer at {corner.name}", header=corners.header(corner),
                           gyrator=netlists["gm_gyrator"], bias=netlists["bias"], vdd=corner.vdd, dut=case["dut"],
                           device=case["device"], start=SWEEP_START, stop=SWEEP_STOP, step=SWEEP_STEP,
                           nodesets=nodesets(root, corner, netlists))
        print(f"running ngspice in {folder} at {corner.name}")
        output = spice.run(deck, folder / "run")
        values = spice.results(output, ["gm_pair", "id_pair", "points"])
    except (spice.SpiceError, corners.CornerError, tables.TableError, gyrator.PairError) as error:
        pytest.fail(f"gyrator sweep failed: {error}", pytrace=False)

    # Read the transfer curve back
    lines = (folder / "run" / "transfer.txt").read_text().split("\n")
    header = lines[0].split()
    if header != ["v-sweep", "idiff"]:
        pytest.fail(f"transfer.txt starts with {header}, expected v-sweep and idiff", pytrace=False)
    voltages, currents = [], []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            pytest.fail(f"transfer.txt line {number} can't be read: {line!r}", pytrace=False)
        voltages.append(float(fields[0]))
        currents.append(float(fields[1]))

    expected = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1
    if not len(voltages) == values["points"] == expected:
        pytest.fail(f"sweep has {len(voltages)} rows and {values['points']:.0f} points, "
                    f"expected {expected}", pytrace=False)
    print(f"pair device: ID {values['id_pair'] * 1e6:.3f} uA, gm {values['gm_pair'] * 1e6:.2f} uS")
    return {"voltages": voltages, "currents": currents, "slices": case["slices"], **values}


def compression(curve):
    small = describing_gm(curve["voltages"], curve["currents"], SMALL_AMPLITUDE)
    ratios = {}
    for amplitude in REPORTED_AMPLITUDES:
        ratios[amplitude] = describing_gm(curve["voltages"], curve["currents"], amplitude) / small
        print(f"Gm({amplitude * 1e3:.0f} mV peak) / Gm(small signal) = {ratios[amplitude]:.4f}")
    return ratios


@pytest.mark.spice
@pytest.mark.parametrize("case", ["gyrator", "slice"])
def test_small_signal_definition(curves, case):
    curve = curves(case)

    # The differential current over vd = v(inp) - v(inn) is the per-device gm times the slices on, so a
    # half-current or half-voltage definition reads 2x off.
    small = describing_gm(curve["voltages"], curve["currents"], SMALL_AMPLITUDE)
    ratio = small / (curve["gm_pair"] * curve["slices"])
    print(f"Gm at {SMALL_AMPLITUDE * 1e3:.0f} mV {small * 1e6:.2f} uS, {curve['slices']} slices of device gm "
          f"{curve['gm_pair'] * 1e6:.2f} uS, ratio {ratio:.4f}")
    assert ratio == pytest.approx(1, abs=0.01)


@pytest.mark.spice
@pytest.mark.miss("gyrator_swing")
def test_gm_holds_at_100mv_swing(curves):
    ratios = compression(curves("gyrator"))

    # Hold gm within 1 % at 100 mV, because fc moves with it
    assert ratios[0.1] == pytest.approx(1, abs=0.01), (
        f"effective gm at 100 mV peak differential is {(1 - ratios[0.1]) * 100:.1f} % below small signal")


@pytest.mark.spice
@pytest.mark.miss("slice_swing")
def test_slice_gm_holds_at_100mv_swing_at_ss_cold(curves):
    ratios = compression(curves("slice"))

    # Hold the slice's gm within 1 % at 100 mV at ss and -40 C, where the loss is largest
    assert ratios[0.1] == pytest.approx(1, abs=0.01), (
        f"effective gm of one slice at 100 mV peak differential is {(1 - ratios[0.1]) * 100:.1f} % below "
        "small signal at ss, -40 C")
