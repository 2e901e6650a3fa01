# Input transconductor reverse capacitance
from pathlib import Path

import pytest

from sawband import cellbench, spice

pytestmark = pytest.mark.spice

# The cascade of two resonators at Q 30 oscillates above about 1.15 fF of reverse coupling
CRITICAL_FF = 1.15
ROOT = Path(__file__).resolve().parent.parent

DECK = """* input transconductor reverse admittance
.include {netlist}
Vdd vdd 0 1.8
Vcm cm 0 1.15
Vip inp cm 0 ac 0
Vin inn cm 0 ac 0
Vop outp cm 0 ac 0.5
Von outn cm 0 ac -0.5
Itail vdd vt 133.3u
XMr vt vt 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8
Bload vl0 0 V=0.6+1e6*(i(Vop)+i(Von))
Rf vl0 vload 1k
Cf vload 0 1
Xdut inp inn outp outn vt vload vdd 0 gm_input
.control
set num_threads=1
op
let pair_id = -i(vdd) - 133.3u
print pair_id
ac lin 1 25meg 25meg
let y12 = -i(vip) / v(outp)
let reverse_ff = -1e15 * imag(y12) / (2 * pi * 25e6)
print reverse_ff
.endc
.end
"""


def reverse_figures(folder, view):
    """Pair current and reverse capacitance of the cell from one run of the deck."""
    netlist = ROOT / "build" / view / "gm_input.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make netlists and make build/extracted/gm_input.spice"
    deck = cellbench.deck(DECK.format(netlist=netlist), "tt")
    return spice.results(spice.run(deck, folder / "run"), ["pair_id", "reverse_ff"])


BACKGROUND = {f"gm_input_{view}": (lambda folder, view=view: reverse_figures(folder, view))
              for view in ("netlist", "extracted")}


@pytest.mark.parametrize("view", ["netlist", "extracted"])
def test_neutralised_reverse_capacitance_is_below_the_cascade_limit(background, view):
    found = dict(background.result(f"gm_input_{view}"))
    # The supply feeds the reference and both loads, so a pair device carries half of the rest
    found["pair_id"] /= 2
    print(f"{view}: pair device {found['pair_id'] * 1e6:.1f} uA, "
          f"reverse capacitance of the cell {found['reverse_ff']:.3f} fF")
    assert found["pair_id"] == pytest.approx(66.7e-6, rel=0.05)
    assert abs(found["reverse_ff"]) < CRITICAL_FF
