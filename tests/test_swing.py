"""Describing-function transconductance."""

import math

import pytest

from sawband.swing import SwingError, describing_gm

STEP = 0.002


def sweep(function, start=-0.3, stop=0.3):
    count = round((stop - start) / STEP)
    voltages = [round(start + STEP * index, 12) for index in range(count + 1)]
    return voltages, [function(voltage) for voltage in voltages]


def test_cubic_matches_hand_result():
    g1, g3 = 340e-6, 4.533e-3
    voltages, currents = sweep(lambda v: g1 * v - g3 * v ** 3)

    # a factor of 2 in the cubic term moves these by 1.2 % or more
    for amplitude in (0.05, 0.1, 0.2):
        expected = g1 - 0.75 * g3 * amplitude ** 2
        found = describing_gm(voltages, currents, amplitude)
        print(f"cubic A {amplitude * 1e3:.0f} mV: Gm {found * 1e6:.3f} uS, hand {expected * 1e6:.3f} uS")
        assert found == pytest.approx(expected, rel=2e-4)


def test_linear_with_offset():
    voltages, currents = sweep(lambda v: 250e-6 * v + 3e-6)
    for amplitude in (STEP, 0.1, 0.3):
        assert describing_gm(voltages, currents, amplitude) == pytest.approx(250e-6, rel=1e-9)


def test_amplitude_at_end_of_sweep():
    voltages, currents = sweep(lambda v: 100e-6 * v, start=-0.2, stop=0.3)

    # the shorter side sets the limit
    assert describing_gm(voltages, currents, 0.2) == pytest.approx(100e-6, rel=1e-9)
    with pytest.raises(SwingError, match="outside the sweep"):
        describing_gm(voltages, currents, 0.2 * (1 + 1e-6))

    voltages, currents = sweep(lambda v: 100e-6 * v, start=-0.3, stop=0.2)
    assert describing_gm(voltages, currents, 0.2) == pytest.approx(100e-6, rel=1e-9)
    with pytest.raises(SwingError, match="outside the sweep"):
        describing_gm(voltages, currents, 0.2 * (1 + 1e-6))


@pytest.mark.parametrize("amplitude", [0, -0.1, math.nan, math.inf, "large", None])
def test_bad_amplitude_fails(amplitude):
    voltages, currents = sweep(lambda v: v)
    with pytest.raises(SwingError):
        describing_gm(voltages, currents, amplitude)


@pytest.mark.parametrize("voltages, currents, message", [
    ([-0.1, 0.1, 0.0, 0.2], [0, 0, 0, 0], "out of order"),
    ([-0.1, 0.0, 0.0, 0.1], [0, 0, 0, 0], "repeated"),
    ([-0.1, 0.0, 0.1], [0, math.nan, 0], "not finite"),
    ([-0.1, 0.0, math.inf], [0, 0, 0], "not finite"),
    ([-0.1, 0.0, 0.1], [0, "0.0.1", 0], "not a number"),
    ([-0.1, 0.0, 0.1], [0, 0], "3 voltages but 2 currents"),
    ([-0.1, 0.1], [0, 0], "at least 3"),
    ([], [], "at least 3"),
    (None, [0, 0, 0], "missing"),
    ([-0.1, 0.0, 0.1], None, "missing"),
])
def test_garbled_or_missing_curve_fails(voltages, currents, message):
    with pytest.raises(SwingError, match=message):
        describing_gm(voltages, currents, 0.05)


@pytest.mark.parametrize("angles", [12, 18, 16.0, True, "2048"])
def test_bad_angle_count_fails(angles):
    voltages, currents = sweep(lambda v: v)
    with pytest.raises(SwingError, match="angles must be"):
        describing_gm(voltages, currents, 0.1, angles=angles)


def test_curve_that_is_not_a_list_fails():
    with pytest.raises(SwingError, match="not a list"):
        describing_gm(0.1, [0, 0, 0], 0.05)
