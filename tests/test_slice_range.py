# Centre frequency range of the sliced gyrator with the top's node loads
import numpy as np
import pytest

from sawband import corners, spice

pytestmark = pytest.mark.spice

LOW_MHZ, HIGH_MHZ, MARGIN = 20.0, 30.0, 0.08
BANK_UNITS = 63
EXTRACTED = ("gm_gyrator", "cap_node_b", "cap_node_a", "gm_input", "negative_conductance")

# The cells as the top joins them, with the planned varactor bank drawn from kit varactors (63 unit pairs,
# wells on one driven node), the 0.25 pF bench load, the common-mode sense resistors with their 0.1 pF
# bypass, and ideal common-mode loops in place of the loops not built yet.
DECK = """* fc range at {corner}, gcode {code}, bank {state}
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
XVp ap well 0 sky130_fd_pr__cap_var_lvt W=5 L=0.5 m={units}
XVn an well 0 sky130_fd_pr__cap_var_lvt W=5 L=0.5 m={units}
Vwell well 0 {well}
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
.control
set num_threads=1
op
ac lin 161 10meg 50meg
let ya = -i(vap) / v(ap)
let ya_im = imag(ya)
set wr_singlescale
wrdata admittance.txt ya_im
.endc
.end
"""


def centre_frequency(root, folder, corner_name, code, accumulated):
    """fc of node A, where the imaginary part of its admittance crosses zero."""
    corner = corners.find(corner_name, root / corners.LIMITS_FILE)
    paths = [root / "build" / "extracted" / f"{cell}.spice" for cell in EXTRACTED]
    bias = root / "build" / "extracted" / "bias.spice"
    paths.append(bias if bias.is_file() else root / "build" / "netlist" / "bias.spice")
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make netlists and the extraction first", pytrace=False)
    deck = DECK.format(corner=corner_name, code=code, state="in accumulation" if accumulated else "in depletion",
                       header=corners.header(corner), includes="\n".join(f".include {path}" for path in paths),
                       vdd=corner.vdd, units=BANK_UNITS, well=0 if accumulated else corner.vdd,
                       **{f"g{bit}": (code >> bit) & 1 for bit in range(4)})
    print(f"running ngspice at {corner_name}, gcode {code}, bank {'accumulated' if accumulated else 'depleted'}")
    spice.run(deck, folder)
    data = np.loadtxt(folder / "admittance.txt")
    if data.ndim != 2 or data.shape[1] != 2 or len(data) != 161:
        pytest.fail(f"admittance.txt has shape {data.shape}, expected (161, 2)", pytrace=False)
    frequency, susceptance = data[:, 0], data[:, 1]
    crossings = np.flatnonzero(np.diff(np.sign(susceptance)) > 0)
    if len(crossings) != 1:
        pytest.fail(f"Im(Y_A) crosses zero upward {len(crossings)} times between 10 and 50 MHz", pytrace=False)
    index = crossings[0]
    return float(np.interp(0.0, susceptance[index:index + 2], frequency[index:index + 2])) / 1e6


def test_top_code_at_slow_hot_reaches_past_30_mhz_with_margin(root, tmp_path):
    fc = centre_frequency(root, tmp_path / "run", "slow_hot", 15, accumulated=False)
    print(f"fc at slow_hot, gcode 15, bank at its least: {fc:.2f} MHz against {HIGH_MHZ * (1 + MARGIN):.2f} MHz")
    assert fc >= HIGH_MHZ * (1 + MARGIN)


def test_bottom_code_at_fast_cold_reaches_below_20_mhz_with_margin(root, tmp_path):
    fc = centre_frequency(root, tmp_path / "run", "fast_cold", 0, accumulated=True)
    print(f"fc at fast_cold, gcode 0, bank at its largest: {fc:.2f} MHz against {LOW_MHZ / (1 + MARGIN):.2f} MHz")
    assert fc <= LOW_MHZ / (1 + MARGIN)
