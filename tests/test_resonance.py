# Resonator centre, Q and ring-down against RLC decks and hand calculations
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from sawband import resonance, spice
from command import sawband

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
TWO_PI = 2 * math.pi
KICK = 100e-9
GOOD_LOG = FIXTURES / "supply_example_run.log"
TRIM_LOG = FIXTURES / "trim_example_run.log"

# Element values of the decks in tests/cases
GM = 1e-3
L_TANK, C_TANK = 4.052847e-6, 10e-12
R_TANK = {"q30": 19.09859e3, "q45": 28.64789e3, "q29p9": 19.03493e3, "q30p1": 19.16226e3}
L_TRIM = {"fc_high_0p49": 4.013419e-6, "fc_low_0p51": 4.094505e-6}
R_CM, C_CM = 10e3, 50e-12
L_CODE = {0: L_TANK, 1: 2.5e-6}
C_CODE = {0: 9e-12, 1: 10e-12, 2: 16e-12}


def fc_hand(inductance, capacitance):
    return 1 / (TWO_PI * math.sqrt(inductance * capacitance))


def q_hand(resistance, inductance, capacitance):
    return resistance * math.sqrt(capacitance / inductance)


def lorentz(fc, q=45.0, points=201):
    """Sweep and H of a parallel tank of centre fc and quality q, over fc +- 10 %."""
    freq = np.linspace(0.9 * fc, 1.1 * fc, points)
    return freq, 1 / (1 + 1j * q * (freq / fc - fc / freq))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run folder of every resonance deck in tests/cases, one ngspice run each."""
    folders = {}
    for deck in sorted(CASES.glob("resonance_*.spice")):
        folder = tmp_path_factory.mktemp(deck.stem) / "run"
        print(f"running {deck.name} in {folder}")
        spice.run(deck.read_text(), folder)
        folders[deck.stem.removeprefix("resonance_")] = folder
    return folders


def ac(runs, name):
    return resonance.read_trim_ac(runs[f"ac_{name}"] / "trim_ac.data")


def tran(runs, name):
    return resonance.read_trim_tran(runs[f"tran_{name}"] / "trim_tran.data")




# Files as ngspice writes them
@pytest.mark.spice
def test_complex_vector_heads_two_columns(runs):
    path = runs["ac_q30"] / "trim_ac.data"
    assert path.read_text().splitlines()[0].split() == ["frequency", "h", "h"]
    freq, h = ac(runs, "q30")
    hand = GM / (1 / R_TANK["q30"] + 1j * TWO_PI * freq * C_TANK + 1 / (1j * TWO_PI * freq * L_TANK))
    error = np.max(np.abs(h / hand - 1))
    print(f"H of the Q 30 tank: {len(freq)} points, worst error against the hand transfer {error:.2e}")
    assert len(freq) == 401 and freq[0] == 20e6 and freq[-1] == pytest.approx(30e6)
    assert error < 1e-6


@pytest.mark.spice
def test_appended_blocks_split_at_each_header(runs):
    path = runs["tune"] / "tune.data"
    headers = [line for line in path.read_text().splitlines() if line.split()[0] == "frequency"]
    assert len(headers) == 6 and len(set(headers)) == 1
    blocks = resonance.read_blocks(path)
    joined = resonance.read_wrdata(path)
    assert [len(block["frequency"]) for block in blocks] == [401] * 6
    assert len(joined["h"]) == 6 * 401 and np.iscomplexobj(joined["h"])
    assert [(gcode, fcode) for gcode, fcode, _, _ in resonance.read_tune(path)] == [
        (0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2)]


# Centre frequency and Q against the hand calculation
@pytest.mark.spice
def test_q30_tank_by_hand(runs):
    # Hand: L C = 4.052847 uH * 10 pF = 4.052847e-17 s^2, whose root is 6.366197 ns, and 2 pi times that is
    # 40.000000 ns, so fc = 25.000 MHz. sqrt(C / L) = sqrt(2.467401e-6) = 1.570796 mS, so
    # Q = 19.09859 kOhm * 1.570796 mS = 30.000 and the -3 dB points lie fc / Q = 0.8333 MHz apart.
    assert fc_hand(L_TANK, C_TANK) == pytest.approx(25.000e6, rel=1e-5)
    assert q_hand(R_TANK["q30"], L_TANK, C_TANK) == pytest.approx(30.000, rel=1e-5)
    freq, h = ac(runs, "q30")
    fc, q = resonance.centre(freq, h), resonance.quality(freq, h)
    print(f"Q 30 tank: fc {fc / 1e6:.6f} MHz, Q {q:.4f}; hand {fc_hand(L_TANK, C_TANK) / 1e6:.6f} MHz, "
          f"{q_hand(R_TANK['q30'], L_TANK, C_TANK):.4f}")
    assert fc == pytest.approx(25.000e6, rel=1e-3)
    assert q == pytest.approx(30.000, rel=0.01)


@pytest.mark.spice
@pytest.mark.parametrize("name", ["q30", "q45"])
def test_tank_centre_and_q(runs, name):
    fc, q = fc_hand(L_TANK, C_TANK), q_hand(R_TANK[name], L_TANK, C_TANK)
    freq, h = ac(runs, name)
    measured_fc, measured_q = resonance.centre(freq, h), resonance.quality(freq, h)
    print(f"{name}: fc {measured_fc / 1e6:.6f} MHz, Q {measured_q:.4f}; hand {fc / 1e6:.6f} MHz, {q:.4f}")
    assert measured_fc == pytest.approx(fc, rel=1e-3)
    assert measured_q == pytest.approx(q, rel=0.01)


@pytest.mark.spice
def test_inverting_twin_reads_the_same_positive_q(runs):
    freq, h = ac(runs, "q30_inverting")
    fc, q = resonance.centre(freq, h), resonance.quality(freq, h)
    print(f"inverting Q 30 tank: fc {fc / 1e6:.6f} MHz, Q {q:.4f}")
    assert fc == pytest.approx(fc_hand(L_TANK, C_TANK), rel=1e-3)
    assert q == pytest.approx(q_hand(R_TANK["q30"], L_TANK, C_TANK), rel=0.01)

    # The wrapped phase jumps up by 2 pi across fc, which would read this stable tank as unstable
    i = int(np.searchsorted(freq, fc))
    wrapped = np.angle(h)
    assert wrapped[i] - wrapped[i - 1] > math.pi
    assert np.unwrap(wrapped)[i] < np.unwrap(wrapped)[i - 1]


@pytest.mark.spice
@pytest.mark.parametrize("name", ["q30_unstable", "q30_unstable_inverting"])
def test_unstable_twin_reads_a_negative_q(runs, name):
    freq, h = ac(runs, name)
    fc, q = resonance.centre(freq, h), resonance.quality(freq, h)
    print(f"{name}: fc {fc / 1e6:.6f} MHz, Q {q:.4f}")
    assert fc == pytest.approx(fc_hand(L_TANK, C_TANK), rel=1e-3)
    assert q == pytest.approx(-q_hand(R_TANK["q30"], L_TANK, C_TANK), rel=0.01)


@pytest.mark.spice
def test_band_edge_outside_the_sweep_fails(tmp_path):
    text = (CASES / "resonance_ac_q45.spice").read_text().replace("ac lin 401 20meg 30meg", "ac lin 201 24.8meg 30meg")
    spice.run(text, tmp_path / "run")
    freq, h = resonance.read_trim_ac(tmp_path / "run" / "trim_ac.data")
    assert resonance.centre(freq, h) == pytest.approx(fc_hand(L_TANK, C_TANK), rel=1e-3)
    with pytest.raises(resonance.ResonanceError, match="lower -3 dB point lies below the sweep"):
        resonance.quality(freq, h)

    # Cut the closed form short above the peak
    freq = np.linspace(24.0e6, 25.2e6, 121)
    h = 1 / (1 + 1j * 45 * (freq / 25e6 - 25e6 / freq))
    with pytest.raises(resonance.ResonanceError, match="upper -3 dB point lies above the sweep"):
        resonance.quality(freq, h)


def test_no_crossing_fails():
    freq, h = lorentz(25e6)
    with pytest.raises(resonance.ResonanceError, match="does not cross zero"):
        resonance.centre(freq, 1j * np.abs(h))


def test_synthetic_tank_by_its_closed_form():
    for fc, q in ((20.3e6, 30.0), (29.7e6, 45.0)):
        freq, h = lorentz(fc, q)
        assert resonance.centre(freq, h) == pytest.approx(fc, rel=1e-6)
        assert resonance.quality(freq, h) == pytest.approx(q, rel=1e-3)
        assert resonance.quality(freq, -np.conj(h)) == pytest.approx(-q, rel=1e-3)


# Ring-down
@pytest.mark.spice
@pytest.mark.parametrize("name, resistance, run_us", [
    ("q30_2us", R_TANK["q30"], 2.0), ("q30_3p5us", R_TANK["q30"], 3.5),
    ("q45_2us", R_TANK["q45"], 2.0), ("q45_3p5us", R_TANK["q45"], 3.5)])
def test_ring_down_against_the_envelope(runs, name, resistance, run_us):
    # Hand: the tank's envelope falls as exp(-pi fc t / Q) = exp(-t / (2 R C)), and the largest deviation over
    # the last 1 us is at its start, run - 1 us after the kick
    rate = math.pi * fc_hand(L_TANK, C_TANK) / q_hand(resistance, L_TANK, C_TANK) * 1e-6
    assert rate == pytest.approx(1e-6 / (2 * resistance * C_TANK), rel=1e-5)
    ratio = math.exp(-rate * (run_us - 1))
    time, vd, vc = tran(runs, name)
    measured_ratio, measured_rate = resonance.envelope(time, vd, KICK)
    print(f"{name}: ring ratio {measured_ratio:.5f}, hand {ratio:.5f}; decay {measured_rate:.4f} /us, "
          f"hand {rate:.4f} /us")
    assert measured_ratio == pytest.approx(ratio, rel=0.10)
    assert measured_rate == pytest.approx(rate, rel=0.03)

    # The RC common mode decays without ringing, at 1 / (R C) = 2 /us
    cm_ratio, cm_rate = resonance.envelope(time, vc, KICK)
    print(f"{name}: common mode ring ratio {cm_ratio:.5f}, decay {cm_rate:.4f} /us")
    assert cm_rate == pytest.approx(1e-6 / (R_CM * C_CM), rel=0.03)
    assert cm_ratio == pytest.approx(math.exp(-2.0 * (run_us - 1)), rel=0.10)


@pytest.mark.spice
def test_q45_reads_below_0p05_only_on_the_long_run(runs):
    # Hand: exp(-1.7453 * 2.5) = 0.0127 after 3.5 us, and exp(-1.7453) = 0.175 after 2 us
    long_ratio, _ = resonance.envelope(*tran(runs, "q45_3p5us")[:2], KICK)
    short_ratio, _ = resonance.envelope(*tran(runs, "q45_2us")[:2], KICK)
    print(f"Q 45 ring ratio: {long_ratio:.4f} over 3.5 us, {short_ratio:.4f} over 2 us")
    assert long_ratio < 0.05
    assert short_ratio == pytest.approx(0.175, rel=0.05)


@pytest.mark.spice
def test_trim_refuses_a_run_of_2us(runs):
    with pytest.raises(resonance.ResonanceError, match="short of the 3.5 us needed"):
        resonance.trim_figures(runs["ac_q45"] / "trim_ac.data", runs["tran_q45_2us"] / "trim_tran.data", KICK)


@pytest.mark.spice
def test_differential_and_common_mode_envelopes_stay_apart(runs):
    both, differential, common = (resonance.read_trim_tran(runs[f"pair_{name}"] / "trim_tran.data")
                                  for name in ("both", "differential", "common_mode"))
    time, vd, vc = both
    ratio, rate = resonance.envelope(time, vd, KICK)
    cm_ratio, cm_rate = resonance.envelope(time, vc, KICK)
    alone_ratio, alone_rate = resonance.envelope(differential[0], differential[1], KICK)
    cm_alone_ratio, cm_alone_rate = resonance.envelope(common[0], common[2], KICK)
    print(f"pair, differential: ring ratio {ratio:.5f} against {alone_ratio:.5f} alone, decay {rate:.4f} "
          f"against {alone_rate:.4f} /us")
    print(f"pair, common mode: ring ratio {cm_ratio:.5f} against {cm_alone_ratio:.5f} alone, decay {cm_rate:.4f} "
          f"against {cm_alone_rate:.4f} /us")
    assert ratio == pytest.approx(alone_ratio, rel=0.05) and rate == pytest.approx(alone_rate, rel=0.05)
    assert cm_ratio == pytest.approx(cm_alone_ratio, rel=0.05) and cm_rate == pytest.approx(cm_alone_rate, rel=0.05)

    # Hand: differential 25 MHz at Q 30 decays at pi 25 MHz / 30 = 2.618 /us, common mode 3 MHz at Q 5 at 1.885 /us
    assert rate == pytest.approx(math.pi * 25e6 / 30 * 1e-6, rel=0.03)
    assert cm_rate == pytest.approx(math.pi * 3e6 / 5 * 1e-6, rel=0.03)

    # The common-mode kick is the larger one, and still leaves vd alone
    assert np.max(resonance.deviation(time, vc, KICK)) > 2 * np.max(resonance.deviation(time, vd, KICK))


def test_fast_decay_is_read_from_the_ratio():
    # A 10 ns decay falls below the numerical floor within the first block
    time = np.linspace(0, 3.6e-6, 3601)
    trace = np.where(time >= KICK, np.exp(-(time - KICK) / 10e-9), 0.0)
    ratio, rate = resonance.envelope(time, trace, KICK)
    print(f"10 ns decay: ring ratio {ratio:.3g}, decay {rate:.4f} /us")
    assert ratio < resonance.FLOOR
    assert rate == pytest.approx(-math.log(resonance.FLOOR) / 2.5, rel=1e-9)


def test_slow_decay_and_growth_by_their_closed_form():
    time = np.linspace(0, 3.6e-6, 3601)
    for rate in (0.3, -0.8):
        trace = np.where(time >= KICK, np.exp(-rate * (time - KICK) * 1e6) * np.cos(TWO_PI * 25e6 * time), 0.0)
        measured_ratio, measured_rate = resonance.envelope(time, trace + 0.9, KICK)
        assert measured_rate == pytest.approx(rate, rel=0.01)
        assert (measured_ratio < 1) is (rate > 0)


def test_kick_without_a_baseline_or_response_fails():
    time = np.linspace(0, 3.6e-6, 3601)
    with pytest.raises(resonance.ResonanceError, match="20 ns before it"):
        resonance.deviation(time, np.zeros_like(time), 10e-9)
    with pytest.raises(resonance.ResonanceError, match="no response"):
        resonance.envelope(time, np.full_like(time, 0.9), KICK)
    with pytest.raises(resonance.ResonanceError, match="within 1 us"):
        resonance.ring_ratio(time, np.ones_like(time), 2.7e-6)


# Tuning range
def ladder(low, high, pct):
    """fc values from low rising by pct a step, up to high (MHz in, Hz out)."""
    count = int(math.floor(math.log(high / low) / math.log(1 + pct / 100))) + 1
    return [low * 1e6 * (1 + pct / 100) ** k for k in range(count)]


def blocks_of(values):
    """Tune blocks of closed-form tanks at the given centre frequencies, one fcode each."""
    return [(0, fcode, *lorentz(fc)) for fcode, fc in enumerate(values)]


@pytest.mark.parametrize("step_pct", [0.99, 1.01])
def test_step_just_either_side_of_1_pct(step_pct):
    lower = ladder(19.95, 25.0, 0.5)
    values = lower + [fc * (1 + step_pct / 100) for fc in ladder(lower[-1] / 1e6, 30.5, 0.5)]
    tune = resonance.tune_figures(blocks_of(values))
    print(f"{len(values)} codes with one step of {step_pct} %: step_max_pct {tune.step_max_pct:.5f} between "
          f"{tune.step_mhz[0]:.4f} and {tune.step_mhz[1]:.4f} MHz")
    assert tune.step_max_pct == pytest.approx(step_pct, abs=1e-4)
    assert tune.step_mhz == (pytest.approx(lower[-1] / 1e6), pytest.approx(lower[-1] / 1e6 * (1 + step_pct / 100)))
    assert tune.fc_min_mhz == pytest.approx(19.95, rel=1e-6)
    assert tune.fc_max_mhz == pytest.approx(values[-1] / 1e6, rel=1e-6)


def test_gap_that_straddles_20_mhz_counts():
    # Hand: 19 to 20.4 MHz is 7.37 %, above every 3 % step and the 6.6 % gap from 29.09 to 31 MHz. The 26.7 %
    # from 15 to 19 MHz and the 29 % from 31 to 40 MHz lie outside the band.
    values = [15e6, 19e6] + ladder(20.4, 29.9, 3.0) + [31e6, 40e6]
    step, low, high = resonance.band_steps(values)
    print(f"gap below 20 MHz: {step:.4f} % from {low / 1e6:g} to {high / 1e6:g} MHz")
    assert step == pytest.approx(1.4 / 19 * 100, rel=1e-9)
    assert (low, high) == (19e6, pytest.approx(20.4e6))


def test_gap_that_straddles_30_mhz_counts():
    # Hand: the ladder ends at 20.1 * 1.02^19 = 29.317 MHz, 7.45 % short of 31.5 MHz
    values = [19.9e6] + ladder(20.1, 29.5, 2.0) + [31.5e6, 40e6]
    step, low, high = resonance.band_steps(values)
    print(f"gap above 30 MHz: {step:.4f} % from {low / 1e6:.4f} to {high / 1e6:g} MHz")
    assert low == pytest.approx(20.1e6 * 1.02 ** 19)
    assert step == pytest.approx((31.5 / (20.1 * 1.02 ** 19) - 1) * 100, rel=1e-9)
    assert high == 31.5e6


@pytest.mark.parametrize("edge_value, step", [
    (19.99e6, (20.5 / 19.99 - 1) * 100), (20.01e6, (20.01 / 15 - 1) * 100)])
def test_value_just_either_side_of_20_mhz(edge_value, step):
    values = [15e6, edge_value] + ladder(20.5, 30.5, 1.0)
    assert resonance.band_steps(values)[0] == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("edge_value, step", [
    (29.99e6, (40 / 29.99 - 1) * 100), (30.01e6, (30.01 / (20 * 1.01 ** 39) - 1) * 100)])
def test_value_just_either_side_of_30_mhz(edge_value, step):
    # Hand: below 30 MHz the last value leaves the gap to 40 MHz open. Above it that gap lies outside the band,
    # and the largest step is 1.79 % from the ladder's top (20 * 1.01^39 = 29.482 MHz) to 30.01 MHz. The ladder
    # starts at 20 MHz exactly, so 19.5 to 20 MHz lies outside the band too.
    values = [19.5e6] + ladder(20.0, 29.5, 1.0) + [edge_value, 40e6]
    result = resonance.band_steps(values)[0]
    print(f"value at {edge_value / 1e6:g} MHz: step_max_pct {result:.4f}")
    assert result == pytest.approx(step, rel=1e-9)


def test_min_max_and_largest_step_in_both_orders():
    # Hand: the 5 % step sits first in one list and last in the other, and fc runs from 19.5 to 31 MHz
    first = [19.5e6, 19.5e6 * 1.05] + ladder(19.5 * 1.05 * 1.01, 31.0, 1.0)
    last = ladder(19.5, 29.6, 1.0)
    last += [last[-1] * 1.05]
    for values in (first, last):
        for ordered in (values, values[::-1]):
            tune = resonance.tune_figures(blocks_of(ordered))
            print(f"fc {tune.fc_min_mhz:.4f} to {tune.fc_max_mhz:.4f} MHz, step_max_pct {tune.step_max_pct:.4f}")
            assert tune.fc_min_mhz == pytest.approx(min(values) / 1e6, rel=1e-6)
            assert tune.fc_max_mhz == pytest.approx(max(values) / 1e6, rel=1e-6)
            assert tune.step_max_pct == pytest.approx(5.0, abs=1e-4)
    assert resonance.tune_figures(blocks_of(first)).step_mhz[0] == pytest.approx(19.5, rel=1e-6)
    assert resonance.tune_figures(blocks_of(last)).step_mhz[1] == pytest.approx(max(last) / 1e6, rel=1e-6)


def test_tuning_that_gives_no_step_fails():
    with pytest.raises(resonance.ResonanceError, match="fewer than two"):
        resonance.band_steps([15e6, 18e6])
    with pytest.raises(resonance.ResonanceError, match="fewer than two"):
        resonance.band_steps([31e6, 35e6])
    with pytest.raises(resonance.ResonanceError, match="no tuning sweep"):
        resonance.tune_figures([])
    with pytest.raises(resonance.ResonanceError, match="swept twice"):
        resonance.tune_figures(blocks_of([20e6, 25e6])[:1] * 2)
    freq, h = lorentz(25e6)
    with pytest.raises(resonance.ResonanceError, match="gcode 3, fcode 7: Im"):
        resonance.tune_figures([(3, 7, freq, 1j * np.abs(h))])


@pytest.mark.spice
def test_tune_deck_against_the_hand_centres(runs):
    tune = resonance.tune_figures(resonance.read_tune(runs["tune"] / "tune.data"))
    for (gcode, fcode), fc in sorted(tune.fc_by_code.items()):
        hand = fc_hand(L_CODE[gcode], C_CODE[fcode])
        print(f"gcode {gcode}, fcode {fcode}: fc {fc / 1e6:.5f} MHz, hand {hand / 1e6:.5f} MHz")
        assert fc == pytest.approx(hand, rel=1e-3)

    # Hand: fc runs from 19.764 (4.05 uH, 16 pF) to 33.553 MHz (2.5 uH, 9 pF), and the largest step is the gap
    # from 19.764 to 25.000 MHz (26.49 %); 31.831 to 33.553 MHz lies above the first value past 30 MHz
    assert tune.fc_min_mhz == pytest.approx(19.764236, rel=1e-3)
    assert tune.fc_max_mhz == pytest.approx(33.552808, rel=1e-3)
    assert tune.step_max_pct == pytest.approx((25.000001 / 19.764236 - 1) * 100, abs=0.05)
    assert tune.step_mhz == (pytest.approx(19.764236, rel=1e-3), pytest.approx(25.000001, rel=1e-3))


@pytest.mark.spice
def test_tune_command_prints_the_figures(runs):
    # Take the supply example's operating point, with the sign count that the tune bench prints
    (runs["tune"] / "run.log").write_text(GOOD_LOG.read_text() + "search_flips = 0.0000000000e+00\n")
    env = {**os.environ, "SIGNOFF_DIR": str(runs["tune"])}
    code, out, _ = sawband("measure", "tune", env=env)
    figures = resonance.tune_figures(resonance.read_tune(runs["tune"] / "tune.data")).figures()
    assert code == 0
    assert out.splitlines() == [f"{name} = {value:.6g}" for name, value in figures.items()]
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["fc_min_mhz", "fc_max_mhz", "step_max_pct"]


def with_node_b(source, target, column="vd"):
    """Copy a trim transient file with a node-B common-mode column vcb, taken from another of its columns."""
    lines = source.read_text().splitlines()
    names = lines[0].split()
    index = names.index(column)
    rows = [lines[0] + "  vcb"] + [line + "  " + line.split()[index] for line in lines[1:]]
    target.write_text("\n".join(rows) + "\n")


# Trim figures
def trim(runs, ac_name="q45", tran_name="q45_3p5us"):
    return resonance.trim_figures(runs[f"ac_{ac_name}"] / "trim_ac.data", runs[f"tran_{tran_name}"] / "trim_tran.data",
                                  KICK)


@pytest.mark.spice
def test_trim_of_a_good_tank_is_tuned(runs):
    result = trim(runs)
    print(f"good tank: {result.figures()}")
    assert result.tuned and result.figures()["tuned"] == 1
    assert abs(result.fc_error_pct) < 0.01
    assert result.q == pytest.approx(45.0, rel=0.01)
    assert result.ring_ratio < 0.05 and result.cm_ring_ratio < 0.05
    assert result.decay_per_us == pytest.approx(1.7453, rel=0.03)
    assert result.cm_decay_per_us == pytest.approx(2.0, rel=0.03)


@pytest.mark.spice
@pytest.mark.parametrize("ac_name, hand_error, hand_q", [
    ("fc_high_0p49", 0.49, None), ("q30p1", 0.0, 30.1)])
def test_trim_just_inside_the_limits_is_tuned(runs, ac_name, hand_error, hand_q):
    result = trim(runs, ac_name)
    print(f"{ac_name}: fc error {result.fc_error_pct:+.4f} %, Q {result.q:.3f}, tuned {int(result.tuned)}")
    assert result.fc_error_pct == pytest.approx(hand_error, abs=0.002)
    if hand_q is not None:
        assert result.q == pytest.approx(hand_q, abs=0.02)
    assert result.tuned


@pytest.mark.spice
def test_fc_error_of_0p51_pct_is_not_tuned(runs):
    # Hand: 4.094505 uH and 10 pF give 24.8725 MHz, 0.51 % under 25 MHz; the figure is the magnitude
    hand = (fc_hand(L_TRIM["fc_low_0p51"], C_TANK) / 25e6 - 1) * 100
    assert hand == pytest.approx(-0.51, abs=1e-4)
    result = trim(runs, "fc_low_0p51")
    print(f"fc 0.51 % low: fc error {result.fc_error_pct:+.4f} %, printed {result.figures()['fc_error_pct']:.4f}")
    assert result.fc_error_pct == pytest.approx(hand, abs=0.002)
    assert result.figures()["fc_error_pct"] == pytest.approx(-hand, abs=0.002)
    assert not result.tuned and result.figures()["tuned"] == 0


@pytest.mark.spice
def test_q_of_29p9_is_not_tuned(runs):
    result = trim(runs, "q29p9")
    print(f"Q 29.9: Q {result.q:.3f}, tuned {int(result.tuned)}")
    assert result.q == pytest.approx(q_hand(R_TANK["q29p9"], L_TANK, C_TANK), abs=0.02)
    assert not result.tuned


@pytest.mark.spice
def test_unstable_tank_is_not_tuned(runs):
    result = trim(runs, "q30_unstable")
    assert result.q == pytest.approx(-30.0, rel=0.01)
    assert not result.tuned


@pytest.mark.spice
@pytest.mark.parametrize("tran_name", ["growing", "cm_growing"])
def test_growing_envelope_is_not_tuned(runs, tran_name):
    result = trim(runs, tran_name=tran_name)
    print(f"{tran_name}: {result.figures()}")
    rate, ratio = ((result.decay_per_us, result.ring_ratio) if tran_name == "growing"
                   else (result.cm_decay_per_us, result.cm_ring_ratio))
    assert rate < 0 and ratio == pytest.approx(1.0)
    assert not result.tuned


@pytest.mark.spice
def test_trim_command_prints_the_figures(runs, tmp_path):
    shutil.copy(runs["ac_q45"] / "trim_ac.data", tmp_path)
    with_node_b(runs["tran_q45_3p5us"] / "trim_tran.data", tmp_path / "trim_tran.data", "vc")
    shutil.copy(TRIM_LOG, tmp_path / "run.log")
    code, out, _ = sawband("measure", "trim", "--dir", str(tmp_path), "--kick", "100e-9")
    figures = trim(runs).figures()
    assert code == 0
    assert out.splitlines() == [f"{name} = {value:.6g}" for name, value in figures.items()]
    assert spice.results(out, list(figures)) == pytest.approx(figures, rel=1e-5)
    assert [line.split(" = ")[0] for line in out.splitlines()] == [
        "fc_error_pct", "q", "ring_ratio", "cm_ring_ratio", "decay_per_us", "cm_decay_per_us", "tuned"]


# Files that give no figure
FAULTS = ["missing", "empty", "garbled", "nan", "ragged"]
MESSAGES = {"missing": "no result file", "empty": "is empty", "garbled": "not a number", "nan": "not finite",
            "ragged": "columns, not"}


def spoil(source, target, fault):
    """Copy a result file with one fault in it."""
    if fault == "missing":
        return
    lines = source.read_text().splitlines()
    fields = lines[5].split()
    if fault == "garbled":
        fields[1] = "1.2.3e"
    elif fault == "nan":
        fields[1] = "nan"
    elif fault == "ragged":
        fields = fields[:-1]
    lines[5] = " " + "  ".join(fields)
    target.write_text("" if fault == "empty" else "\n".join(lines) + "\n")


@pytest.fixture
def result_files(runs, tmp_path):
    """A folder with good tune and trim files and a bench log, as the benches leave them."""
    shutil.copy(runs["tune"] / "tune.data", tmp_path)
    shutil.copy(TRIM_LOG, tmp_path / "run.log")
    shutil.copy(runs["ac_q45"] / "trim_ac.data", tmp_path)
    with_node_b(runs["tran_q45_3p5us"] / "trim_tran.data", tmp_path / "trim_tran.data", "vc")
    return tmp_path


@pytest.mark.spice
@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("name", ["tune.data", "trim_ac.data", "trim_tran.data"])
def test_bad_file_fails_reader_and_command(result_files, name, fault):
    path = result_files / name
    good = result_files / "good.data"
    path.rename(good)
    spoil(good, path, fault)
    with pytest.raises(resonance.ResonanceError, match=MESSAGES[fault]):
        resonance.read_blocks(path)
    bench = "tune" if name == "tune.data" else "trim"
    code, out, err = sawband("measure", bench, "--dir", str(result_files),
                             *(["--kick", "100e-9"] if bench == "trim" else []))
    assert code != 0 and out == ""
    assert MESSAGES[fault] in err and str(path) in err


@pytest.mark.spice
def test_command_refuses_figures_it_cannot_give(runs, result_files):
    # Cut the sweep below the lower -3 dB point
    path = result_files / "trim_ac.data"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + [line for line in lines[1:] if float(line.split()[0]) > 24.9e6]) + "\n")
    code, _, err = sawband("measure", "trim", "--dir", str(result_files), "--kick", "100e-9")
    assert code != 0 and "lower -3 dB point" in err

    # Fold Im(H) onto one sign, so that it never crosses zero
    lines = (runs["ac_q45"] / "trim_ac.data").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    path.write_text(lines[0] + "\n" + "\n".join(f"{f} {re} {abs(float(im)) + 1e-9:.8e}" for f, re, im in rows) + "\n")
    code, _, err = sawband("measure", "trim", "--dir", str(result_files), "--kick", "100e-9")
    assert code != 0 and "does not cross zero" in err

    # Take the 2 us run
    shutil.copy(runs["ac_q45"] / "trim_ac.data", result_files)
    with_node_b(runs["tran_q45_2us"] / "trim_tran.data", result_files / "trim_tran.data", "vc")
    code, _, err = sawband("measure", "trim", "--dir", str(result_files), "--kick", "100e-9")
    assert code != 0 and "short of the 3.5 us" in err

    # Leave out the kick time, or give tune one
    code, _, err = sawband("measure", "trim", "--dir", str(result_files))
    assert code != 0 and "--kick" in err
    code, _, err = sawband("measure", "tune", "--dir", str(result_files), "--kick", "100e-9")
    assert code != 0 and "no kick" in err
    code, _, err = sawband("measure", "tune", "--dir", str(result_files / "absent"))
    assert code != 0 and "no bench log" in err
    (result_files / "tune.data").unlink()
    code, _, err = sawband("measure", "tune", "--dir", str(result_files))
    assert code != 0 and "no result file" in err


def test_headers_that_do_not_agree_fail(tmp_path):
    path = tmp_path / "x.data"
    cases = {
        " frequency h h\n 1 2 3\n frequency g g\n 1 2 3\n": "header reads",
        " frequency h h\n 1 2 3\n frequency h h\n": "no rows",
        " 1 2 3\n": "before any header",
        " frequency h h h\n 1 2 3 4\n": "more than two columns",
        " frequency h g h\n 1 2 3 4\n": "two vectors",
    }
    for text, message in cases.items():
        path.write_text(text)
        with pytest.raises(resonance.ResonanceError, match=message):
            resonance.read_blocks(path)
    path.write_text(" frequency h\n" + "".join(f" {k}e6 1\n" for k in range(1, 8)))
    with pytest.raises(resonance.ResonanceError, match="real, not the complex"):
        resonance.read_trim_ac(path)
    path.write_text(" frequency gcol fcol h h\n 1 0 0.5 1 0\n")
    with pytest.raises(resonance.ResonanceError, match="whole number"):
        resonance.read_tune(path)


# Node B's common mode and the operating point at the trimmed codes
@pytest.mark.spice
def test_worst_common_mode_is_reported_in_both_orders(runs, tmp_path):
    # vcb is given the differential trace, which rings down faster than the common mode of the pair deck
    source = runs["pair_both"] / "trim_tran.data"
    with_node_b(source, tmp_path / "trim_tran.data", "vd")
    ac = runs["ac_q45"] / "trim_ac.data"
    one = resonance.trim_figures(ac, tmp_path / "trim_tran.data", KICK, common=("vc", "vcb"))
    other = resonance.trim_figures(ac, tmp_path / "trim_tran.data", KICK, common=("vcb", "vc"))
    alone = resonance.trim_figures(ac, source, KICK)
    slow = resonance.trim_figures(ac, tmp_path / "trim_tran.data", KICK, common=("vcb",))
    assert one == other
    assert one.cm_ring_ratio == max(alone.cm_ring_ratio, slow.cm_ring_ratio)
    assert one.cm_decay_per_us == min(alone.cm_decay_per_us, slow.cm_decay_per_us)
    assert slow.cm_ring_ratio != alone.cm_ring_ratio


@pytest.mark.spice
def test_ringing_before_the_kick_counts(runs):
    # A trace that already swings before the kick reads at least its swing there against the kick's peak
    time, vd, vc = resonance.read_trim_tran(runs["tran_q45_3p5us"] / "trim_tran.data")
    quiet = resonance.ring_ratio(time, resonance.deviation(time, vc, KICK), KICK)
    swinging = vc + 0.2 * np.max(np.abs(vc - vc[0])) * np.sin(2 * np.pi * 3e6 * time) * (time < KICK)
    ratio = resonance.ring_ratio(time, resonance.deviation(time, swinging, KICK), KICK)
    assert ratio > quiet
    assert ratio > 0.05


@pytest.mark.spice
@pytest.mark.parametrize("name, value", [("final_cm_a_mv", "3.100000e+01"), ("final_vload_b_v", "9.000000e-02")])
def test_trim_command_refuses_a_false_final_operating_point(result_files, name, value):
    log = result_files / "run.log"
    lines = [f"{name} = {value}" if line.startswith(name + " ") else line for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")
    code, _, err = sawband("measure", "trim", "--dir", str(result_files), "--kick", "100e-9")
    assert code != 0
    assert "operating point" in err or "sits" in err


@pytest.mark.spice
def test_trim_command_refuses_a_log_without_the_final_operating_point(result_files):
    shutil.copy(GOOD_LOG, result_files / "run.log")
    code, _, err = sawband("measure", "trim", "--dir", str(result_files), "--kick", "100e-9")
    assert code != 0
    assert "final_" in err


@pytest.mark.spice
@pytest.mark.parametrize("flips", ["1.0000000000e+00", None])
def test_trim_command_refuses_a_search_through_a_false_operating_point(result_files, flips):
    log = result_files / "run.log"
    lines = [line for line in log.read_text().splitlines() if not line.startswith("search_flips ")]
    if flips is not None:
        lines.append(f"search_flips = {flips}")
    log.write_text("\n".join(lines) + "\n")
    code, _, err = sawband("measure", "trim", "--dir", str(result_files), "--kick", "100e-9")
    assert code != 0
    assert ("false operating point" if flips else "search_flips") in err


@pytest.mark.spice
@pytest.mark.parametrize("flips", ["2.0000000000e+00", None])
def test_tune_command_refuses_a_false_operating_point_in_its_sweep(runs, flips):
    text = GOOD_LOG.read_text() + (f"search_flips = {flips}\n" if flips else "")
    (runs["tune"] / "run.log").write_text(text)
    env = {**os.environ, "SIGNOFF_DIR": str(runs["tune"])}
    code, _, err = sawband("measure", "tune", env=env)
    assert code != 0
    assert ("false operating point" if flips else "search_flips") in err
