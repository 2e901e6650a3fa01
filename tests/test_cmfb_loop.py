# Common-mode loops of the top, extracted, against their margin
import pytest

from sawband import cmloop, loop


# The margins come from the cmfb_loop runs that `sawband cellbench` stored
@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_both_loops_keep_60_degrees_at_the_code_extremes(cellbench_figures, corner):
    figures = cellbench_figures("cmfb_loop", corner, "extracted")
    for name, value in figures.items():
        if name.startswith(("pm_deg_", "ugf_mhz_", "cm_", "settle_ns_")):
            print(f"{corner}: {name} = {value:.3g}")
    name, margin = cmloop.worst(figures)
    print(f"{corner}: least margin {margin:.1f} degrees, loop {name}")
    assert margin >= loop.LIMIT_DEG
