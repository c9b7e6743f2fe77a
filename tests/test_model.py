"""Tests of the model's fit (apamir.modelfit), its bench (apamir.model), the linearity sweep
(apamir.linearity) and the Verilog-A model's pins: known answers, both orders where a worst is
picked, and inputs from which no figure may come."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from apamir import linearity, model, modelfit
from apamir.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

PAIRS = {"itail1": 1.05e-6, "vpair1": 0.0787, "itail1_cm": -0.01, "vpair1_cm": 0.02, "itail2": 0.98e-6,
         "vpair2": 0.0800}


def pair_current(p, cm, v1, v2, offset=0.0, leak=0.0):
    d = cm - 0.15
    i1 = p["itail1"] * (1 + p["itail1_cm"] * d)
    w1 = p["vpair1"] * (1 + p["vpair1_cm"] * d)
    return leak - (i1 * np.tanh((v1 + offset) / w1) - p["itail2"] * np.tanh(v2 / p["vpair2"]))


def pair_sweeps(p, cms=(0.0, 0.15, 0.3)):
    """The model bench's three sweeps at each common mode: both pairs together, each 10 mV ahead."""
    v = np.arange(-40e-3, 60.1e-3, 5e-3)
    sweeps = {}
    for k, cm in enumerate(cms):
        v1 = np.concatenate([v, v + modelfit.NUDGE, v])
        v2 = np.concatenate([v, v, v + modelfit.NUDGE])
        sweeps[cm] = (v1, v2, pair_current(p, cm, v1, v2, offset=1e-4 * k, leak=1e-9 * k))
    return sweeps


# --------------------------------------------------------------------------
# input stage

def test_pairs_known_answer():
    fit = modelfit.fit_pairs(pair_sweeps(PAIRS))
    for name, value in PAIRS.items():
        assert fit[name] == pytest.approx(value, rel=1e-3, abs=1e-5), name
    assert fit["rms_fraction"] < 1e-6


def test_pairs_keep_their_order():
    swapped = dict(PAIRS, itail1=PAIRS["itail2"], itail2=PAIRS["itail1"], vpair1=PAIRS["vpair2"],
                   vpair2=PAIRS["vpair1"])
    fit = modelfit.fit_pairs(pair_sweeps(swapped))
    assert fit["itail1"] == pytest.approx(PAIRS["itail2"], rel=1e-3)
    assert fit["itail2"] == pytest.approx(PAIRS["itail1"], rel=1e-3)


def test_pairs_one_common_mode_has_no_slopes():
    fit = modelfit.fit_pairs(pair_sweeps(dict(PAIRS, itail1_cm=0, vpair1_cm=0), cms=(0.15,)))
    assert fit["itail1_cm"] == 0 and fit["vpair1_cm"] == 0
    assert fit["itail1"] == pytest.approx(PAIRS["itail1"], rel=1e-3)


def test_pairs_bad_input():
    sweeps = pair_sweeps(PAIRS)
    v1, v2, i = sweeps[0.15]
    with pytest.raises(MeasureError):
        modelfit.fit_pairs({})
    with pytest.raises(MeasureError):
        modelfit.fit_pairs({**sweeps, 0.15: (v1, v2, np.where(np.arange(len(i)) == 3, np.nan, i))})
    with pytest.raises(MeasureError):
        modelfit.fit_pairs({0.15: (v1[:-1], v2, i)})
    with pytest.raises(MeasureError):
        modelfit.fit_pairs({0.15: (v1, v1, i)})   # no pair ever ahead of the other
    square = {cm: (a, b, 1e-6 * np.sign(b - a + 1e-9) * (-1) ** np.arange(len(a))) for cm, (a, b, _) in sweeps.items()}
    with pytest.raises(MeasureError):
        modelfit.fit_pairs(square)


def test_output_resistance():
    db = np.linspace(-20e-3, 20e-3, 9)
    assert modelfit.output_resistance(db, 1e-9 - db / 2e9) == pytest.approx(2e9, rel=1e-9)
    with pytest.raises(MeasureError):
        modelfit.output_resistance(db, 1e-9 + db / 2e9)
    with pytest.raises(MeasureError):
        modelfit.output_resistance(np.zeros(9), db)


def test_push_limit():
    current = 0.5e-6 * np.tanh(np.linspace(0, 6, 25))
    assert modelfit.push_limit(current) == pytest.approx(0.5e-6, rel=1e-4)
    with pytest.raises(MeasureError):
        modelfit.push_limit(np.linspace(0, 0.5e-6, 25))   # still rising
    with pytest.raises(MeasureError):
        modelfit.push_limit(-current)


def test_swing_floor_is_the_models_own_clamp():
    rest, b_low, pull, clamp, vswing = 0.46, 0.06, 0.68e-6, 1.05e-6, 10e-3
    db = np.arange(0, -0.441, -0.005)
    current = -pull + clamp * np.exp((b_low - (rest + db)) / vswing)
    assert modelfit.swing_floor(db, current, rest, clamp, vswing) == pytest.approx(b_low, abs=0.5e-3)
    assert modelfit.swing_floor(db, current, rest, 2 * clamp, vswing) == pytest.approx(b_low - vswing * math.log(2), abs=0.5e-3)
    with pytest.raises(MeasureError):
        modelfit.swing_floor(db, np.full(len(db), -pull), rest, clamp, vswing)
    with pytest.raises(MeasureError):
        modelfit.swing_floor(db, -current, rest, clamp, vswing)


# --------------------------------------------------------------------------
# output stage, divider, pins

def test_pullup_known_answer():
    vsd = np.linspace(0.002, 1.2, 200)
    fit = modelfit.fit_pullup(vsd, 1.5e-6 * (1 - np.exp(-vsd / 0.04)))
    assert fit["ipull"] == pytest.approx(1.5e-6, rel=1e-6)
    assert fit["vsat_pull"] == pytest.approx(0.04, rel=1e-5)
    with pytest.raises(MeasureError):
        modelfit.fit_pullup(vsd[:3], vsd[:3])
    with pytest.raises(MeasureError):
        modelfit.fit_pullup(-vsd, 1.5e-6 * np.ones(200))


def test_sink_known_answer():
    ut = modelfit.thermal_voltage(27)
    truth = (0.7e-6, 0.43, 1.3, 4.8)
    vb = np.tile(np.arange(0.3, 0.75, 0.005), 4)
    vout = np.repeat([0.03, 0.1, 0.5, 0.9], len(vb) // 4)
    fit = modelfit.fit_sink(vb, vout, modelfit.sink_current(truth, vb, vout, ut), ut)
    for name, value in zip(("is_cs", "vt_cs", "n_cs", "va_cs"), truth):
        assert fit[name] == pytest.approx(value, rel=1e-3), name
    with pytest.raises(MeasureError):
        modelfit.fit_sink(vb, np.full(len(vb), 0.5), modelfit.sink_current(truth, vb, 0.5, ut), ut)
    with pytest.raises(MeasureError):
        modelfit.fit_sink(vb, vout, np.full(len(vb), 1e-6) * (1 + (-1) ** np.arange(len(vb)) * 0.5), ut)


def test_operating_b_balances_the_stage():
    ut = modelfit.thermal_voltage(27)
    p = (0.7e-6, 0.43, 1.3, 4.8)
    b = modelfit.operating_b(p, 0.5, 1.5e-6, 0.04, 1.2, 3.2e6, 0.2, ut)
    need = 1.5e-6 * (1 - math.exp(-0.7 / 0.04)) - 0.3 / 3.2e6
    assert modelfit.sink_current(p, b, 0.5, ut) == pytest.approx(need, rel=1e-6)
    with pytest.raises(MeasureError):
        modelfit.operating_b(p, 0.5, 0.05e-6, 0.04, 1.2, 3.2e6, 0.2, ut)


def test_leak_conductance():
    vb = np.linspace(0.2, 0.8, 13)
    assert modelfit.leak_conductance(vb, -2e-10 * vb, 0.5) == pytest.approx(2e-10)
    with pytest.raises(MeasureError):
        modelfit.leak_conductance(vb, -2e-10 * vb, 0.9)


def test_divider_known_answer():
    out = np.linspace(0.004, 1.19, 100)
    fit = modelfit.divider(out, 0.2 + (out - 0.2) / 20, (out - 0.2) / 3.2e6, 0.2)
    assert fit["kdiv"] == pytest.approx(0.05, rel=1e-9)
    assert fit["rdiv"] == pytest.approx(3.2e6, rel=1e-9)
    with pytest.raises(MeasureError):
        modelfit.divider(out, 0.2 + (out - 0.2) * 1.5, (out - 0.2) / 3.2e6, 0.2)
    with pytest.raises(MeasureError):
        modelfit.divider(np.full(5, 0.21), np.full(5, 0.2), np.zeros(5), 0.2)


def test_diode_slope():
    current = np.array([0.9e-6, 1e-6, 1.1e-6])
    assert modelfit.diode_slope(current, 0.39 + 0.05 * np.log(current / 1e-6)) == pytest.approx(0.05)
    with pytest.raises(MeasureError):
        modelfit.diode_slope(current, 0.39 - 0.05 * np.log(current / 1e-6))
    with pytest.raises(MeasureError):
        modelfit.diode_slope(-current, np.ones(3))


def test_thermal_voltage():
    assert modelfit.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    with pytest.raises(MeasureError):
        modelfit.thermal_voltage(-300)


# --------------------------------------------------------------------------
# offset, gain, bandwidth

def test_offset_round_trip():
    params = dict(PAIRS, cm_fit=0.15, kdiv=1 / 20)
    zero = {}
    for cm in (0.0, 0.15, 0.3):
        d = cm - 0.15
        vin = -80e-6 + 0.5e-3 * d
        i1, w1 = params["itail1"] * (1 + params["itail1_cm"] * d), params["vpair1"] * (1 + params["vpair1_cm"] * d)
        fb = params["vpair2"] * math.atanh(i1 * math.tanh(vin / w1) / params["itail2"])
        zero[cm] = (0.2 + fb / params["kdiv"], 0.2)
    fit = modelfit.fit_offset(params, zero)
    assert fit["vos"] == pytest.approx(-80e-6, rel=1e-6)
    assert fit["vos_cm"] == pytest.approx(0.5e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        modelfit.fit_offset(params, {})
    weak = dict(params, itail1=0.5 * params["itail2"])
    with pytest.raises(MeasureError):
        modelfit.fit_offset(weak, {0.15: (0.2 + 1.0, 0.2)})   # beyond what pair 1 can balance


def test_gains():
    points = {(0.15, 0.0): 0.2, (0.15, 5e-3): 0.3, (0.15, -5e-3): 0.1}
    assert modelfit.gains(points) == {(0.15, 5e-3): pytest.approx(20), (0.15, -5e-3): pytest.approx(20)}
    with pytest.raises(MeasureError):
        modelfit.gains({(0.15, 5e-3): 0.3})
    with pytest.raises(MeasureError):
        modelfit.gains({(0.15, 0.0): 0.2})


def test_gain_agreement_picks_the_worst_in_both_orders():
    transistors = {(0.0, 5e-3): 20.0, (0.0, 35e-3): 20.0}
    first = {(0.0, 5e-3): 20.1, (0.0, 35e-3): 20.02}
    second = {(0.0, 5e-3): 20.02, (0.0, 35e-3): 19.9}
    assert modelfit.gain_agreement(first, transistors) == (pytest.approx(0.5), (0.0, 5e-3))
    assert modelfit.gain_agreement(second, transistors) == (pytest.approx(0.5), (0.0, 35e-3))
    assert modelfit.gain_agreement(transistors, {(0.0, 5e-3): 20.0, (0.0, 35e-3): 40.0})[0] == pytest.approx(50)
    with pytest.raises(MeasureError):
        modelfit.gain_agreement(first, {(0.0, 5e-3): 20.0})
    with pytest.raises(MeasureError):
        modelfit.gain_agreement({(0.0, 5e-3): math.nan}, {(0.0, 5e-3): 20.0})


FREQ = np.logspace(2, 7, 5 * 20 + 1)


@pytest.mark.parametrize("pole", [10e3, 20e3, 66e3])
def test_bandwidth_single_pole(pole):
    assert modelfit.bandwidth(FREQ, 20 / (1 + 1j * FREQ / pole)) == pytest.approx(pole, rel=2e-3)


def test_bandwidth_butterworth():
    s = 1j * FREQ / 50e3
    assert modelfit.bandwidth(FREQ, 20 / (s * s + math.sqrt(2) * s + 1)) == pytest.approx(50e3, rel=2e-3)


def test_bandwidth_bad_input():
    with pytest.raises(MeasureError):
        modelfit.bandwidth(FREQ, np.full(len(FREQ), 20.0))
    with pytest.raises(MeasureError):
        modelfit.bandwidth(FREQ, np.where(FREQ > 1e5, np.nan, 20.0))
    with pytest.raises(MeasureError):
        modelfit.bandwidth(FREQ[::-1], 20 / (1 + 1j * FREQ / 1e4))


# --------------------------------------------------------------------------
# the bench's parsing

def loop_text(bad=0, drop=None, garble=None):
    lines = []
    for cm in ("0.15", "0", "0.3"):
        for v in ("0", "-5m", "5m", "15m", "25m", "35m"):
            if (cm, v) == drop:
                continue
            out = 0.2 + 20 * model.netlist.spice_value(v)
            text = f"point {cm} {v} {out:.9g} 0.2 6.5e-06 0.806 {bad if (cm, v) == ('0', '35m') else 0}"
            lines.append(text.replace("0.2 6.5e-06", garble) if (cm, v) == ("0.3", "5m") and garble else text)
    return "noise before\n" + "\n".join(lines) + "\nnoise after\n"


def test_loop_points():
    points = model.loop_points(loop_text(), "test")
    assert len(points) == 18
    assert points[(0.0, -5e-3)][0] == pytest.approx(0.1)
    assert points[(0.3, 35e-3)][0] == pytest.approx(0.9)
    with pytest.raises(model.RunError):
        model.loop_points(loop_text(bad=1), "test")
    with pytest.raises(model.RunError):
        model.loop_points(loop_text(drop=("0", "25m")), "test")
    with pytest.raises(model.RunError):
        model.loop_points(loop_text(garble="0.2 six"), "test")
    text = loop_text()
    with pytest.raises(model.RunError):
        model.loop_points(text + text.splitlines()[1] + "\n", "test")


def test_block_hints_keep_the_decks_nodes():
    hints = "\n".join([".param apamir_process = 0",
                       ".nodeset v(xdut.xamp.a)={0.46*offset_mode}",
                       ".nodeset v(xdut.xamp.non)=1.2",
                       ".nodeset v(xdut.xamp.xbias.vqn)=0.45",
                       ".nodeset v(xdut.xamp.xctrl.x1.n1)=0",
                       ".nodeset v(iref)=0.8",
                       "rhint1 xdut.xamp.xbias.vqn 0 1e15",
                       "rhint2 xdut.xamp.xfront.xdda.s1 0 1e15"])
    deck = "title\n.param vdd=1.2 tail_mode=1\nvb b bq 0\neb bq 0 a 0 1\n" \
           "xbias vdd 0 iref on enb qset qsetb qp qn tdone tempty apamir_bias\n"
    kept = model.block_hints(deck, hints)
    assert ".nodeset v(a)={0.46*offset_mode}" in kept and ".nodeset v(xbias.vqn)=0.45" in kept and "v(iref)" in kept
    assert "non" not in kept and "xctrl" not in kept and ".param apamir_process = 0" in kept
    assert "rhint1 xbias.vqn 0 1e15" in kept and "rhint2" not in kept
    # the sources' switches that the deck lacks, and not the one it sets
    assert kept.splitlines()[0] == ".param en_dc=1 supply_start={vdd} offset_mode=0"


def test_deck_edits():
    text = "title\n.param vcm=0.15 model=0\n* DUT\nxdut a b apamir\n\n* CONTROL\n.control\n.endc\n.end\n"
    edited = model.replace_dut(model.set_params(text, {"model": 1}), ["ndut a b apamir_fit"])
    assert ".param vcm=0.15 model=1" in edited and "xdut" not in edited and "ndut a b apamir_fit" in edited
    with pytest.raises(model.RunError):
        model.set_params(text, {"missing": 1})
    with pytest.raises(model.RunError):
        model.replace_dut(text.replace("* CONTROL", "* OTHER"), [])


def test_bench_outside_signoff_fails(tmp_path):
    environment = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "PYTHONPATH": str(ROOT),
                   "PYTHONDONTWRITEBYTECODE": "1"}
    result = subprocess.run([sys.executable, "-m", "apamir.model"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr and "=" not in result.stdout


# --------------------------------------------------------------------------
# linearity

def test_judge_flags_the_points_outside():
    v = np.arange(-5e-3, 35.1e-3, 0.5e-3)
    out = 0.2 + 20 * v
    out[v > 30e-3] = 0.2 + 20.5 * v[v > 30e-3]
    points = linearity.judge(v, out, 19.7, 20.3)
    assert len(points) == len(v) - 1
    assert all(abs(p[0]) > 1e-9 for p in points)
    assert {round(p[0], 6) for p in points if not p[2]} == {round(x, 6) for x in v[v > 30e-3]}
    assert all(p[1] == pytest.approx(20.5) for p in points if not p[2])
    with pytest.raises(MeasureError):
        linearity.judge(v + 0.25e-3, out, 19.7, 20.3)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 200e-6, 20001)
    tau = 3e-6
    out = np.where(time < 20e-6, 0.2, 0.9 - 0.7 * np.exp(-(time - 20e-6) / tau))
    assert linearity.settling_time(time, out, 20e-6, 150e-6) == pytest.approx(tau * math.log(100), rel=1e-3)
    slow = np.where(time < 20e-6, 0.2, 0.9 - 0.7 * np.exp(-(time - 20e-6) / 100e-6))
    with pytest.raises(MeasureError):
        linearity.settling_time(time, slow, 20e-6, 60e-6)
    with pytest.raises(MeasureError):
        linearity.settling_time(time, np.full(len(time), 0.2), 20e-6, 150e-6)


def test_gain_bounds_come_from_the_locked_row():
    assert linearity.gain_bounds() == (19.7, 20.3)
    with pytest.raises(MeasureError):
        linearity.gain_bounds(CASES / "no_such_limits.toml")


def test_document_lists_the_misses(tmp_path):
    v = np.array([-5e-3, 0.0, 5e-3])
    results = {"tt": {"points": {0.15: linearity.judge(v, np.array([0.1, 0.2, 0.3025]), 19.7, 20.3)},
                      "bandwidth": 66e3, "settle": (20e-6, 8e-6)}}
    path = tmp_path / "linearity.rst"
    linearity.write_rst(path, results, (19.7, 20.3), {"tt": 0.06}, "commit abc")
    text = path.read_text()
    assert text.splitlines()[0].startswith(".. Generated by python3 -m apamir.linearity")
    assert "1 of the 2 points miss" in text and "20.5000" in text


# --------------------------------------------------------------------------
# the Verilog-A model's pins, with its default (typical) parameters

def test_model_pins(tmp_path):
    openvaf, ngspice = shutil.which("openvaf"), shutil.which("ngspice")
    assert openvaf and ngspice, "openvaf and ngspice must be on PATH to test the model"
    compiled = subprocess.run([openvaf, str(ROOT / "model" / "apamir.va"), "-o", str(tmp_path / "apamir.osdi")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    deck = (CASES / "model_pins" / "pins.sp").read_text().replace(
        "../../../benches/apamir_sources.inc", str(ROOT / "benches" / "apamir_sources.inc"))
    (tmp_path / "pins.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "pins.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    states = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["state"]:
            states[words[1]] = [float(x) for x in words[2:]]
    assert set(states) == {"normal", "offset", "tail", "shutdown", "zero"}
    out, ref, idd, itest = states["normal"]
    zero = states["zero"]
    assert (out - zero[0]) / 20e-3 == pytest.approx(20, rel=5e-3)
    assert idd == pytest.approx(6.57e-6, rel=0.05) and itest == 0
    offset = states["offset"]
    assert offset[0] == pytest.approx(zero[0], abs=0.1e-3)
    tail = states["tail"]
    assert tail[3] == pytest.approx(0.992e-6, rel=0.01)
    assert tail[2] - idd == pytest.approx(tail[3], rel=0.01)
    shutdown = states["shutdown"]
    assert abs(shutdown[0] - shutdown[1]) < 1e-3 and shutdown[2] < 50e-9


def test_plots_are_written(tmp_path):
    v = np.arange(-5e-3, 35.1e-3, 5e-3)
    freq = np.logspace(2, 7, 101)
    time = np.linspace(0, 220e-6, 201)
    results = {"tt": {"points": {0.15: linearity.judge(v, 0.2 + 20 * v, 19.7, 20.3)},
                      "response": (freq, 20 / (1 + 1j * freq / 66e3)), "bandwidth": 66e3,
                      "step": (time, np.where(time > 20e-6, 0.9, 0.2)), "settle": (20e-6, 8e-6)}}
    linearity.plot(results, (19.7, 20.3), tmp_path)
    for name in ("gain_error.png", "model_bandwidth.png", "model_step.png"):
        assert (tmp_path / name).stat().st_size > 1000
