"""Resonator centre, Q and ring-down."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, minimize_scalar

TARGET_HZ = 25e6
BAND_HZ = (20e6, 30e6)
FC_LIMIT_PCT = 0.5
Q_LIMIT = 30.0
MIN_RUN = 3.5e-6
BASELINE = 20e-9
QUIET = 0.4e-6
TAIL = 1e-6
BLOCK = 0.1e-6
FLOOR = 1e-4
MIN_BLOCKS = 3
MIN_POINTS = 5
RESOLUTION = 1e-9
FILES = {"tune": ("tune.data",), "trim": ("trim_ac.data", "trim_tran.data")}

# Let a run that ends exactly 3.5 us after the kick pass, though it may read a hair short in floating point
SLACK = 1e-9


class ResonanceError(Exception):
    """A resonator result that is missing, garbled or can't give a figure."""


@dataclass(frozen=True)
class Tune:
    """Centre frequency of every code pair and the band figures of the tuning range."""

    fc_by_code: dict
    fc_min_mhz: float
    fc_max_mhz: float
    step_max_pct: float
    step_mhz: tuple

    def figures(self):
        return {"fc_min_mhz": self.fc_min_mhz, "fc_max_mhz": self.fc_max_mhz, "step_max_pct": self.step_max_pct}


@dataclass(frozen=True)
class Trim:
    """Centre, Q and ring-down of a trimmed resonator; fc_error_pct keeps its sign."""

    fc_hz: float
    fc_error_pct: float
    q: float
    ring_ratio: float
    cm_ring_ratio: float
    decay_per_us: float
    cm_decay_per_us: float
    tuned: bool

    def figures(self):
        return {"fc_error_pct": abs(self.fc_error_pct), "q": self.q, "ring_ratio": self.ring_ratio,
                "cm_ring_ratio": self.cm_ring_ratio, "decay_per_us": self.decay_per_us,
                "cm_decay_per_us": self.cm_decay_per_us, "tuned": int(self.tuned)}


# Result files
def read_blocks(path):
    """Every block of a wrdata file, each a dict of vector name -> array; a header line starts a block."""
    path = Path(path)
    if not path.is_file():
        raise ResonanceError(f"no result file {path}")
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # Start a block at each header line
        if not _is_number(fields[0]):
            blocks.append({"header": fields, "line": number, "rows": []})
            continue
        if not blocks:
            raise ResonanceError(f"{path} line {number}: numbers before any header line (write the file with "
                                 "'set wr_vecnames')")

        # Check and keep a data row
        block = blocks[-1]
        if len(fields) != len(block["header"]):
            raise ResonanceError(f"{path} line {number}: {len(fields)} columns, not {len(block['header'])}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ResonanceError(f"{path} line {number}: '{line.strip()}' holds something that is not a "
                                 "number") from None
        if not all(map(math.isfinite, values)):
            raise ResonanceError(f"{path} line {number}: '{line.strip()}' holds a value that is not finite")
        block["rows"].append(values)
    if not blocks:
        raise ResonanceError(f"the result file {path} is empty")

    # Join the column pairs of complex vectors
    header = blocks[0]["header"]
    vectors = _vectors(header, path, blocks[0]["line"])
    result = []
    for block in blocks:
        if block["header"] != header:
            raise ResonanceError(f"{path} line {block['line']}: the header reads '{' '.join(block['header'])}', "
                                 f"not '{' '.join(header)}'")
        if not block["rows"]:
            raise ResonanceError(f"{path} line {block['line']}: the header has no rows under it")
        data = np.array(block["rows"])
        columns = {}
        column = 0
        for name, width in vectors:
            columns[name] = data[:, column] if width == 1 else data[:, column] + 1j * data[:, column + 1]
            column += width
        result.append(columns)
    return result


def read_wrdata(path):
    """Vectors of a wrdata file by name, with appended blocks joined in file order."""
    blocks = read_blocks(path)
    return {name: np.concatenate([block[name] for block in blocks]) for name in blocks[0]}


def read_tune(path):
    """(gcode, fcode, freq, h) of each block of the tune file."""
    blocks = []
    for number, block in enumerate(read_blocks(path), start=1):
        where = f"{path} block {number}"
        freq = _real(block, "frequency", where)
        h = _complex(block, "h", where)
        blocks.append((_code(block, "gcol", where), _code(block, "fcol", where), freq, h))
    return blocks


def read_trim_ac(path):
    """Frequency and H of the trim AC file."""
    vectors = read_wrdata(path)
    return _real(vectors, "frequency", path), _complex(vectors, "h", path)


def read_trim_tran(path, columns=("vd", "vc")):
    """Time and the named traces of the trim transient file."""
    vectors = read_wrdata(path)
    return tuple(_real(vectors, name, path) for name in ("time", *columns))


# Centre frequency and Q
def centre(freq, h):
    """Centre frequency (Hz), where Im(H) crosses zero inside the -3 dB band around the peak of |H|."""
    freq, h = _sweep(freq, h)
    magnitude = np.abs(h)
    peak = int(np.argmax(magnitude))
    low, high = _band(magnitude, peak, magnitude[peak] / math.sqrt(2))
    first = 0 if low is None else low
    last = len(freq) - 1 if high is None else high

    # Pick the sign change of Im(H) nearest the peak
    sign = np.sign(h.imag)
    brackets = [i for i in range(first, last) if sign[i] != sign[i + 1]]
    if not brackets:
        raise ResonanceError(f"Im(H) does not cross zero between {freq[first] / 1e6:.6g} and "
                             f"{freq[last] / 1e6:.6g} MHz, the -3 dB band around the peak of |H|")
    i = min(brackets, key=lambda k: _distance(freq, k, peak))

    # Refine it on a spline of the points around it
    window = slice(max(i - 3, 0), min(i + 5, len(freq)))
    spline = CubicSpline(freq[window], h.imag[window])
    return float(brentq(spline, freq[i], freq[i + 1]))


def quality(freq, h):
    """Signed Q: fc over the -3 dB bandwidth of |H|, negative where the unwrapped phase rises through fc."""
    freq, h = _sweep(freq, h)
    magnitude = np.abs(h)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(freq) - 1):
        raise ResonanceError(f"the peak of |H| is at the edge of the sweep ({freq[peak] / 1e6:.6g} MHz)")
    low, high = _band(magnitude, peak, magnitude[peak] / math.sqrt(2))
    _check_band(freq, low, high)
    window = slice(max(low - 2, 0), min(high + 3, len(freq)))
    spline = CubicSpline(freq[window], magnitude[window])

    # Refine the peak, then the -3 dB points at its level
    best = minimize_scalar(lambda f: -spline(f), bounds=(freq[peak - 1], freq[peak + 1]), method="bounded")
    level = max(-float(best.fun), magnitude[peak]) / math.sqrt(2)
    low, high = _band(magnitude, peak, level)
    _check_band(freq, low, high)
    f_low = brentq(lambda f: spline(f) - level, freq[low], freq[low + 1])
    f_high = brentq(lambda f: spline(f) - level, freq[high - 1], freq[high])

    # Take the sign from the slope of the unwrapped phase at fc
    fc = centre(freq, h)
    phase = CubicSpline(freq[window], np.unwrap(np.angle(h))[window])
    slope = float(phase.derivative()(fc))
    if slope == 0:
        raise ResonanceError(f"the phase of H is flat at {fc / 1e6:.6g} MHz, so Q has no sign")
    q = fc / (f_high - f_low)
    return q if slope < 0 else -q


# Tuning range
def band_steps(fc_values, band=BAND_HZ):
    """Largest step (%) between adjacent fc values across the band, with the gaps that straddle its edges.

    Returns the step and the two fc values (Hz) around it."""
    values = np.sort(np.asarray(fc_values, dtype=float).ravel())
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ResonanceError("an fc value is not a positive number")
    low_edge, high_edge = band
    below = values[values <= low_edge]
    above = values[values >= high_edge]
    first = below[-1] if len(below) else values[0]
    last = above[0] if len(above) else values[-1]
    span = values[(values >= first) & (values <= last)]
    if len(span) < 2:
        raise ResonanceError(f"fewer than two fc values reach from {low_edge / 1e6:g} to {high_edge / 1e6:g} MHz "
                             f"(fc runs from {values[0] / 1e6:.6g} to {values[-1] / 1e6:.6g} MHz)")
    steps = np.diff(span) / span[:-1] * 100
    k = int(np.argmax(steps))
    return float(steps[k]), float(span[k]), float(span[k + 1])


def tune_figures(blocks, band=BAND_HZ):
    """Centre frequency of every (gcode, fcode, freq, h) block and the figures of the tuning range."""
    fc_by_code = {}
    for gcode, fcode, freq, h in blocks:
        if (gcode, fcode) in fc_by_code:
            raise ResonanceError(f"gcode {gcode}, fcode {fcode} is swept twice")
        try:
            fc_by_code[(gcode, fcode)] = centre(freq, h)
        except ResonanceError as error:
            raise ResonanceError(f"gcode {gcode}, fcode {fcode}: {error}") from None
    if not fc_by_code:
        raise ResonanceError("no tuning sweep to measure")
    values = list(fc_by_code.values())
    step, f_low, f_high = band_steps(values, band)
    return Tune(fc_by_code, min(values) / 1e6, max(values) / 1e6, step, (f_low / 1e6, f_high / 1e6))


# Ring-down
def deviation(time, x, t_kick):
    """|x - x before the kick|, where x before the kick is its mean over the 20 ns before t_kick."""
    time, x = _trace(time, x)
    if t_kick - BASELINE < time[0] or t_kick >= time[-1]:
        raise ResonanceError(f"the kick at {t_kick * 1e6:.6g} us leaves no 20 ns before it or no run after it "
                             f"(the run spans {time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us)")
    before = (time >= t_kick - BASELINE) & (time < t_kick)
    if np.count_nonzero(before) < 2:
        raise ResonanceError("fewer than 2 time points in the 20 ns before the kick; set a smaller maximum step")
    level = trapezoid(x[before], time[before]) / (time[before][-1] - time[before][0])
    dev = np.abs(x - level)

    # Refuse a response lost in the rounding of the trace
    if np.max(dev[time >= t_kick]) <= RESOLUTION * np.max(np.abs(x)):
        raise ResonanceError(f"no response to the kick at {t_kick * 1e6:.6g} us")
    return dev


def ring_ratio(time, dev, t_kick):
    """Largest deviation over the last 1 us of the run, or before the kick where that is larger, over the largest
    one after the kick.

    The deviation before the kick (over up to 0.4 us) counts, so that a block that already oscillates at a low level
    before it is kicked reads that level as ringing."""
    time, dev = _trace(time, dev)
    if time[-1] - TAIL <= t_kick:
        raise ResonanceError(f"the run ends {(time[-1] - t_kick) * 1e6:.6g} us after the kick, within 1 us")
    peak = float(np.max(dev[time >= t_kick]))
    if peak == 0:
        raise ResonanceError(f"no response to the kick at {t_kick * 1e6:.6g} us")
    before = (time >= t_kick - QUIET) & (time < t_kick)
    quiet = float(np.max(dev[before])) if np.any(before) else 0.0
    return max(float(np.max(dev[time >= time[-1] - TAIL])), quiet) / peak


def decay_rate(time, dev, t_kick, block=BLOCK):
    """Decay rate (1/us, positive for a decaying envelope) from a fit of the log block maxima after the kick."""
    time, dev = _trace(time, dev)
    if not block > 0:
        raise ResonanceError(f"a block of {block:g} s is not positive")
    ratio = ring_ratio(time, dev, t_kick)
    after = time >= t_kick
    elapsed, values = time[after] - t_kick, dev[after]

    # Split the run after the kick into whole blocks
    # A short last block is left out, because its largest point need not lie on the envelope.
    whole = int(math.floor(elapsed[-1] / block * (1 + SLACK)))
    if whole < 1:
        raise ResonanceError(f"the run after the kick is shorter than one {block * 1e6:g} us block")
    index = np.floor(elapsed / block).astype(int)
    elapsed, values, index = elapsed[index < whole], values[index < whole], index[index < whole]
    starts = np.flatnonzero(np.diff(index, prepend=-1))
    if index[0] != 0 or np.any(np.diff(index[starts]) != 1):
        raise ResonanceError(f"a {block * 1e6:g} us block after the kick holds no time point; set a smaller "
                             "maximum step")
    ends = np.append(starts[1:], len(values))
    where = np.array([start + int(np.argmax(values[start:end])) for start, end in zip(starts, ends)])
    maxima = values[where]

    # Fit the blocks above the numerical floor
    keep = maxima >= FLOOR * np.max(values)
    if np.count_nonzero(keep) < MIN_BLOCKS:
        span_us = (time[-1] - TAIL - t_kick) * 1e6
        return -math.log(max(ratio, FLOOR)) / span_us
    slope, _ = np.polyfit(elapsed[where][keep] * 1e6, np.log(maxima[keep]), 1)
    return -float(slope)


def envelope(time, x, t_kick):
    """Ring ratio and decay rate (1/us) of x after the kick."""
    dev = deviation(time, x, t_kick)
    return ring_ratio(time, dev, t_kick), decay_rate(time, dev, t_kick)


def trim_figures(ac_path, tran_path, t_kick, target=TARGET_HZ, common=("vc",)):
    """Centre, Q and both ring-downs of the trim bench's files, and whether the resonator is tuned.

    common names the common-mode traces; the worst of them (the largest ratio, the slowest decay) is reported."""
    if not math.isfinite(t_kick):
        raise ResonanceError(f"the kick time {t_kick} is not a number")
    freq, h = read_trim_ac(ac_path)
    fc = centre(freq, h)
    q = quality(freq, h)

    # Refuse a run too short to tell a slow decay from none
    if not common:
        raise ResonanceError("trim needs at least one common-mode trace")
    time, vd, *traces = read_trim_tran(tran_path, ("vd", *common))
    run = time[-1] - t_kick
    if run < MIN_RUN * (1 - SLACK):
        raise ResonanceError(f"{tran_path}: the run ends {run * 1e6:.6g} us after the kick at "
                             f"{t_kick * 1e6:.6g} us, short of the {MIN_RUN * 1e6:g} us needed")
    ratio, rate = envelope(time, vd, t_kick)
    # Take the worst common mode: the largest ratio and the slowest decay
    rings = [envelope(time, trace, t_kick) for trace in traces]
    cm_ratio, cm_rate = max(ring[0] for ring in rings), min(ring[1] for ring in rings)

    error = (fc - target) / target * 100
    decays = rate > 0 and ratio < 1 and cm_rate > 0 and cm_ratio < 1
    tuned = abs(error) <= FC_LIMIT_PCT and q >= Q_LIMIT and decays
    return Trim(fc, error, q, ratio, cm_ratio, rate, cm_rate, tuned)


# Command
def bench_folder(folder=None):
    """The folder of a bench's files: folder, else $SIGNOFF_DIR, else the current folder."""
    return Path(folder or os.environ.get("SIGNOFF_DIR") or ".")


def measure(kind, folder=None, t_kick=None, common=("vc",)):
    """Figures of the tune or trim bench from its files in folder ($SIGNOFF_DIR, else the current folder)."""
    folder = bench_folder(folder)
    if kind == "tune":
        if t_kick is not None:
            raise ResonanceError("tune takes no kick time")
        return tune_figures(read_tune(folder / FILES["tune"][0])).figures()
    if kind == "trim":
        if t_kick is None:
            raise ResonanceError("trim needs the kick time (--kick SECONDS)")
        ac, tran = (folder / name for name in FILES["trim"])
        return trim_figures(ac, tran, t_kick, common=common).figures()
    raise ResonanceError(f"unknown bench {kind!r}; use tune or trim")


def report(figures):
    """Lines 'name = value', one a figure."""
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _vectors(header, path, line):
    """(name, width) of each vector of a header, where a complex vector's name is written twice."""
    vectors = []
    for name in header:
        if vectors and vectors[-1][0] == name:
            if vectors[-1][1] == 2:
                raise ResonanceError(f"{path} line {line}: '{name}' heads more than two columns")
            vectors[-1] = (name, 2)
        elif any(seen == name for seen, _ in vectors):
            raise ResonanceError(f"{path} line {line}: '{name}' heads two vectors")
        else:
            vectors.append((name, 1))
    return vectors


def _vector(vectors, name, where):
    if name not in vectors:
        raise ResonanceError(f"{where}: no vector '{name}' (it holds {', '.join(vectors)})")
    return vectors[name]


def _real(vectors, name, where):
    values = _vector(vectors, name, where)
    if np.iscomplexobj(values):
        raise ResonanceError(f"{where}: '{name}' is complex, not real")
    return values


def _complex(vectors, name, where):
    values = _vector(vectors, name, where)
    if not np.iscomplexobj(values):
        raise ResonanceError(f"{where}: '{name}' is real, not the complex result of an AC run")
    return values


def _code(vectors, name, where):
    """The whole number that a code column holds on every row; an AC run may write it as complex."""
    values = _vector(vectors, name, where)
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise ResonanceError(f"{where}: '{name}' has an imaginary part")
        values = values.real
    code = round(float(values[0]))
    if np.any(values != code):
        raise ResonanceError(f"{where}: '{name}' is not one whole number on every row")
    return code


def _sweep(freq, h):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape or len(freq) < MIN_POINTS:
        raise ResonanceError(f"frequency and H must be two vectors of the same length, at least {MIN_POINTS}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ResonanceError("frequency or H holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ResonanceError("the frequencies are not positive and rising")
    return freq, h


def _trace(time, x):
    time = np.asarray(time, dtype=float)
    x = np.asarray(x, dtype=float)
    if time.ndim != 1 or time.shape != x.shape or len(time) < MIN_POINTS:
        raise ResonanceError(f"time and the trace must be two vectors of the same length, at least {MIN_POINTS}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(x))):
        raise ResonanceError("time or the trace holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ResonanceError("the time points are not rising")
    return time, x


def _band(magnitude, peak, level):
    """Index of the last point below level under the peak and of the first above it; None where there is none."""
    below = np.flatnonzero(magnitude < level)
    lower = below[below < peak]
    upper = below[below > peak]
    return (int(lower[-1]) if len(lower) else None), (int(upper[0]) if len(upper) else None)


def _check_band(freq, low, high):
    if low is None:
        raise ResonanceError(f"the lower -3 dB point lies below the sweep, which starts at {freq[0] / 1e6:.6g} MHz")
    if high is None:
        raise ResonanceError(f"the upper -3 dB point lies above the sweep, which ends at {freq[-1] / 1e6:.6g} MHz")


def _distance(freq, i, peak):
    """Frequency distance from the peak to the bracket between points i and i + 1."""
    if i <= peak <= i + 1:
        return 0.0
    return min(abs(freq[i] - freq[peak]), abs(freq[i + 1] - freq[peak]))
