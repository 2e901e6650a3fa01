# Centre frequency range of the sliced gyrator with the top's node loads
from pathlib import Path

import numpy as np
import pytest

from sawband import bias, corners, design, gyrator, netlist, schematic, spice, tables

pytestmark = pytest.mark.spice

LOW_MHZ, HIGH_MHZ, MARGIN = 20.0, 30.0, 0.08
CODE_BITS = 6
BANK_OVER_GCODE_STEP = 1.25
SUPPLY_ENDS = (1.62, 1.98)
EXTRACTED = ("gm_gyrator", "cap_node_b", "cap_node_a", "gm_input", "negative_conductance", "varactor_bank")
ROOT = Path(__file__).resolve().parent.parent

# The cells as the top joins them, with the 0.25 pF bench load, the common-mode sense resistors with their
# 0.1 pF bypass, and ideal common-mode loops in place of the loops not built yet.
DECK = """* fc range at {corner}, gcode {code}, fcode {fcodes}
{header}
{includes}
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vcm vtg vti qb vdd 0 bias
Ecm cm 0 vcm 0 1
Vap ap cm 0 ac 0.5
Van an cm 0 ac -0.5
Vsi ap api 0
Vsn an ani 0
Eg0 g0 0 vdd 0 {g0}
Eg1 g1 0 vdd 0 {g1}
Eg2 g2 0 vdd 0 {g2}
Eg3 g3 0 vdd 0 {g3}
Xfwd ap an bn bp vtg vlb g3 g2 g1 g0 vdd 0 gm_gyrator
Xfb bp bn ap an vtg vla g3 g2 g1 g0 vdd 0 gm_gyrator
Xcb bp bn 0 cap_node_b
Xca ap an 0 cap_node_a
Xin cm cm api ani vti vli vdd 0 gm_input
Xnc ap an 0 0 0 0 qb 0 negative_conductance
Xbank ap an f5 f4 f3 f2 f1 f0 vdd 0 varactor_bank
{fcode}
Clp ap 0 0.25p
Cln an 0 0.25p
Rsa ap sa 2meg
Rsb an sa 2meg
Csa ap sa 0.1p
Csb an sa 0.1p
Rsc bp sb 2meg
Rsd bn sb 2meg
Csc bp sb 0.1p
Csd bn sb 0.1p
Bla vla0 0 V=0.6+1e6*(i(Vap)+i(Van))
Rla vla0 vla 1k
Cla vla 0 1
Bli vli0 0 V=0.6-1e6*(i(Vsi)+i(Vsn))
Rli vli0 vli 1k
Cli vli 0 1
Blb vlb0 0 V=0.6+100*((v(bp)+v(bn))/2-v(cm))
Rlb vlb0 vlb 1k
Clb vlb 0 1
{nodesets}
.control
set num_threads=1
set wr_singlescale
op
{runs}
.endc
.end
"""

RUN = """{alters}
ac lin {points} {start}meg {stop}meg
let ya = -i(vap) / v(ap)
let ya_im = imag(ya)
wrdata admittance_{fcode}.txt ya_im
destroy"""


def nodesets(root, corner, vdd, code):
    """Nodesets at the tables' solution of the bias cell and the slices, so that the operating point converges
    without gmin stepping. The gyrators' switch nets follow the code, and the varactor wells start low."""
    table_set = tables.Tables(corner, root / tables.TABLE_DIR)
    extracted = root / "build" / "extracted"
    point = bias.solve(table_set, netlist.flatten((extracted / "bias.spice").read_text(), "bias"), vdd, 10e-6)
    nodes = point["nodes"]
    cell = netlist.flatten((extracted / "gm_gyrator.spice").read_text(), gyrator.CELL)
    slices = gyrator.operating_point(table_set, cell, {"vdd": vdd, "vcm": nodes["vcm"],
                                                        "vtail": nodes["vtail_gyrator"]}, code)
    tail = next(state["node"] for state in slices["slices"] if state["on"])

    # Every load at nodes A and B and of the input stage is a slice load unit at the slice current
    load = vdd - slices["load_vsg"]
    nets = {"vcm": nodes["vcm"], "cm": nodes["vcm"], "bp": nodes["vcm"], "bn": nodes["vcm"],
            "vtg": nodes["vtail_gyrator"], "vti": nodes["vtail_input"], "qb": nodes["qbias"], "ibias": point["vn"],
            "xbias.pgate": vdd - point["vsg"], "xbias.xg": tail, "xbias.xi": tail, "vla": load, "vlb": load,
            "vli": load}
    for stage in ("xfwd", "xfb"):
        for bit in range(4):
            on = (code >> bit) & 1
            nets[f"{stage}.xswitch{bit}_gb"] = 0.0 if on else vdd
            nets[f"{stage}.vt{bit}"] = nodes["vtail_gyrator"] if on else 0.0
            nets[f"{stage}.vl{bit}"] = load if on else vdd
    nets.update({f"xbank.w{bit}": 0.0 for bit in range(CODE_BITS)})
    return "\n".join(f".nodeset v({net})={value:.4f}" for net, value in nets.items())


def centre_frequencies(root, folder, corner_name, code, fcodes, vdd=None, band_mhz=(10, 50), step_mhz=0.25):
    """fc of node A at each fcode, where the imaginary part of its admittance crosses zero upward."""
    corner = corners.find(corner_name, root / corners.LIMITS_FILE)
    vdd = corner.vdd if vdd is None else vdd
    paths = [root / "build" / "extracted" / f"{cell}.spice" for cell in EXTRACTED]
    bias = root / "build" / "extracted" / "bias.spice"
    paths.append(bias if bias.is_file() else root / "build" / "netlist" / "bias.spice")
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make netlists and the extraction first", pytrace=False)

    # Sweep the band and set the code sources for each run
    start, stop = band_mhz
    points = round((stop - start) / step_mhz) + 1
    runs = [RUN.format(alters="\n".join(f"alter vf{bit} dc = {vdd * ((fcode >> bit) & 1):g}" for bit in range(CODE_BITS)),
                       points=points, start=start, stop=stop, fcode=fcode) for fcode in fcodes]
    deck = DECK.format(corner=corner_name, code=code, fcodes=", ".join(map(str, fcodes)), header=corners.header(corner),
                       includes="\n".join(f".include {path}" for path in paths), vdd=vdd,
                       fcode="\n".join(f"Vf{bit} f{bit} 0 0" for bit in range(CODE_BITS)), runs="\n".join(runs),
                       nodesets=nodesets(root, corner_name, vdd, code),
                       **{f"g{bit}": (code >> bit) & 1 for bit in range(4)})
    print(f"running ngspice at {corner_name}, {vdd:g} V, gcode {code}, fcode {', '.join(map(str, fcodes))}")
    spice.run(deck, folder)
    found = []
    for fcode in fcodes:
        data = np.loadtxt(folder / f"admittance_{fcode}.txt")
        if data.ndim != 2 or data.shape[1] != 2 or len(data) != points:
            pytest.fail(f"admittance_{fcode}.txt has shape {data.shape}, expected ({points}, 2)", pytrace=False)
        frequency, susceptance = data[:, 0], data[:, 1]
        crossings = np.flatnonzero(np.diff(np.sign(susceptance)) > 0)
        if len(crossings) != 1:
            pytest.fail(f"Im(Y_A) crosses zero upward {len(crossings)} times between {start} and {stop} MHz at "
                        f"fcode {fcode}", pytrace=False)
        index = crossings[0]
        found.append(float(np.interp(0.0, susceptance[index:index + 2], frequency[index:index + 2])) / 1e6)
    return found


# Every run starts with the session, in the background
SPANS = {f"range_span_{corner}_{vdd:g}": (corner, 15, [0, 2 ** CODE_BITS - 1], vdd, (25, 65), 0.5)
         for corner in ("tt", "slow_hot", "fast_cold") for vdd in SUPPLY_ENDS}
RUNS = {"range_top": ("slow_hot", 15, [0]), "range_bottom": ("fast_cold", 0, [2 ** CODE_BITS - 1]), **SPANS}
BACKGROUND = {name: (lambda folder, case=case: centre_frequencies(ROOT, folder / "run", *case))
              for name, case in RUNS.items()}


def test_top_code_at_slow_hot_reaches_past_30_mhz_with_margin(background):
    fc, = background.result("range_top")
    print(f"fc at slow_hot, gcode 15, bank at its least: {fc:.2f} MHz against {HIGH_MHZ * (1 + MARGIN):.2f} MHz")
    assert fc >= HIGH_MHZ * (1 + MARGIN)


def test_bottom_code_at_fast_cold_reaches_below_20_mhz_with_margin(background):
    fc, = background.result("range_bottom")
    print(f"fc at fast_cold, gcode 0, bank at its largest: {fc:.2f} MHz against {LOW_MHZ / (1 + MARGIN):.2f} MHz")
    assert fc <= LOW_MHZ / (1 + MARGIN)


# The bank must span 1.25 times the gyrator's largest code step (one slice over the base) in fc. It spans least
# at gcode 15, where the slices that are on add the most fixed capacitance to node A. The coarser 0.5 MHz grid
# moves an interpolated fc by about 0.003 %.
@pytest.mark.parametrize("vdd", SUPPLY_ENDS)
@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_bank_spans_past_the_largest_gcode_step(root, background, corner, vdd):
    base, _ = schematic.gyrator_parameters(design.load(root / "design" / "resonator.toml"))
    least = BANK_OVER_GCODE_STEP / base
    least_fc, largest_fc = background.result(f"range_span_{corner}_{vdd:g}")
    span = least_fc / largest_fc - 1
    print(f"bank span at {corner}, {vdd:g} V, gcode 15: {largest_fc:.2f} to {least_fc:.2f} MHz, {100 * span:.2f} % "
          f"against {100 * least:.2f} %")
    assert span >= least
