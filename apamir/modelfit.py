"""Fits of the Verilog-A model's parameters to block runs, and the model against the transistors."""

import math

import numpy as np
from scipy.optimize import least_squares

from apamir.measure import MeasureError

BOLTZMANN_Q = 8.617333262e-5   # k/q in V/K
NUDGE = 10e-3                  # V, the sweep's lead of one pair over the other
PAIR_RANGE = 60e-3             # V, largest |v| of the pair fit
SINK_WINDOW = (0.3e-6, 4e-6)   # A, the common source's currents that the fit uses
MAX_PAIR_RESIDUAL = 0.01       # of the pairs' swing, rms, beyond which the tanh does not hold
MAX_SINK_RESIDUAL = 0.10       # rms of ln(i), beyond which the EKV law does not hold


def thermal_voltage(temp_c):
    if not np.isfinite(temp_c) or temp_c < -273.15:
        raise MeasureError(f"temperature {temp_c} C: not a temperature")
    return BOLTZMANN_Q * (temp_c + 273.15)


def _finite(values, what, points=1):
    array = np.atleast_1d(np.asarray(values, dtype=float))
    if array.ndim != 1 or len(array) < points:
        raise MeasureError(f"{what}: {array.size} values, at least {points} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: non-finite value at point {int(np.argmin(np.isfinite(array)))}")
    return array


def _same_length(*arrays):
    if len({len(a) for a in arrays}) != 1:
        raise MeasureError(f"vectors of unequal length: {', '.join(str(len(a)) for a in arrays)}")


# --------------------------------------------------------------------------
# Input stage

def fit_pairs(sweeps, cm_fit=0.15):
    """Fit both pairs' tanh to the swept output current.

    The current into B is c - [I1(cm) tanh((v1 + a) / W1(cm)) - I2 tanh(v2 / W2)], with I1 and
    W1 linear in cm - cm_fit and an offset pair (a, c) of each common mode. The offsets are not
    returned, because the model takes its offset from the closed loop.

    sweeps: {common mode: (v1, v2, i)}, arrays of pair 1's and pair 2's input and the current
    into B, at least three common modes for the slopes (one gives slopes of zero). Returns
    itail1, vpair1, itail1_cm, vpair1_cm, itail2, vpair2, rms_fraction."""
    if not sweeps:
        raise MeasureError("no pair sweeps")
    rows = []
    for index, (cm, (v1, v2, i)) in enumerate(sorted(sweeps.items())):
        v1, v2, i = (_finite(x, f"pair sweep at {cm} V", 5) for x in (v1, v2, i))
        _same_length(v1, v2, i)
        keep = np.abs(v1) <= PAIR_RANGE + NUDGE
        if np.count_nonzero(np.abs(v1 - v2) > 1e-4) < 3:
            raise MeasureError(f"pair sweep at {cm} V: too few points with one pair ahead of the other")
        rows += [(index, cm, a, b, c) for a, b, c in zip(v1[keep], v2[keep], i[keep])]
    data = np.array(rows)
    group, cm, v1, v2, current = (data[:, k] for k in range(5))
    group = group.astype(int)
    groups = int(group.max()) + 1
    slopes = groups >= 3
    scale = float(np.max(np.abs(current)))
    if scale <= 0:
        raise MeasureError("the pair sweeps carry no current")

    def model(p):
        i1, w1, k_i, k_w, i2, w2 = p[:6]
        a, c = p[6:6 + groups], p[6 + groups:]
        if not slopes:
            k_i = k_w = 0.0
        d = cm - cm_fit
        return c[group] - (i1 * (1 + k_i * d) * np.tanh((v1 + a[group]) / (w1 * (1 + k_w * d)))
                           - i2 * np.tanh(v2 / w2))

    gm = np.polyfit(v2 - v1, current, 1)[0] if np.ptp(v2 - v1) > 0 else 0.0
    i0 = abs(gm) * 0.075 if gm else scale
    start = np.concatenate([[i0, 0.075, 0, 0, i0, 0.075], np.zeros(2 * groups)])
    lower = np.concatenate([[i0 / 20, 5e-3, -5, -5, i0 / 20, 5e-3], np.full(groups, -0.05), np.full(groups, -scale)])
    upper = np.concatenate([[i0 * 20, 1.0, 5, 5, i0 * 20, 1.0], np.full(groups, 0.05), np.full(groups, scale)])
    result = least_squares(lambda p: (model(p) - current) / scale, start, bounds=(lower, upper),
                           x_scale=np.concatenate([[i0, 0.01, 0.1, 0.1, i0, 0.01], np.full(groups, 1e-3),
                                                   np.full(groups, scale / 100)]))
    if not result.success:
        raise MeasureError(f"the pair fit did not converge: {result.message}")
    i1, w1, k_i, k_w, i2, w2 = result.x[:6]
    rms = float(np.sqrt(np.mean(result.fun ** 2)) * scale / max(i1, i2))
    if rms > MAX_PAIR_RESIDUAL:
        raise MeasureError(f"the pairs' tanh leaves {100 * rms:.2f} % of their swing rms: not a pair of tanh")
    return {"itail1": float(i1), "vpair1": float(w1), "itail1_cm": float(k_i) if slopes else 0.0,
            "vpair1_cm": float(k_w) if slopes else 0.0, "itail2": float(i2), "vpair2": float(w2),
            "rms_fraction": rms}


def output_resistance(db, current):
    """The resistance seen into B: -dB/di from a sweep of B's voltage."""
    db, current = _finite(db, "B sweep", 3), _finite(current, "current into B", 3)
    _same_length(db, current)
    if np.ptp(db) <= 0:
        raise MeasureError("the B sweep does not move B")
    slope = np.polyfit(db, current, 1)[0]
    if not slope < 0:
        raise MeasureError(f"the current into B rises with B ({slope:.3g} S): not an output resistance")
    return float(-1 / slope)


def push_limit(current, flat=0.01):
    """The most current the stage pushes into B: the plateau at the end of the push sweep, whose
    last three points must agree within flat of it."""
    current = _finite(current, "push sweep", 3)
    limit = float(np.max(current))
    if not limit > 0:
        raise MeasureError("the push sweep never pushes current into B")
    if np.ptp(current[-3:]) > flat * limit or current[-1] < (1 - flat) * limit:
        raise MeasureError(f"the push sweep ends at {current[-1]:.4g} A, off its plateau: no push limit")
    return limit


def swing_floor(db, current, rest, clamp, vswing):
    """b_low of the model's clamp clamp exp((b_low - B) / vswing) into B, placed so that the clamp
    takes half of the pulling current where the transistors' pull has fallen to half (B = rest + db)."""
    db, current = _finite(db, "B sweep", 3), _finite(current, "pulling current", 3)
    _same_length(db, current)
    pull = -current[np.argmin(np.abs(db))]
    if not pull > 0:
        raise MeasureError("the swing sweep does not pull current out of B at B = A")
    if not clamp > 0 or not vswing > 0:
        raise MeasureError("the clamp's current and voltage must be positive")
    order = np.argsort(db)[::-1]
    db, fraction = db[order], -current[order] / pull
    below = np.flatnonzero(fraction < 0.5)
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the pulling current never falls to half within the sweep")
    k = below[0]
    half = db[k - 1] + (0.5 - fraction[k - 1]) / (fraction[k] - fraction[k - 1]) * (db[k] - db[k - 1])
    return float(rest + half + vswing * math.log(pull / (2 * clamp)))


# --------------------------------------------------------------------------
# Output stage

def fit_pullup(vsd, current):
    """ipull and vsat_pull of i = ipull (1 - exp(-vsd / vsat_pull)), vsd = VDD - OUT."""
    vsd, current = _finite(vsd, "VDD - OUT", 5), _finite(current, "pull-up current", 5)
    _same_length(vsd, current)
    keep = vsd > 0
    vsd, current = vsd[keep], current[keep]
    if len(vsd) < 5 or current.max() <= 0:
        raise MeasureError("the pull-up sweep has too few points below VDD with current")
    result = least_squares(lambda p: (p[0] * (1 - np.exp(-vsd / p[1])) - current) / current.max(),
                           [current.max(), 0.04], bounds=([0, 1e-3], [10 * current.max(), 1.0]),
                           x_scale=[current.max(), 0.01])
    if not result.success or np.sqrt(np.mean(result.fun ** 2)) > 0.05:
        raise MeasureError("the pull-up current does not follow a saturating current source")
    return {"ipull": float(result.x[0]), "vsat_pull": float(result.x[1])}


def ekv_term(x):
    """F(x) = ln(1 + exp(x / 2))^2, written to stay finite for any x."""
    half = 0.5 * np.asarray(x, dtype=float)
    soft = np.maximum(half, 0) + np.log1p(np.exp(-np.abs(half)))
    return soft * soft


def sink_current(p, vb, vout, ut):
    """The common source's current by the EKV law, its stack taken as one device with u = ut."""
    is_cs, vt, n, va = p
    return is_cs * (ekv_term((vb - vt) / (n * ut)) - ekv_term((vb - vt - n * vout) / (n * ut))) * np.exp(vout / va)


def fit_sink(vb, vout, current, ut):
    """is_cs, vt_cs, n_cs and va_cs of the common source, from its current against B at several
    OUT levels (at least two), over the currents of SINK_WINDOW."""
    vb, vout, current = _finite(vb, "B", 5), _finite(vout, "OUT", 5), _finite(current, "sink current", 5)
    _same_length(vb, vout, current)
    if not ut > 0:
        raise MeasureError(f"thermal voltage {ut}: not positive")
    keep = (current > SINK_WINDOW[0]) & (current < SINK_WINDOW[1])
    vb, vout, current = vb[keep], vout[keep], current[keep]
    if len(np.unique(vout)) < 2 or len(vb) < 8:
        raise MeasureError("the sink sweeps hold too few points in the window, or a single OUT level")
    # start from the threshold where the current at the highest OUT is 1/20 of the window's top
    top = vout == vout.max()
    vt0 = float(np.interp(SINK_WINDOW[1] / 20, np.sort(current[top]), vb[top][np.argsort(current[top])]))
    start = [SINK_WINDOW[1] / 20, vt0, 1.3, 5.0]
    result = least_squares(lambda p: np.log(np.maximum(sink_current(p, vb, vout, ut), 1e-30) / current), start,
                           bounds=([1e-10, -1.0, 1.0, 0.1], [1e-3, 2.0, 3.0, 1e3]), x_scale=[1e-7, 0.01, 0.1, 1])
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > MAX_SINK_RESIDUAL:
        raise MeasureError(f"the common source does not follow the EKV law: rms {rms:.3f} of ln(i)")
    is_cs, vt, n, va = result.x
    return {"is_cs": float(is_cs), "vt_cs": float(vt), "n_cs": float(n), "va_cs": float(va), "rms_log": rms}


def leak_conductance(vb, current, at):
    """The conductance from B to VSS at B = at: the leakage current there over B."""
    vb, current = _finite(vb, "B", 2), _finite(current, "B's current", 2)
    _same_length(vb, current)
    order = np.argsort(vb)
    vb, current = vb[order], current[order]
    if not vb[0] <= at <= vb[-1] or at <= 0:
        raise MeasureError(f"B = {at:.4g} V lies outside the sweep ({vb[0]:.4g} to {vb[-1]:.4g} V)")
    return float(abs(np.interp(at, vb, current)) / at)


def operating_b(p, vout, ipull, vsat_pull, vdd, rdiv, ref, ut):
    """B at which the output stage holds OUT = vout with the divider to REF."""
    need = ipull * (1 - math.exp(-(vdd - vout) / vsat_pull)) - (vout - ref) / rdiv
    if need <= 0:
        raise MeasureError(f"the pull-up cannot hold OUT at {vout} V against the divider")
    low, high = -1.0, 3.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if sink_current(p, middle, vout, ut) > need:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# --------------------------------------------------------------------------
# Divider, pins

def divider(out, fb, current, ref):
    """kdiv = (FB - REF)/(OUT - REF) and rdiv = (OUT - REF)/I, least squares through the origin."""
    out, fb, current = _finite(out, "OUT", 3), _finite(fb, "FB", 3), _finite(current, "divider current", 3)
    _same_length(out, fb, current)
    across = out - ref
    keep = np.abs(across) > 0.05
    if np.count_nonzero(keep) < 3:
        raise MeasureError("fewer than three points with OUT 50 mV or more away from REF")
    x = across[keep]
    k = float(np.dot(x, fb[keep] - ref) / np.dot(x, x))
    g = float(np.dot(x, current[keep]) / np.dot(x, x))
    if not 0 < k < 1 or not g > 0:
        raise MeasureError(f"ratio {k:.4g} and conductance {g:.4g} S: not a divider from OUT to REF")
    return {"kdiv": k, "rdiv": 1 / g}


def diode_slope(current, vsg):
    """d(VSG)/d(ln I) of the bias diode."""
    current, vsg = _finite(current, "IREF current", 2), _finite(vsg, "VDD - IREF", 2)
    _same_length(current, vsg)
    if np.any(current <= 0):
        raise MeasureError("IREF current must be positive")
    slope = np.polyfit(np.log(current), vsg, 1)[0]
    if not slope > 0:
        raise MeasureError(f"VSG falls as the current rises ({slope:.3g} V): not a diode")
    return float(slope)


# --------------------------------------------------------------------------
# Offset, gain, bandwidth

def pair_input(params, cm, fb_ref):
    """Pair 1's input (offset included) that balances pair 2 at FB - REF = fb_ref, at INN = cm."""
    d = cm - params["cm_fit"]
    i1 = params["itail1"] * (1 + params["itail1_cm"] * d)
    w1 = params["vpair1"] * (1 + params["vpair1_cm"] * d)
    ratio = params["itail2"] * math.tanh(fb_ref / params["vpair2"]) / i1
    if not abs(ratio) < 1:
        raise MeasureError(f"pair 1 cannot balance pair 2 at FB - REF = {fb_ref * 1e3:.3g} mV")
    return w1 * math.atanh(ratio)


def fit_offset(params, zero_outputs):
    """vos and vos_cm from {common mode: (OUT(0), REF)}: each common mode's input offset through
    the model's pairs and divider, then a line over the common modes."""
    if not zero_outputs:
        raise MeasureError("no zero-input outputs")
    cms = np.array(sorted(zero_outputs))
    offsets = np.array([pair_input(params, cm, params["kdiv"] * (zero_outputs[cm][0] - zero_outputs[cm][1]))
                        for cm in cms])
    if len(cms) == 1:
        return {"vos": float(offsets[0]), "vos_cm": 0.0}
    slope, intercept = np.polyfit(cms - params["cm_fit"], offsets, 1)
    return {"vos": float(intercept), "vos_cm": float(slope)}


def gains(points):
    """{(cm, v): gain} from {(cm, v): OUT}, each v against v = 0 at its common mode, as the gain
    row reads it (Apamir specification, section 12)."""
    result = {}
    for (cm, v), out in points.items():
        if v == 0:
            continue
        if (cm, 0.0) not in points:
            raise MeasureError(f"no zero-input point at common mode {cm} V")
        if not np.isfinite(out) or not np.isfinite(points[(cm, 0.0)]):
            raise MeasureError(f"non-finite OUT at common mode {cm} V, input {v} V")
        result[(cm, v)] = (out - points[(cm, 0.0)]) / v
    if not result:
        raise MeasureError("no input point besides zero")
    return result


def gain_agreement(model, transistors):
    """The largest |G_model / G_transistors - 1| in percent over the points, and its point.
    Both must hold the same points."""
    if set(model) != set(transistors):
        missing = sorted(set(model) ^ set(transistors))
        raise MeasureError(f"the model and the transistors differ in their points: {missing[:3]}")
    if not model:
        raise MeasureError("no points to compare")
    worst, where = -1.0, None
    for point in sorted(model):
        reference = transistors[point]
        if reference == 0 or not np.isfinite(reference) or not np.isfinite(model[point]):
            raise MeasureError(f"gain at {point}: model {model[point]}, transistors {reference}")
        error = 100 * abs(model[point] / reference - 1)
        if error > worst:
            worst, where = error, point
    return worst, where


def bandwidth(freq, response):
    """The -3 dB frequency: the first at which |H| falls below |H(f0)| / sqrt(2), log-log."""
    freq = _finite(freq, "frequency", 3)
    magnitude = np.abs(np.atleast_1d(np.asarray(response)))
    if len(magnitude) != len(freq) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the response is not a finite vector of the frequency's length")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and rise strictly")
    if magnitude[0] <= 0:
        raise MeasureError("no response at the lowest frequency")
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if len(below) == 0:
        raise MeasureError(f"|H| stays above -3 dB up to {freq[-1]:.4g} Hz: extend the sweep")
    i = below[0] - 1
    x = (np.log(magnitude[i]) - np.log(level)) / (np.log(magnitude[i]) - np.log(magnitude[i + 1]))
    return float(np.exp(np.log(freq[i]) + x * (np.log(freq[i + 1]) - np.log(freq[i]))))
