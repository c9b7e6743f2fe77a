"""Tests of apamir.liberty and apamir.logic: cell delays, event records, every check of the
logic's bench on made-up runs with known answers, and inputs from which no figure may come."""

from pathlib import Path

import numpy as np
import pytest

from apamir import liberty, logic
from apamir.liberty import LibertyError
from apamir.logic import RunError, Signal
from apamir.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "logic_cells" / "cells.lib").read_text()
US, NS = 1e-6, 1e-9


# --------------------------------------------------------------------------
# Cell delays

def test_least_delay_of_each_arc():
    arcs = liberty.cell_arcs(CELLS, "sg13g2_nand2_1")
    assert arcs == {("A", "Y"): (0.030, 0.025), ("B", "Y"): (0.050, 0.045)}
    assert liberty.cell_arcs(CELLS, "sg13g2_dlygate4sd3_1") == {("A", "X"): (0.400, 0.300)}


def test_sdf_keeps_rise_before_fall_and_scales_ps():
    text = liberty.sdf("top", [("sg13g2_dlygate4sd3_1", "u_dly")], CELLS)
    assert "(INSTANCE u_dly)" in text
    assert "(IOPATH A X (0.4000) (0.3000))" in text
    in_ps = CELLS.replace('time_unit : "1ns"', 'time_unit : "1ps"')
    assert "(IOPATH A X (0.0004) (0.0003))" in liberty.sdf("top", [("sg13g2_dlygate4sd3_1", "u")], in_ps)


def test_rtl_instances_skip_comments():
    text = """
    // sg13g2_inv_1 u_old (.Y(a), .A(b));
    /* sg13g2_buf_1 u_gone (.X(a), .A(b)); */
    (* keep = 1 *)
    sg13g2_nand2_1 u_set (.Y(s), .A(t), .B(e));
      sg13g2_dlygate4sd3_1 u_dly(.X(d), .A(t));
    """
    assert liberty.rtl_instances(text) == [("sg13g2_nand2_1", "u_set"), ("sg13g2_dlygate4sd3_1", "u_dly")]


@pytest.mark.parametrize("broken, message", [
    (CELLS.replace("sg13g2_dlygate4sd3_1", "sg13g2_other"), "not in the Liberty"),
    (CELLS.replace('"0.400, 0.500"', '"0.400, fast"'), "not a number"),
    (CELLS.replace('"0.300, 0.500"', '"0.300, -0.1"'), "zero or less"),
    (CELLS.replace("cell_fall (TIMING_DELAY_2x2) {\n          values (\"0.300", "cell_x (T) {\n          values (\"0.300"),
     "one cell_rise and one cell_fall"),
    (CELLS[:CELLS.rindex("cell (sg13g2_dlygate4sd3_1)") + 300], "ends inside"),
    (CELLS.replace('related_pin : "A";\n        cell_rise (TIMING_DELAY_2x2) {\n          values ("0.400',
                   'cell_rise (TIMING_DELAY_2x2) {\n          values ("0.400'), "no related_pin"),
])
def test_garbled_liberty_fails(broken, message):
    with pytest.raises(LibertyError, match=message):
        liberty.cell_arcs(broken, "sg13g2_dlygate4sd3_1")


def test_liberty_without_time_unit_fails():
    with pytest.raises(LibertyError, match="time_unit"):
        liberty.sdf("top", [("sg13g2_nand2_1", "u")], CELLS.replace('time_unit : "1ns";', ""))


# --------------------------------------------------------------------------
# Event records

def test_vcd_known_events():
    signals = logic.read_vcd(CASES / "logic_events" / "run.vcd")
    assert set(signals) == {"en", "on", "qset"}
    assert signals["en"].edges("1") == pytest.approx([10 * US])
    assert signals["on"].next_edge("0", 20 * US) == pytest.approx(80.00004 * US)
    assert signals["qset"].at(69 * US) == "1" and signals["qset"].at(71 * US) == "0"
    assert signals["qset"].unknown() == pytest.approx([80.00004 * US])


@pytest.mark.parametrize("edit, message", [
    (lambda t: "", "no \\$timescale"),
    (lambda t: t.replace("$timescale 1 ps $end", "$timescale 1 parsec $end"), "timescale"),
    (lambda t: t.replace("#10000050", "#1000o050"), "bad time"),
    (lambda t: t.replace('1"', '7"'), "unreadable change"),
    (lambda t: t.replace("$enddefinitions $end", ""), "enddefinitions"),
])
def test_garbled_vcd_fails(tmp_path, edit, message):
    path = tmp_path / "run.vcd"
    path.write_text(edit((CASES / "logic_events" / "run.vcd").read_text()))
    with pytest.raises(MeasureError, match=message):
        logic.read_vcd(path)


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        logic.read_vcd(tmp_path / "none.vcd")


# --------------------------------------------------------------------------
# A made-up run: EN rises at 10 us, a 5 ns EN-low pulse at 200 us, TM_OFS high from 100 to
# 150 us, TM_ITAIL high from 120 us on. Each test breaks one thing in it.

END = 400 * US


def _signal(name, start, events):
    times = [0.0] + [t for t, _ in events]
    values = [start] + [v for _, v in events]
    return Signal(name, times, values)


def run(window=60 * US, gap=0.5 * NS, on_delay=0.05 * NS, qset_lag=0.001 * NS, held=10 * NS,
        pulse=5 * NS, ion_gated=True):
    """Signals of a sound run; the arguments move one of its timings."""
    en_fall, en_back = 200 * US, 200 * US + pulse
    empty_again = en_fall + held
    on_first = 10 * US + on_delay
    on_again = max(en_back, empty_again) + on_delay
    s = {
        "en": _signal("en", "0", [(10 * US, "1"), (en_fall, "0"), (en_back, "1")]),
        "tempty": _signal("tempty", "1", [(12 * US, "0"), (empty_again, "1"), (on_again + 2 * US, "0")]),
        "tdone": _signal("tdone", "0", [(on_first + window, "1"), (en_fall + 1 * NS, "0"),
                                        (on_again + 55 * US, "1")]),
        "on": _signal("on", "0", [(on_first, "1"), (en_fall + 0.04 * NS, "0"), (on_again, "1")]),
        "tm_ofs": _signal("tm_ofs", "0", [(100 * US, "1"), (150 * US, "0")]),
        "tm_itail": _signal("tm_itail", "0", [(120 * US, "1")]),
    }
    s["enb"] = Signal("enb", s["on"].times, ["1" if v == "0" else "0" for v in s["on"].values])
    s["qset"] = _signal("qset", "1", [(on_first + window + qset_lag, "0"), (en_fall + 0.05 * NS, "1"),
                                      (on_again + 55 * US + qset_lag, "0")])
    s["qsetb"] = Signal("qsetb", s["qset"].times, ["1" if v == "0" else "0" for v in s["qset"].values])
    s["non"] = _signal("non", "1", [(100 * US, "0"), (150 * US + gap, "1")])
    s["ton"] = _signal("ton", "0", [(100 * US + gap, "1"), (150 * US, "0")])
    s["nonb"] = _signal("nonb", "0", [(100 * US, "1"), (150 * US + gap, "0")])
    s["tonb"] = _signal("tonb", "1", [(100 * US + gap, "0"), (150 * US, "1")])
    ion = [(120 * US, "1"), (en_fall + 0.04 * NS, "0"), (on_again, "1")] if ion_gated else [(120 * US, "1")]
    s["ion"] = _signal("ion", "0", ion)
    s["ionb"] = Signal("ionb", s["ion"].times, ["1" if v == "0" else "0" for v in s["ion"].values])
    return s


def failed(checks):
    return [c.name for c in checks if not c.passed]


def test_sound_run_passes_every_check():
    checks = logic.logic_checks(run(), END)
    assert not failed(checks)
    names = [c.name for c in checks]
    assert sum(n.startswith("enable at") for n in names) == 2
    assert sum(n.startswith("EN low at") for n in names) == 1
    assert sum(n.startswith("break before make") for n in names) == 2
    window = next(c for c in checks if c.name.startswith("enable at 10.000"))
    assert "window 60.000 us" in window.detail


@pytest.mark.parametrize("window", [30 * US, 100 * US])
def test_window_outside_limits_fails(window):
    assert failed(logic.enable_checks(run(window=window), END)) == ["enable at 10.000 us"]


def test_qset_falling_late_fails():
    assert failed(logic.enable_checks(run(qset_lag=5 * NS), END))


def test_on_rising_late_fails():
    assert failed(logic.enable_checks(run(on_delay=3 * NS), END))


def test_on_rising_before_timer_empty_fails():
    s = run()
    s["on"] = _signal("on", "0", [(10 * US, "1"), (200 * US + 0.04 * NS, "0"), (200 * US + 6 * NS, "1")])
    assert failed(logic.en_low_checks(s, END)) == ["EN low at 200.000 us for 5.00 ns"]


def test_en_low_not_latched_fails():
    s = run()
    s["on"] = _signal("on", "0", [(10 * US, "1")])
    assert failed(logic.en_low_checks(s, END))


@pytest.mark.parametrize("gap, passes", [(0.5 * NS, True), (0.0, False), (-0.3 * NS, False)])
def test_break_before_make(gap, passes):
    checks = logic.break_before_make_checks(run(gap=gap))
    edges = [c for c in checks if c.name.startswith("break before make")]
    assert len(edges) == 2
    assert all(c.passed == passes for c in edges)
    if gap < 0:
        assert not checks[-1].passed  # a make before break leaves both switches on


def test_ion_while_off_fails():
    checks = logic.ion_checks(run(ion_gated=False))
    assert "ION only while ON" in failed(checks)


def test_complement_and_unknown():
    s = run()
    s["tonb"] = _signal("tonb", "1", [(100 * US + 0.5 * NS, "0")])
    s["qset"] = _signal("qset", "1", [(20 * US, "x")])
    assert "TONB is the complement of TON" in failed(logic.complement_checks(s))
    assert failed(logic.unknown_checks(s)) == ["QSET never unknown"]


def test_run_without_a_short_pulse_cannot_be_judged():
    with pytest.raises(RunError, match="shorter than"):
        logic.logic_checks(run(pulse=2 * US), END)


def test_record_missing_a_node_cannot_be_judged():
    s = run()
    del s["tonb"]
    with pytest.raises(RunError, match="tonb"):
        logic.logic_checks(s, END)


# --------------------------------------------------------------------------
# The model's output

def waves(out_error=0.0, gain=logic.GAIN, vos_sign=1, itest=0.99e-6):
    """Made-up settled waves for run(): normal at 20 mV, offset mode from 100 to 150 us, the
    tail copy from 120 us on."""
    time = np.linspace(0, END, 40001)
    ref = np.full_like(time, 0.2)
    sense = np.full_like(time, 20e-3)
    ofs = (time >= 100 * US) & (time < 150 * US)
    on = (time >= 10 * US) & ~((time >= 200 * US) & (time < 200.1 * US))
    out = np.where(on, ref + np.where(ofs, vos_sign * logic.GAIN * logic.MODEL_VOS,
                                      gain * (sense + logic.MODEL_VOS)), ref) + out_error
    current = np.where(on & (time >= 120 * US), itest, 0.0)
    return time, {"out": out, "ref": ref, "inp": 0.15 + sense, "inn": np.full_like(time, 0.15),
                  "itest": current}


def test_model_states_known_answers():
    s = run()
    s["ton"] = _signal("ton", "0", [])  # hold normal mode, so that its span is long enough
    time, w = waves()
    checks = logic.model_checks(s, time, w, END)
    assert not failed([c for c in checks if not c.name.startswith("model in")])
    # Only normal mode with the copy on lasts long enough in this run; every other state is
    # listed as not read, and fails.
    assert [c.name for c in checks if c.name.startswith("model in")] == [
        "model in shutdown", "model in offset mode", "model in copy off"]
    normal = next(c for c in checks if "normal" in c.name)
    assert "OUT - REF 440.00 mV, expected 440.00 mV" in normal.detail


@pytest.mark.parametrize("kwargs", [{"gain": 10.0}, {"out_error": 10e-3}, {"itest": -0.99e-6},
                                    {"itest": 0.2e-6}])
def test_model_wrong_answers_fail(kwargs):
    s = run()
    s["ton"] = _signal("ton", "0", [])
    time, w = waves(**kwargs)
    assert failed([c for c in logic.model_checks(s, time, w, END) if not c.name.startswith("model in")])


@pytest.mark.parametrize("sign, passes", [(1, True), (-1, False)])
def test_model_offset_sign(sign, passes):
    s = run()
    s["ton"] = _signal("ton", "0", [(20 * US, "1")])  # offset mode from 20 us on
    time, w = waves()
    w["out"] = np.where(time >= 20 * US, 0.2 + sign * logic.GAIN * logic.MODEL_VOS, w["out"])
    checks = [c for c in logic.model_checks(s, time, w, END) if c.name.startswith("OUT at")]
    assert [c.name for c in checks] == ["OUT at 399.000 us, offset mode"]
    assert checks[0].passed == passes


# --------------------------------------------------------------------------
# The reset test's report

RESET = """\
reset power-up: pass, 160 outputs checked, 0 unknown, 0 wrong
reset inputs moving: pass, 81920 outputs checked, 0 unknown, 0 wrong
reset from running: FAIL, 160 outputs checked, 3 unknown, 1 wrong
reset total: 82240 outputs checked, 3 unknown, 1 wrong
"""


def test_reset_report_known_answer():
    checks, unknown, details = logic.reset_results(
        "reset from running: unknown output, copy 2 at 2600.000 ns\n" + RESET)
    assert unknown == 3
    assert failed(checks) == ["reset from running, shutdown values"]
    assert details == ["reset from running: unknown output, copy 2 at 2600.000 ns"]


@pytest.mark.parametrize("text, message", [
    ("", "no result"),
    (RESET.replace("reset inputs moving: pass, 81920 outputs checked, 0 unknown, 0 wrong\n", ""), "inputs moving"),
    (RESET.replace("82240 outputs", "82241 outputs"), "add up"),
    (RESET.replace("FAIL, 160", "pass, 160"), "against its counts"),
    (RESET.replace("160 outputs checked, 0 unknown", "0 outputs checked, 0 unknown").replace("82240", "82080"),
     "checked no output"),
])
def test_reset_report_garbled_fails(text, message):
    with pytest.raises(RunError, match=message):
        logic.reset_results(text)


# --------------------------------------------------------------------------
# The deck

@pytest.mark.parametrize("header", [None, "/run/header.spice"])
def test_deck_is_filled_in(tmp_path, header):
    text = logic.write_deck(tmp_path, "/run/apamir.osdi", 1.2, header).read_text()
    assert text.splitlines()[0].startswith("Apamir control logic")
    assert "pre_osdi /run/apamir.osdi" in text
    assert f"vos={logic.MODEL_VOS:g}" in text
    assert (".include /run/header.spice" if header else ".param vdd=1.2") in text
    assert "$" not in text
