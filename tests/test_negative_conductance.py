# Cross-coupled pair against a hand calculation
import re
from pathlib import Path

import pytest

from sawband import cellbench, spice

pytestmark = pytest.mark.spice
ROOT = Path(__file__).resolve().parent.parent


def probe_deck(root, code):
    """The cell bench with its own control block replaced by an operating-point probe at one qcode."""
    source = root / "build" / "bench" / "negative_conductance_cell.spice"
    assert source.is_file(), f"{source} is missing; run make decks"
    text = re.sub(r"^\.control$.*?^\.endc$", "", source.read_text(), flags=re.S | re.M)
    alters = "\n".join(f"alter vq{bit} dc = {1.8 * ((code >> bit) & 1):g}" for bit in range(4))
    device = "@m.xdut.xmcc_{}.msky130_fd_pr__nfet_01v8[{}]"
    probe = f"""
.control
set num_threads=1
{alters}
op
let gm_p = {device.format('p', 'gm')}
let gm_n = {device.format('n', 'gm')}
let gds_p = {device.format('p', 'gds')}
print gm_p gm_n gds_p
ac lin 1 100k 100k
let y = -i(vp) / (v(outp) - v(outn))
let g_lf = real(y)
print g_lf
.endc
"""
    return cellbench.deck(text.replace(".end\n", probe + ".end\n"), "tt")


BACKGROUND = {"negative_conductance_q8": lambda folder: spice.results(
    spice.run(probe_deck(ROOT, 8), folder / "run"), ["gm_p", "gm_n", "gds_p", "g_lf"])}


def test_low_frequency_conductance_is_minus_half_gm(background):
    found = background.result("negative_conductance_q8")
    gm_p, gm_n = found["gm_p"], found["gm_n"]

    # Equation 16 at low frequency: -G_n = -gm1 gm2 / (gm1 + gm2), which is -gm/2 for equal devices
    hand = -gm_p * gm_n / (gm_p + gm_n)
    print(f"gm {gm_p * 1e6:.3f} / {gm_n * 1e6:.3f} uS, gds {found['gds_p'] * 1e6:.4f} uS, "
          f"Re(Y) {found['g_lf'] * 1e6:.4f} uS, hand {hand * 1e6:.4f} uS")
    assert gm_p > 1e-6, "the pair carries no current at qcode 8"
    assert found["g_lf"] < 0, "the pair's differential conductance is not negative"
    assert found["g_lf"] == pytest.approx(hand, rel=0.05)
