"""Large-signal transconductance of a differential pair."""

import math

import numpy as np

MIN_POINTS = 3
ANGLES = 2048


class SwingError(ValueError):
    """A transfer curve or amplitude that the describing function can't use."""


def describing_gm(voltages, currents, amplitude, angles=ANGLES):
    """Fundamental output current over the peak of a sinusoidal input of that amplitude.

    The curve is the differential output current against the differential input
    voltage of a DC sweep, interpolated linearly between samples. The sinusoid is
    centred on zero input, so the sweep must reach -amplitude and +amplitude.
    """
    voltages, currents = _checked_curve(voltages, currents)
    amplitude = _checked_amplitude(amplitude, voltages)
    if isinstance(angles, bool) or not isinstance(angles, int) or angles < 16 or angles % 4:
        raise SwingError(f"angles must be a multiple of 4 and at least 16, not {angles!r}")

    # Take the sine term of the first harmonic over one period
    sine = np.sin(2 * np.pi * np.arange(angles) / angles)
    output = np.interp(amplitude * sine, voltages, currents)
    first = np.fft.rfft(output)[1]
    return float(-2 * first.imag / angles / amplitude)


def _checked_curve(voltages, currents):
    if voltages is None or currents is None:
        raise SwingError("the transfer curve is missing")
    voltages = _floats(voltages, "voltage")
    currents = _floats(currents, "current")
    if len(voltages) != len(currents):
        raise SwingError(f"{len(voltages)} voltages but {len(currents)} currents")
    if len(voltages) < MIN_POINTS:
        raise SwingError(f"the transfer curve has {len(voltages)} points, at least {MIN_POINTS} are needed")

    # Demand strictly rising voltages
    steps = np.diff(voltages)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        word = "repeated" if steps[index - 1] == 0 else "out of order"
        raise SwingError(f"voltage {float(voltages[index])!r} at index {index} is {word}; the sweep must rise strictly")
    return voltages, currents


def _floats(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SwingError(f"a {name} is not a number ({error})") from None
    if values.ndim != 1:
        raise SwingError(f"the {name}s are not a list of numbers")
    if not np.isfinite(values).all():
        index = int(np.argmax(~np.isfinite(values)))
        raise SwingError(f"{name} {float(values[index])!r} at index {index} is not finite")
    return values


def _checked_amplitude(amplitude, voltages):
    try:
        amplitude = float(amplitude)
    except (TypeError, ValueError):
        raise SwingError(f"amplitude {amplitude!r} is not a number") from None
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise SwingError(f"amplitude {amplitude!r} must be finite and above zero")
    if -amplitude < voltages[0] or amplitude > voltages[-1]:
        raise SwingError(f"amplitude {amplitude!r} reaches outside the sweep "
                         f"from {float(voltages[0])!r} to {float(voltages[-1])!r}")
    return amplitude
