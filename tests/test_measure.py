"""Tests of apamir.measure and apamir.post: signals with known answers, and
inputs from which no figure may come."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from apamir import measure
from apamir.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# --------------------------------------------------------------------------
# helpers

def write_wrdata(path, scale_name, scale, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names, data = [scale_name], [np.asarray(scale, float)]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in zip(*data)]
    Path(path).write_text("\n".join(lines) + "\n")


def two_pole(f, a0, p1, p2):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def two_pole_answer(a0, p1, p2):
    """Crossover and phase margin of a0/((1+jf/p1)(1+jf/p2)), in closed form."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


FREQ = np.logspace(-2, 7, 9 * 20 + 1)  # 20 points a decade, 10 mHz to 10 MHz


def run_post(command, folder, **env):
    environment = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "PYTHONPATH": str(ROOT), "PYTHONDONTWRITEBYTECODE": "1"}
    environment.update({"SIGNOFF_DIR": str(folder)} if folder is not None else {})
    environment.update(env)
    return subprocess.run([sys.executable, "-m", "apamir.post", command], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        found[name] = float(value)
    return found


def ngspice_case(name, tmp_path):
    """Run a deck of tests/cases in a folder of its own; return the folder."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the cases written by ngspice cannot run"
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    deck = next(folder.glob("*.cir"))
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "HOME": str(tmp_path)})
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


# --------------------------------------------------------------------------
# read_wrdata

def test_read_wrdata_real_and_complex(tmp_path):
    f = np.array([1.0, 10.0, 100.0])
    t = np.array([3 - 4j, 1 + 2j, -0.5 - 0.25j])
    write_wrdata(tmp_path / "a.txt", "frequency", f, [("tloop", t), ("mag", np.abs(t)), ("beta", 0.05 + 0j * f)])
    scale, vectors = measure.read_wrdata(tmp_path / "a.txt", scale="frequency")
    assert np.allclose(scale, f)
    assert set(vectors) == {"tloop", "mag", "beta"}
    assert np.allclose(vectors["tloop"], t) and np.iscomplexobj(vectors["tloop"])
    assert np.allclose(vectors["mag"], [5, math.sqrt(5), math.sqrt(0.3125)]) and not np.iscomplexobj(vectors["mag"])
    assert np.allclose(vectors["beta"], 0.05)


def test_vector_lookup(tmp_path):
    write_wrdata(tmp_path / "a.txt", "time", [0, 1], [("v(out)", [0.1, 0.2]), ("en", [0, 1.2])])
    _, vectors = measure.read_wrdata(tmp_path / "a.txt", scale="time")
    assert np.allclose(measure.vector(vectors, "out"), [0.1, 0.2])
    assert np.allclose(measure.vector(vectors, "V(OUT)"), [0.1, 0.2])
    assert np.allclose(measure.vector(vectors, "v(en)"), [0, 1.2])
    with pytest.raises(MeasureError, match="no column v\\(ref\\)"):
        measure.vector(vectors, "v(ref)")


def test_vector_ambiguous(tmp_path):
    write_wrdata(tmp_path / "a.txt", "time", [0, 1], [("v(out)", [0.1, 0.2]), ("out", [0.3, 0.4])])
    _, vectors = measure.read_wrdata(tmp_path / "a.txt")
    with pytest.raises(MeasureError, match="both match"):
        measure.vector(vectors, "v(out)")


def test_read_wrdata_of_ngspice(tmp_path):
    folder = ngspice_case("enable_exponential", tmp_path)
    time, record = measure.read_wrdata(folder / "enable.txt", scale="time")
    assert time[0] == 0 and time[-1] == pytest.approx(260e-6)
    assert set(record) == {"v(out)", "v(en)", "v(ref)"}
    _, op = measure.read_wrdata(folder / "final.txt")  # an .op's scale carries any name
    assert measure.vector(op, "v(out)")[0] == pytest.approx(0.6)
    assert measure.vector(op, "v(ref)")[0] == pytest.approx(0.2)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" frequency tloop tloop\n", "no rows"),
    (" 1.0 2.0 3.0\n 2.0 3.0 4.0\n", "not a header"),
    (" time v(out)\n 0 0.1\n 1e-6 0.1x\n", "not a number: '0.1x'"),
    (" time v(out)\n 0 0.1\n 1e-6 1_0\n", "not a number: '1_0'"),
    (" time v(out)\n 0 0.1\n 1e-6 nan\n", "v\\(out\\) is nan"),
    (" time v(out)\n 0 0.1\n 1e-6 -nan\n", "v\\(out\\) is -nan"),
    (" time v(out)\n 0 inf\n", "v\\(out\\) is inf"),
    (" time v(out)\n 0 1e999\n", "overflows"),
    (" time v(out) v(en)\n 0 0.1\n", "2 columns under a header of 3"),
    (" time v(out) v(en)\n 0 0.1 0 0\n", "4 columns under a header of 3"),
    (" time v(out) v(en) v(out)\n 0 0.1 0 0.2\n", "appears more than once"),
    (" time tloop tloop tloop\n 0 1 2 3\n", "appears more than once"),
])
def test_read_wrdata_refuses(tmp_path, text, message):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(tmp_path / "bad.txt")


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "loop.txt")


def test_read_wrdata_wrong_scale(tmp_path):
    write_wrdata(tmp_path / "a.txt", "time", [0, 1], [("tloop", [1 + 1j, 2 + 2j])])
    with pytest.raises(MeasureError, match="scale is 'time', expected 'frequency'"):
        measure.read_wrdata(tmp_path / "a.txt", scale="frequency")


# --------------------------------------------------------------------------
# loop gain: crossover, phase margin, open-loop gain

@pytest.mark.parametrize("a0, p1, p2", [(1000, 10, 1e4), (1000, 10, 3e3), (50, 100, 1e6), (2e4, 1, 2e4)])
def test_two_pole_crossover_and_margin(a0, p1, p2):
    fc, pm = two_pole_answer(a0, p1, p2)
    T = two_pole(FREQ, a0, p1, p2)
    assert measure.crossover(FREQ, T) == pytest.approx(fc, rel=0.01)
    assert measure.phase_margin(FREQ, T) == pytest.approx(pm, abs=0.5)


def test_three_poles_unwrap_below_minus_180():
    # a0/(1+jf/p)^3: |T| = 1 at f = p sqrt(a0^(2/3) - 1), phase -3 atan(f/p): a negative margin
    a0, p = 1000.0, 100.0
    T = a0 / (1 + 1j * FREQ / p) ** 3
    fc = p * math.sqrt(a0 ** (2 / 3) - 1)
    assert measure.crossover(FREQ, T) == pytest.approx(fc, rel=0.01)
    assert measure.phase_margin(FREQ, T) == pytest.approx(180 - 3 * math.degrees(math.atan(fc / p)), abs=0.5)
    assert measure.phase_margin(FREQ, T) < -70


def piecewise_loop(nodes_mag, nodes_phase, freq):
    """T with log|T| and phase piecewise linear in log f, so that log-log interpolation is exact."""
    lf = np.log10(freq)
    mag = 10 ** np.interp(lf, [math.log10(f) for f, _ in nodes_mag], [math.log10(m) for _, m in nodes_mag])
    phase = np.interp(lf, [math.log10(f) for f, _ in nodes_phase], [p for _, p in nodes_phase])
    return mag * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(-120.0, -160.0), (-160.0, -120.0)])
def test_first_crossing_is_taken(first, second):
    # |T| falls through 1 at 10 Hz, comes back above 1 at 1 kHz, falls again at 100 kHz
    freq = np.logspace(0, 6, 6 * 20 + 1)
    T = piecewise_loop([(1, 10), (100, 0.1), (1e4, 10), (1e6, 0.1)],
                       [(1, 0), (10, first), (1e3, -100), (1e5, second), (1e6, second)], freq)
    assert measure.crossover(freq, T) == pytest.approx(10, rel=1e-6)
    assert measure.phase_margin(freq, T) == pytest.approx(180 + first, abs=1e-6)


def test_crossing_between_points_is_interpolated_in_log_log():
    # no point between 1 kHz (|T| 4) and 100 kHz (|T| 1/4): 10 kHz, phase -90 .. -150 -> -120
    freq = np.r_[np.logspace(0, 3, 7), np.logspace(5, 6, 3)]
    T = piecewise_loop([(1, 4), (1e3, 4), (1e5, 0.25), (1e6, 0.1)], [(1, 0), (1e3, -90), (1e5, -150), (1e6, -150)],
                       freq)
    assert measure.crossover(freq, T) == pytest.approx(1e4, rel=1e-9)
    assert measure.phase_margin(freq, T) == pytest.approx(60, abs=1e-9)


def test_inverted_loop_refused():
    T = -two_pole(FREQ, 1000, 10, 1e4)  # phase 180 at low frequency: the probe's sign is wrong
    with pytest.raises(MeasureError, match="not a negative-feedback loop gain"):
        measure.phase_margin(FREQ, T)


def test_no_crossing_refused():
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.crossover(FREQ[:100], two_pole(FREQ[:100], 1000, 10, 1e4))  # sweep ends at 1 kHz
    with pytest.raises(MeasureError, match="no loop gain above 1"):
        measure.phase_margin(FREQ, two_pole(FREQ, 0.5, 10, 1e4))


def test_coarse_sweep_refused():
    freq = np.logspace(0, 9, 10)  # a decade a point across a resonance: the phase cannot be unwrapped
    T = 100 / (1 + 1j * freq / 10) / (1 - (freq / 3.2e3) ** 2 + 1j * freq / 3.2e3 / 50)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.phase_margin(freq, T)


@pytest.mark.parametrize("bad", ["nan", "short", "length", "falling", "zero"])
def test_loop_input_refused(bad):
    freq, T = FREQ.copy(), two_pole(FREQ, 1000, 10, 1e4)
    if bad == "nan":
        T[50] = np.nan
    elif bad == "short":
        freq, T = freq[::30], T[::30]
    elif bad == "length":
        T = T[:-1]
    elif bad == "falling":
        freq = freq[::-1]
    elif bad == "zero":
        T[-1] = 0
    for function in (measure.crossover, measure.phase_margin):
        with pytest.raises(MeasureError):
            function(freq, T)


def test_aol_db_at_lowest_frequency():
    T = two_pole(FREQ, 50, 10, 1e4) * np.exp(0.1j)  # aol 1000 with beta 0.05
    beta = np.full(len(FREQ), 0.05 * np.exp(-0.2j))
    assert measure.aol_db(T, beta) == pytest.approx(60, abs=1e-3)
    assert measure.aol_db(np.r_[T[:1] * 2, T[1:]], beta) == pytest.approx(60 + 20 * math.log10(2), abs=1e-3)
    with pytest.raises(MeasureError):
        measure.aol_db(T, beta * 0)
    with pytest.raises(MeasureError):
        measure.aol_db(np.r_[np.nan, T[1:]], beta)
    with pytest.raises(MeasureError):
        measure.aol_db(T, beta[:-1])


# --------------------------------------------------------------------------
# two-injection loop gain on a bilateral loop with known T

def bilateral_loop(freq):
    """Amplifier v_x = -G v_y - Zx i (G = a beta), load v_y = Zy i_load; solved at each frequency."""
    s = 2j * np.pi * freq
    G = 2e4 / (1 + s / (2 * np.pi * 10)) * 0.05                   # a = 86 dB, pole 10 Hz; beta 0.05
    Zx = 30e3 / (1 + s * 30e3 * 2e-12) + s * 1e-3                # output resistance with its own C and L
    Zy = 1 / (1 / 20e3 + s * 20e-12)                              # divider 20k and 20 pF
    vx1, vy1, ix2, iy2 = (np.empty(len(freq), complex) for _ in range(4))
    for k in range(len(freq)):
        # unknowns v_x, v_y, i (from x into y through the probe)
        amplifier = [1, G[k], Zx[k]]
        voltage = np.linalg.solve([amplifier, [0, 1, -Zy[k]], [-1, 1, 0]], [0, 0, 1])  # v_y = v_x + 1
        current = np.linalg.solve([amplifier, [0, 1, -Zy[k]], [-1, 1, 0]], [0, Zy[k], 0])  # 1 A into y
        vx1[k], vy1[k] = voltage[0], voltage[1]
        ix2[k], iy2[k] = current[2], current[2] + 1
    return (vx1, vy1, ix2, iy2), G * Zy / (Zx + Zy)


def test_tian_gives_true_loop_gain():
    freq = np.logspace(0, 8, 81)
    probes, truth = bilateral_loop(freq)
    T = measure.tian_loop_gain(*probes)
    assert np.allclose(T, truth, rtol=1e-6, atol=0)
    vx1, vy1, ix2, iy2 = probes
    # the loop is bilateral: either injection alone is far off somewhere
    assert np.max(np.abs(-vx1 / vy1 / truth - 1)) > 0.3
    assert np.max(np.abs(-ix2 / iy2 / truth - 1)) > 0.3
    # and the order of the arguments matters
    assert not np.allclose(measure.tian_loop_gain(vy1, vx1, ix2, iy2), truth, rtol=0.01)
    assert not np.allclose(measure.tian_loop_gain(vx1, vy1, iy2, ix2), truth, rtol=0.01)


def test_tian_refuses_undriven_probe():
    probes, _ = bilateral_loop(np.logspace(0, 3, 4))
    vx1, vy1, ix2, iy2 = probes
    with pytest.raises(MeasureError):
        measure.tian_loop_gain(vx1, vy1 * 0, ix2, iy2)
    with pytest.raises(MeasureError):
        measure.tian_loop_gain(vx1, vy1, ix2, np.r_[iy2[:-1], np.nan])


# --------------------------------------------------------------------------
# settling after enable

def enable_record(t_en=20e-6, tau=40e-6, ref=0.2, signal=0.4, stop=400e-6, en_start_high=False, sign=1):
    """EN rising linearly over 1 us centred on t_en; OUT settling exponentially from t_en."""
    time = np.union1d(np.linspace(0, stop, 4001), [t_en - 0.5e-6, t_en + 0.5e-6])
    en = np.interp(time, [0, t_en - 0.5e-6, t_en + 0.5e-6, stop], [0, 0, 1.2, 1.2])
    if en_start_high:  # high, falling at 5 us, low until the enable
        en = np.where(time < 5.5e-6, np.interp(time, [0, 4.5e-6, 5.5e-6], [1.2, 1.2, 0]), en)
    final = ref + signal
    out = final - sign * signal * np.exp(-np.clip(time - t_en, 0, None) / tau)
    return time, out, en, final, ref


def test_settle_known_exponential():
    time, out, en, final, ref = enable_record(tau=40e-6)
    assert measure.enable_time(time, en, 1.2) == pytest.approx(20e-6, rel=1e-9)
    error = measure.settle_error_pct(time, out, en, final, ref, 1.2)
    assert error == pytest.approx(100 * math.exp(-200 / 40), rel=0.01)  # 0.674 % of final - REF, not of final


@pytest.mark.parametrize("t_en", [20e-6, 60e-6])
def test_settle_follows_the_edge(t_en):
    time, out, en, final, ref = enable_record(t_en=t_en, tau=50e-6)
    assert measure.settle_error_pct(time, out, en, final, ref, 1.2) == pytest.approx(100 * math.exp(-4), rel=0.01)
    assert measure.settle_error_pct(time, out, en, final, ref, 1.2, after=100e-6) == \
        pytest.approx(100 * math.exp(-2), rel=0.01)


def test_settle_overshoot_and_undershoot_alike():
    up = enable_record(sign=1)
    down = enable_record(sign=-1)  # OUT comes from above the final value
    assert measure.settle_error_pct(*up, 1.2) == pytest.approx(measure.settle_error_pct(*down, 1.2), rel=1e-9)
    assert measure.settle_error_pct(*down, 1.2) > 0


def test_falling_edge_is_not_the_enable():
    time, out, en, final, ref = enable_record(t_en=30e-6, tau=50e-6, en_start_high=True)
    assert measure.enable_time(time, en, 1.2) == pytest.approx(30e-6, rel=1e-9)
    assert measure.settle_error_pct(time, out, en, final, ref, 1.2) == pytest.approx(100 * math.exp(-4), rel=0.01)


def test_first_of_two_enables_is_taken():
    time = np.linspace(0, 400e-6, 4001)
    en = np.interp(time, [0, 19.5e-6, 20.5e-6, 70e-6, 71e-6, 99.5e-6, 100.5e-6, 400e-6], [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    assert measure.enable_time(time, en, 1.2) == pytest.approx(20e-6, rel=1e-9)


def test_threshold_is_half_vdd():
    time = np.linspace(0, 100e-6, 101)
    en = np.interp(time, [0, 10e-6, 30e-6, 100e-6], [0, 0, 1.2, 1.2])  # slow edge: 0.6 V at 20 us
    assert measure.enable_time(time, en, 1.2) == pytest.approx(20e-6, rel=1e-9)
    assert measure.enable_time(time, en, 1.08) == pytest.approx(19e-6, rel=1e-9)


@pytest.mark.parametrize("bad, message", [
    ("no_signal", "no signal"),
    ("negative_signal", "no signal"),
    ("never_low", "never below"),
    ("never_rises", "never rises"),
    ("short_record", "beyond the record"),
    ("few_points", "at least"),
    ("nan_out", "non-finite"),
    ("nan_final", "not a number"),
    ("vdd_zero", "not a supply"),
    ("time_backwards", "time must rise"),
])
def test_settle_refuses(bad, message):
    time, out, en, final, ref = enable_record()
    vdd = 1.2
    if bad == "no_signal":
        final = ref + 5e-3
    elif bad == "negative_signal":
        final = ref - 0.4
    elif bad == "never_low":
        en = np.full_like(en, 1.2)
    elif bad == "never_rises":
        en = np.zeros_like(en)
    elif bad == "short_record":
        keep = time < 150e-6
        time, out, en = time[keep], out[keep], en[keep]
    elif bad == "few_points":
        time, out, en = time[:5], out[:5], en[:5]
    elif bad == "nan_out":
        out = out.copy()
        out[100] = np.nan
    elif bad == "nan_final":
        final = float("nan")
    elif bad == "vdd_zero":
        vdd = 0
    elif bad == "time_backwards":
        time = time[::-1]
    with pytest.raises(MeasureError, match=message):
        measure.settle_error_pct(time, out, en, final, ref, vdd)


# --------------------------------------------------------------------------
# the command line, on files that ngspice writes

def test_post_loop_on_ngspice(tmp_path):
    folder = ngspice_case("loop_two_pole", tmp_path)
    done = run_post("loop", folder)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == ["aol_db", "pm_deg", "ugf_hz", "beta"]

    def T(f):  # the deck's loop in closed form
        s = 2j * np.pi * f
        zy = 1 / (1 / 20e3 + s * 10e-9)
        return two_pole(f, 50, 10, 1e3) * zy / (10e3 + zy)
    fc = brentq(lambda f: abs(T(f)) - 1, 1, 1e5)
    assert found["ugf_hz"] == pytest.approx(fc, rel=0.01)
    assert found["pm_deg"] == pytest.approx(180 + math.degrees(np.angle(T(fc))), abs=0.5)
    assert found["aol_db"] == pytest.approx(20 * math.log10(abs(T(0.1)) / 0.05), abs=0.01)
    assert found["beta"] == pytest.approx(0.05, rel=1e-6)


def test_post_settle_on_ngspice(tmp_path):
    folder = ngspice_case("enable_exponential", tmp_path)
    done = run_post("settle", folder, SIGNOFF_VDD="1.2")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == ["settle_err_pct", "t_en_us"]
    assert found["settle_err_pct"] == pytest.approx(100 * math.exp(-4), rel=0.01)
    assert found["t_en_us"] == pytest.approx(10.5, abs=0.01)


def loop_files(folder, freq=FREQ, T=None, beta=None):
    T = two_pole(freq, 1000, 10, 1e4) if T is None else T
    beta = np.full(len(freq), 0.05 + 0j) if beta is None else beta
    write_wrdata(folder / "loop.txt", "frequency", freq, [("tloop", T), ("beta", beta)])


def settle_files(folder, record=None, en_final=1.2):
    time, out, en, final, ref = record or enable_record()
    write_wrdata(folder / "enable.txt", "time", time, [("v(out)", out), ("v(en)", en), ("v(ref)", np.full_like(time, ref))])
    write_wrdata(folder / "final.txt", "en", [en_final], [("v(out)", [final]), ("v(ref)", [ref]), ("v(en)", [en_final])])


def test_post_loop_two_pole(tmp_path):
    loop_files(tmp_path)
    done = run_post("loop", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    fc, pm = two_pole_answer(1000, 10, 1e4)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert found["ugf_hz"] == pytest.approx(fc, rel=0.01)
    assert found["aol_db"] == pytest.approx(20 * math.log10(1000 / 0.05), abs=0.01)


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("case, message", [
    ("no_file", "no such file"),
    ("no_beta", "no column beta"),
    ("garbled", "not a number"),
    ("nan", "is nan"),
    ("few_points", "at least"),
    ("no_crossing", "never falls through 1"),
    ("inverted", "not a negative-feedback loop gain"),
    ("wrong_scale", "expected 'frequency'"),
])
def test_post_loop_fails(tmp_path, case, message):
    if case == "no_beta":
        write_wrdata(tmp_path / "loop.txt", "frequency", FREQ, [("tloop", two_pole(FREQ, 1000, 10, 1e4))])
    elif case == "few_points":
        loop_files(tmp_path, freq=FREQ[::40], T=two_pole(FREQ[::40], 1000, 10, 1e4), beta=np.full(5, 0.05 + 0j))
    elif case == "no_crossing":
        loop_files(tmp_path, freq=FREQ[:100], T=two_pole(FREQ[:100], 1000, 10, 1e4), beta=np.full(100, 0.05 + 0j))
    elif case == "inverted":
        loop_files(tmp_path, T=-two_pole(FREQ, 1000, 10, 1e4))
    elif case == "wrong_scale":
        write_wrdata(tmp_path / "loop.txt", "time", FREQ, [("tloop", two_pole(FREQ, 1000, 10, 1e4)),
                                                              ("beta", np.full(len(FREQ), 0.05 + 0j))])
    elif case != "no_file":
        loop_files(tmp_path)
        lines = (tmp_path / "loop.txt").read_text().splitlines()
        fields = lines[20].split()
        fields[1] = {"garbled": "1.0e+0x", "nan": "nan"}[case]
        lines[20] = " " + " ".join(fields)
        (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    done = run_post("loop", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("case, message", [
    ("no_enable", "enable.txt: no such file"),
    ("no_final", "final.txt: no such file"),
    ("no_en_column", "no column v(en)"),
    ("no_ref_final", "no column v(ref)"),
    ("garbled", "not a number"),
    ("nan", "is nan"),
    ("never_rises", "never rises"),
    ("short_record", "beyond the record"),
    ("no_vdd", "SIGNOFF_VDD is not set"),
    ("bad_vdd", "is not a number"),
    ("final_en_low", "not high"),
    ("final_two_rows", "2 rows"),
    ("no_signal", "no signal"),
])
def test_post_settle_fails(tmp_path, case, message):
    env = {"SIGNOFF_VDD": "1.2"}
    settle_files(tmp_path)
    if case == "no_enable":
        (tmp_path / "enable.txt").unlink()
    elif case == "no_final":
        (tmp_path / "final.txt").unlink()
    elif case == "no_en_column":
        garble(tmp_path / "enable.txt", "v(en)", "v(enb)")
    elif case == "no_ref_final":
        garble(tmp_path / "final.txt", "v(ref)", "v(rf)")
    elif case == "garbled":
        garble(tmp_path / "enable.txt", "e-05", "e-O5")
    elif case == "nan":
        garble(tmp_path / "enable.txt", " 2.00000000e-01", " nan")
    elif case == "never_rises":
        time, out, en, final, ref = enable_record()
        settle_files(tmp_path, (time, out, np.zeros_like(en), final, ref))
    elif case == "short_record":
        settle_files(tmp_path, enable_record(stop=150e-6))
    elif case == "no_vdd":
        env = {}
    elif case == "bad_vdd":
        env = {"SIGNOFF_VDD": "1.2V"}
    elif case == "final_en_low":
        settle_files(tmp_path, en_final=0.0)
    elif case == "final_two_rows":
        text = (tmp_path / "final.txt").read_text()
        (tmp_path / "final.txt").write_text(text + text.splitlines()[1] + "\n")
    elif case == "no_signal":
        time, out, en, final, ref = enable_record()
        settle_files(tmp_path, (time, out, en, ref + 1e-3, ref))
    done = run_post("settle", tmp_path, **env)
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr


def test_post_needs_a_run_folder(tmp_path):
    done = run_post("loop", None)
    assert done.returncode == 1 and done.stdout == "" and "SIGNOFF_DIR" in done.stderr
    done = run_post("settle", tmp_path / "absent", SIGNOFF_VDD="1.2")
    assert done.returncode == 1 and done.stdout == "" and "does not exist" in done.stderr


def test_post_bad_command():
    done = run_post("phase", None)
    assert done.returncode == 2 and done.stdout == ""


# --------------------------------------------------------------------------
# worst gain over the input range, and the post that prints it

@pytest.mark.parametrize("gains, worst", [
    ([19.9, 20.05, 19.6, 20.1], 19.6),      # low one farthest
    ([19.9, 20.45, 19.6, 20.1], 20.45),     # high one farthest
    ([20.45, 19.9, 20.1, 19.6], 20.45),     # the same values in the other order
    ([19.6, 20.1, 19.9, 20.45], 20.45),
    ([19.0, 21.0], 19.0),                   # a tie keeps the first
    ([21.0, 19.0], 21.0),
    ([10.0], 10.0),                         # half the gain is not averaged away
])
def test_worst_gain(gains, worst):
    assert measure.worst_gain(gains) == worst


@pytest.mark.parametrize("gains", [[], [19.9, float("nan")], [20.0, float("inf")]])
def test_worst_gain_refuses(gains):
    with pytest.raises(MeasureError):
        measure.worst_gain(gains)


def gains_file(path, values):
    names = [f"gain_{k}" for k in ("m5", "5", "15", "25", "35")][:len(values)]
    write_wrdata(path / "gains.txt", "row", [1.0], [(name, [value]) for name, value in zip(names, values)])


def test_post_gain(tmp_path):
    gains_file(tmp_path, [19.95, 19.98, 20.31, 19.99, 20.0])
    done = run_post("gain", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"gain_worst": pytest.approx(20.31)}
    gains_file(tmp_path, [19.95, 9.99, 20.01, 19.99, 20.0])
    assert figures(run_post("gain", tmp_path).stdout) == {"gain_worst": pytest.approx(9.99)}


def test_post_gain_of_ngspice_file(tmp_path):
    # the file as the gain bench's wrdata writes it: the new plot's first vector is its scale
    (tmp_path / "gains.txt").write_text(" row             gain_m5         gain_5         \n"
                                        " 1.00000000e+00  1.99000000e+01  2.01500000e+01 \n")
    done = run_post("gain", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"gain_worst": pytest.approx(20.15)}


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"),
    ("no_gain_column", "no gain_* column"),
    ("two_rows", "expected one"),
    ("garbled", "not a number"),
    ("nan", "gain_5 is nan"),
])
def test_post_gain_fails(tmp_path, case, message):
    gains_file(tmp_path, [19.95, 19.98, 20.0])
    path = tmp_path / "gains.txt"
    if case == "missing":
        path.unlink()
    elif case == "no_gain_column":
        path.write_text(path.read_text().replace("gain_", "gn_"))
    elif case == "two_rows":
        write_wrdata(path, "row", [1.0, 2.0], [("gain_m5", [19.9, 20.0])])
    elif case == "garbled":
        path.write_text(path.read_text().replace("1.998", "l.998"))
    elif case == "nan":
        path.write_text(path.read_text().replace("1.99800000e+01", "nan"))
    done = run_post("gain", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr


# --------------------------------------------------------------------------
# closed-loop bandwidth, and the post that prints it

def second_order(f, gain, fn, zeta):
    s = 2j * np.pi * f / (2 * np.pi * fn)
    return gain / (s * s + 2 * zeta * s + 1)


def second_order_bandwidth(fn, zeta):
    x = 1 - 2 * zeta ** 2
    return fn * math.sqrt(x + math.sqrt(x * x + 1))


def test_bandwidth_single_pole():
    # 20 points a decade: the corner falls between points and is interpolated in log-log
    gain = 20 / (1 + 1j * FREQ / 3.3e4)
    assert measure.bandwidth(FREQ, gain) == pytest.approx(3.3e4, rel=0.005)


@pytest.mark.parametrize("scale", [1.0, 20.0, 0.5])
def test_bandwidth_is_referred_to_the_low_frequency_gain(scale):
    # -3 dB below the gain at the lowest frequency, whatever that gain is; a fixed -6 dB or an
    # absolute level would give sqrt(3) times the pole or another frequency for each scale
    gain = scale * 20 / (1 + 1j * FREQ / 1e4)
    assert measure.bandwidth(FREQ, gain) == pytest.approx(1e4, rel=0.005)


def test_bandwidth_past_peaking():
    gain = second_order(FREQ, 20, 5e4, 0.4)
    assert abs(gain).max() > 20 * 1.3
    assert measure.bandwidth(FREQ, gain) == pytest.approx(second_order_bandwidth(5e4, 0.4), rel=0.005)


def test_bandwidth_first_fall_is_taken():
    # a notch 26 dB deep at 2 kHz, then a pole at 100 kHz: the notch's flank is the first fall
    def response(f):
        s = 1j * f / 2e3
        return 20 * (1 + 0.1 * s + s * s) / (1 + 2 * s + s * s) / (1 + 1j * f / 1e5)
    first = brentq(lambda f: abs(response(f)) - 20 / math.sqrt(2), 10, 2e3)
    assert measure.bandwidth(FREQ, response(FREQ)) == pytest.approx(first, rel=0.01)


@pytest.mark.parametrize("gain, message", [
    (-20 / (1 + 1j * FREQ / 1e4), "not a non-inverting gain"),
    (20 / (1 + 1j * FREQ / 1e-3), "not a non-inverting gain"),
    (20 / (1 + 1j * FREQ / 1e9), "never falls 3 dB"),
    (np.where(FREQ > 1e3, 0, 20 + 0j), "exactly zero"),
    (np.where(FREQ > 1e3, np.nan, 20 + 0j), "non-finite"),
    (np.full(5, 20 + 0j), "points"),
])
def test_bandwidth_refuses(gain, message):
    freq = FREQ if len(gain) == len(FREQ) else FREQ[:len(gain)]
    with pytest.raises(MeasureError, match=message):
        measure.bandwidth(freq, gain)


def test_bandwidth_refuses_falling_frequency():
    with pytest.raises(MeasureError, match="rise strictly"):
        measure.bandwidth(FREQ[::-1], 20 / (1 + 1j * FREQ / 1e4))


def test_post_bandwidth(tmp_path):
    write_wrdata(tmp_path / "closed.txt", "frequency", FREQ, [("gain", 20 / (1 + 1j * FREQ / 6.5e4))])
    done = run_post("bandwidth", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"bw_khz": pytest.approx(65, rel=0.005)}


def test_post_bandwidth_on_ngspice(tmp_path):
    folder = ngspice_case("closed_second_order", tmp_path)
    done = run_post("bandwidth", folder)
    assert done.returncode == 0, done.stderr
    # 20 V/V into 1 Mohm from 5 ohm on each side: the input divides by 1e-5 at most
    assert figures(done.stdout) == {"bw_khz": pytest.approx(second_order_bandwidth(50e3, 0.4) / 1e3, rel=0.002)}


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"),
    ("no_gain", "no column gain"),
    ("garbled", "not a number"),
    ("nan", "is nan"),
    ("wrong_scale", "expected 'frequency'"),
])
def test_post_bandwidth_fails(tmp_path, case, message):
    path = tmp_path / "closed.txt"
    write_wrdata(path, "frequency", FREQ, [("gain", 20 / (1 + 1j * FREQ / 6.5e4))])
    if case == "missing":
        path.unlink()
    elif case == "no_gain":
        write_wrdata(path, "frequency", FREQ, [("v(out)", 20 / (1 + 1j * FREQ / 6.5e4))])
    elif case == "garbled":
        garble(path, "2.00000000e+01", "2.0000000Oe+01")
    elif case == "nan":
        garble(path, "2.00000000e+01", "nan")
    elif case == "wrong_scale":
        write_wrdata(path, "time", FREQ, [("gain", 20 / (1 + 1j * FREQ / 6.5e4))])
    done = run_post("bandwidth", tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr
