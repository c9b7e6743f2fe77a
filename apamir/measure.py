"""Measurements on ngspice results that a deck cannot make itself."""

import re

import numpy as np

MIN_POINTS = 10     # a record or sweep with fewer samples cannot place a crossing
MIN_SIGNAL = 10e-3  # V; the least OUT_final - REF_final that an error is referred to
MAX_STEP_DEG = 90.0  # phase step between two sweep points beyond which unwrapping is a guess
MAX_LOW_PHASE_DEG = 5.0  # closed-loop phase at the lowest frequency beyond which that point is not DC

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_NONFINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)


class MeasureError(ValueError):
    """An input, or a result, from which no figure can be given.

    Every function here raises it in place of a figure, and none returns 0 or nan instead."""


# --------------------------------------------------------------------------
# ngspice wrdata files

def read_wrdata(path, scale=None):
    """Read a file of `wrdata` written with wr_singlescale and wr_vecnames.

    The first line names the columns, the scale first; a complex vector is
    two columns under the same name (real, then imaginary). Returns
    (scale values, {name: real or complex array}). If `scale` is given, the
    file's scale must carry that name (frequency, time).
    """
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    (_, header), rows = lines[0], lines[1:]
    if any(_NUMBER.fullmatch(name) or _NONFINITE.fullmatch(name) for name in header):
        raise MeasureError(f"{path}: the first line is not a header of names (wrdata needs set wr_vecnames)")
    if scale is not None and header[0].lower() != scale.lower():
        raise MeasureError(f"{path}: the scale is {header[0]!r}, expected {scale!r}")
    if not rows:
        raise MeasureError(f"{path}: no rows of numbers under the header")

    table = np.empty((len(rows), len(header)))
    for k, (number, row) in enumerate(rows):
        if len(row) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(row)} columns under a header of {len(header)}")
        for column, token in enumerate(row):
            if _NONFINITE.fullmatch(token):
                raise MeasureError(f"{path}, line {number}: {header[column]} is {token}")
            if not _NUMBER.fullmatch(token):
                raise MeasureError(f"{path}, line {number}: {header[column]} is not a number: {token!r}")
            table[k, column] = float(token)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a number overflows a double")

    vectors, names, column = {}, header, 1
    while column < len(names):
        name = names[column]
        if name.lower() in vectors:
            raise MeasureError(f"{path}: column {name} appears more than once")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name.lower()] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name.lower()] = table[:, column]
            column += 1
    return table[:, 0], vectors


def vector(vectors, name, path="data"):
    """The column `name` of read_wrdata's dict; v(x) and x name the same node."""
    key = name.lower()
    bare = key[2:-1] if key.startswith("v(") and key.endswith(")") else key
    found = [candidate for candidate in dict.fromkeys((key, bare, f"v({bare})")) if candidate in vectors]
    if not found:
        raise MeasureError(f"{path}: no column {name} (columns: {', '.join(vectors) or 'none'})")
    if len(found) > 1:
        raise MeasureError(f"{path}: columns {' and '.join(found)} both match {name}")
    return vectors[found[0]]


# --------------------------------------------------------------------------
# Loop gain

def _array(values, what, points=MIN_POINTS):
    array = np.atleast_1d(np.asarray(values))
    if array.ndim != 1:
        raise MeasureError(f"{what}: expected one dimension, got {array.ndim}")
    if len(array) < points:
        raise MeasureError(f"{what}: {len(array)} points, at least {points} needed")
    if not np.issubdtype(array.dtype, np.number):
        raise MeasureError(f"{what}: not numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: non-finite value at point {int(np.argmin(np.isfinite(array)))}")
    return array


def _sweep(freq, T):
    freq = _array(freq, "frequency").astype(float)
    T = _array(T, "T").astype(complex)
    if len(freq) != len(T):
        raise MeasureError(f"frequency has {len(freq)} points, T has {len(T)}")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and rise strictly")
    if np.any(T == 0):
        raise MeasureError("T is exactly zero somewhere: no log of its magnitude")
    return freq, T


def _crossing(freq, T):
    """(i, x): |T| falls through 1 between points i and i+1, at the fraction x of log f."""
    magnitude = np.abs(T)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| = {magnitude[0]:.4g} at the lowest frequency {freq[0]:.4g} Hz: "
                           "no loop gain above 1 to cross over")
    below = np.flatnonzero(magnitude < 1)
    if len(below) == 0:
        raise MeasureError(f"|T| never falls through 1 up to {freq[-1]:.4g} Hz "
                           f"(least |T| {magnitude.min():.4g}): extend the sweep")
    i = below[0] - 1
    low, high = np.log(magnitude[i]), np.log(magnitude[i + 1])  # low >= 0 > high
    return i, low / (low - high)


def crossover(freq, T):
    """The first frequency at which |T| falls through 1, interpolated in log-log."""
    freq, T = _sweep(freq, T)
    i, x = _crossing(freq, T)
    return float(np.exp(np.log(freq[i]) + x * (np.log(freq[i + 1]) - np.log(freq[i]))))


def phase_margin(freq, T):
    """180 + the phase of T in degrees at the crossover, unwrapped from the low end.

    T is the loop gain as +A beta (phase near 0 at low frequency), so a single
    pole gives 90 degrees and an oscillator 0.
    """
    freq, T = _sweep(freq, T)
    i, x = _crossing(freq, T)
    phase = np.degrees(np.unwrap(np.angle(T)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"T has phase {phase[0]:.1f} deg at the lowest frequency {freq[0]:.4g} Hz: "
                           "not a negative-feedback loop gain (+A beta); check the probe's sign")
    steps = np.abs(np.diff(phase[: i + 2]))
    if steps.max(initial=0) > MAX_STEP_DEG:
        k = int(np.argmax(steps))
        raise MeasureError(f"the phase of T moves {steps[k]:.0f} deg between {freq[k]:.4g} and "
                           f"{freq[k + 1]:.4g} Hz: the sweep is too coarse to unwrap it")
    return float(180 + phase[i] + x * (phase[i + 1] - phase[i]))


def aol_db(T, beta):
    """Open-loop gain in dB at the lowest frequency (the first point): 20 log10(|T| / |beta|)."""
    T = _array(T, "T", points=1)
    beta = _array(beta, "beta", points=1)
    if len(T) != len(beta):
        raise MeasureError(f"T has {len(T)} points, beta has {len(beta)}")
    if abs(T[0]) == 0 or abs(beta[0]) == 0:
        raise MeasureError(f"|T| = {abs(T[0]):.4g}, |beta| = {abs(beta[0]):.4g} at the lowest frequency: "
                           "no gain to take the log of")
    return float(20 * np.log10(abs(T[0]) / abs(beta[0])))


def tian_loop_gain(vx1, vy1, ix2, iy2):
    """T = (Tv Ti - 1) / (Tv + Ti + 2) from the two injections of the probe (Tian), with
    Tv = -vx1 / vy1 and Ti = -ix2 / iy2.

    vx1, vy1: the driving side's and the driven side's voltage with the
    voltage injection (v_y = v_x + v_inj); ix2: the current from x into y
    through the probe with the current injection into y, iy2 = ix2 + i_inj.
    """
    vx1, vy1, ix2, iy2 = (_array(values, name, points=1).astype(complex)
                          for values, name in ((vx1, "vx1"), (vy1, "vy1"), (ix2, "ix2"), (iy2, "iy2")))
    if not len(vx1) == len(vy1) == len(ix2) == len(iy2):
        raise MeasureError("the four probe vectors differ in length")
    if np.any(vy1 == 0) or np.any(iy2 == 0):
        raise MeasureError("vy1 or iy2 is zero: the probe was not driven")
    Tv, Ti = -vx1 / vy1, -ix2 / iy2
    denominator = Tv + Ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero: no loop gain follows")
    return (Tv * Ti - 1) / denominator


# --------------------------------------------------------------------------
# Closed-loop bandwidth

def bandwidth(freq, gain):
    """The first frequency at which |gain| falls 3 dB below its value at the lowest frequency.

    gain is a non-inverting closed-loop response, so its phase at the lowest
    frequency must be near 0: a sweep that starts above a pole is refused.
    """
    freq = _array(freq, "frequency").astype(float)
    gain = _array(gain, "gain").astype(complex)
    if len(freq) != len(gain):
        raise MeasureError(f"frequency has {len(freq)} points, gain has {len(gain)}")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and rise strictly")
    if np.any(gain == 0):
        raise MeasureError("the gain is exactly zero somewhere: no log of its magnitude")
    phase = abs(float(np.degrees(np.angle(gain[0]))))
    if phase > MAX_LOW_PHASE_DEG:
        raise MeasureError(f"the gain has phase {phase:.1f} deg at the lowest frequency {freq[0]:.4g} Hz: "
                           "not a non-inverting gain at DC; start the sweep lower or check the sign")
    magnitude = np.abs(gain)
    target = magnitude[0] / np.sqrt(2)
    below = np.flatnonzero(magnitude < target)
    if len(below) == 0:
        raise MeasureError(f"|gain| never falls 3 dB below {magnitude[0]:.4g} up to {freq[-1]:.4g} Hz: "
                           "extend the sweep")
    i = below[0] - 1
    low, high = np.log(magnitude[i] / target), np.log(magnitude[i + 1] / target)  # low >= 0 > high
    x = low / (low - high)
    return float(np.exp(np.log(freq[i]) + x * (np.log(freq[i + 1]) - np.log(freq[i]))))


# --------------------------------------------------------------------------
# Settling after enable

def _record(time, out, en):
    time = _array(time, "time").astype(float)
    out = _array(out, "OUT").astype(float)
    en = _array(en, "EN").astype(float)
    if not len(time) == len(out) == len(en):
        raise MeasureError(f"time, OUT and EN have {len(time)}, {len(out)} and {len(en)} points")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError("time must rise")
    return time, out, en


def enable_time(time, en, vdd):
    """The first rising crossing of EN through VDD/2 after EN has been below it (interpolated)."""
    time = _array(time, "time").astype(float)
    en = _array(en, "EN").astype(float)
    if len(time) != len(en):
        raise MeasureError(f"time has {len(time)} points, EN has {len(en)}")
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"VDD = {vdd}: not a supply")
    half = vdd / 2
    low = np.flatnonzero(en < half)
    if len(low) == 0:
        raise MeasureError(f"EN is never below VDD/2 = {half:.4g} V: no enable edge in the record")
    high = np.flatnonzero(en[low[0]:] >= half)
    if len(high) == 0:
        raise MeasureError(f"EN never rises through VDD/2 = {half:.4g} V after it was low")
    k = low[0] + high[0]  # en[k - 1] < half <= en[k]
    return float(time[k - 1] + (half - en[k - 1]) * (time[k] - time[k - 1]) / (en[k] - en[k - 1]))


def settle_error_pct(time, out, en, out_final, ref_final, vdd, after=200e-6):
    """100 |OUT(t_en + after) - OUT_final| / (OUT_final - REF_final), in percent.

    The error is read against the output's signal, final minus REF (Apamir specification,
    section 12)."""
    time, out, en = _record(time, out, en)
    for name, value in (("OUT_final", out_final), ("REF_final", ref_final), ("after", after)):
        if not np.isfinite(value):
            raise MeasureError(f"{name} = {value}: not a number")
    if after < 0:
        raise MeasureError(f"after = {after} s: must not be negative")
    signal = out_final - ref_final
    if signal < MIN_SIGNAL:
        raise MeasureError(f"OUT_final - REF_final = {signal * 1e3:.3g} mV: below {MIN_SIGNAL * 1e3:.0f} mV, "
                           "no signal to refer the error to")
    t_en = enable_time(time, en, vdd)
    t_eval = t_en + after
    if t_eval > time[-1]:
        raise MeasureError(f"EN rises at {t_en * 1e6:.4g} us; {t_eval * 1e6:.4g} us lies beyond the record, "
                           f"which ends at {time[-1] * 1e6:.4g} us")
    return float(100 * abs(np.interp(t_eval, time, out) - out_final) / signal)


# --------------------------------------------------------------------------
# Gain over the input range

def worst_gain(gains, target=20.0):
    """The gain of the list that lies farthest from target (the first one on a tie)."""
    gains = np.atleast_1d(np.asarray(gains, dtype=float))
    if gains.ndim != 1 or len(gains) == 0:
        raise MeasureError("no gain values")
    if not np.all(np.isfinite(gains)):
        raise MeasureError(f"non-finite gain at point {int(np.argmin(np.isfinite(gains)))}")
    if not np.isfinite(target) or target <= 0:
        raise MeasureError(f"target {target}: not a gain")
    return float(gains[int(np.argmax(np.abs(gains - target)))])
