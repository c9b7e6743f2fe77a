"""The model bench: the Verilog-A model fitted to block runs, and against the transistors."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from apamir import extracted, measure, modelfit, netlist
from apamir.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCE = ROOT / "model" / "apamir.va"
HINTS = BENCHES / "apamir_nodeset.inc"
CARD = "apamir_fit"
COMMON_MODES = (0.0, 0.15, 0.3)
INPUTS = (0.0, -5e-3, 5e-3, 15e-3, 25e-3, 35e-3)
TUNE_RUNS = 6
BANDWIDTH_TOLERANCE = 2e-3   # relative
OFFSET_TOLERANCE = 2e-6      # V, input-referred
START_CC = 2e-12             # F, the schematic's Miller capacitor
RAIL_MARGIN = 0.05           # V, how far beyond the supply the model's OUT may lie
# Parameters that keep the model's own defaults at every corner; the fit sets all others.
FIXED = ("cm_fit", "iref_nom", "vswing", "cb", "rz", "vsat_copy", "vlogic", "ron_off")

_POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
_PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


class RunError(RuntimeError):
    pass


def model_defaults(source=SOURCE):
    """{name: default} of the model's parameters, in the order of model/apamir.va."""
    try:
        text = source.read_text()
    except OSError as error:
        raise RunError(f"cannot read {source}: {error}") from None
    found = re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", text, re.M)
    if not found:
        raise RunError(f"{source} declares no real parameter")
    try:
        return {name: netlist.spice_value(value) for name, value in found}
    except netlist.NetlistError as error:
        raise RunError(f"{source}: {error}") from None


# --------------------------------------------------------------------------
# Running ngspice

def compile_model(folder):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise RunError("openvaf is not on PATH: the model cannot be compiled")
    target = folder / "apamir.osdi"
    result = subprocess.run([openvaf, str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise RunError(f"openvaf failed on {SOURCE}: {(result.stderr or result.stdout).strip()[-400:]}")
    return target


def deck_nodes(text):
    """Top-level node names and instance names of a deck."""
    nodes, instances = set(), set()
    for line in text.splitlines()[1:]:
        words = line.split()
        if not words or words[0][0] in "*.+" or words[0][0].lower() not in "xvriecbln":
            continue
        kind = words[0][0].lower()
        count = {"x": None, "n": None, "e": 4}.get(kind, 2)
        ports = [w for w in words[1:] if "=" not in w]
        ports = ports[:-1] if count is None else ports[:count]
        nodes.update(p.lower() for p in ports)
        if kind == "x":
            instances.add(words[0].lower())
    return nodes, instances


# The shared sources' parameters that the hints read, at a block deck's running state in normal mode
HINT_SWITCHES = {"en_dc": "1", "supply_start": "{vdd}", "offset_mode": "0", "tail_mode": "0"}


def block_hints(deck_text, hints_text):
    """The amplifier's start-up hints for a block deck whose nodes and instances are named as in
    apamir_amp: the prefix xdut.xamp. goes, a hint (or the resistor that makes its node) on a node
    the deck lacks is dropped, and the sources' parameters that the hints read are given their
    running state's values where the deck does not set them."""
    nodes, instances = deck_nodes(deck_text)
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.param\s+(.*)$", deck_text)
               for name in re.findall(r"(\w+)\s*=", name)}
    missing = [f"{name}={value}" for name, value in HINT_SWITCHES.items() if name not in defined]
    kept = [".param " + " ".join(missing)] if missing else []
    for line in hints_text.splitlines():
        line = line.replace("xdut.xamp.", "")
        match = re.match(r"\s*(?:\.nodeset\s+v\(([\w.]+)\)|rhint\d+\s+([\w.]+)\s)", line, re.I)
        if match:
            name = (match.group(1) or match.group(2)).lower()
            head = name.split(".")[0]
            if ("." in name and head not in instances) or ("." not in name and name not in nodes):
                continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def set_params(text, values):
    """The deck with its own .param defaults of these names replaced."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*\S+", re.I)
        found = [i for i, line in enumerate(lines) if re.match(r"\s*\.param\s", line, re.I) and pattern.search(line)]
        if len(found) != 1:
            raise RunError(f"the deck sets .param {name} {len(found)} times, expected once")
        lines[found[0]] = pattern.sub(f"{name}={value}", lines[found[0]])
    return "\n".join(lines) + "\n"


def replace_dut(text, lines):
    """The deck with the lines between its DUT and CONTROL banners replaced."""
    rows = text.splitlines()
    banners = [i for i, row in enumerate(rows) if row.strip() in ("* DUT", "* CONTROL")]
    if len(banners) != 2 or rows[banners[0]].strip() != "* DUT":
        raise RunError("the deck has no DUT section followed by a CONTROL section")
    return "\n".join(rows[:banners[0] + 1] + list(lines) + [""] + rows[banners[1]:]) + "\n"


def run_deck(folder, name, deck, header, netlist_path, extra=(), params=None, dut=None):
    """Run a bench deck of benches/ in folder, after the corner's header and netlist_path (the
    run's netlists, or the model's card); returns ngspice's stdout."""
    folder = Path(folder).resolve()
    text = set_params((BENCHES / deck).read_text(), params or {})
    if dut is not None:
        text = replace_dut(text, dut)
    assembled = extracted.assemble(str(BENCHES / deck), text, str(header), str(netlist_path)).splitlines()
    assembled[3:3] = list(extra)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(assembled) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    # An .op that only ngspice's transient fallback solved is taken as failed.
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|simulation interrupted|doanalyses|transient op", line, re.I)]
    if result.returncode != 0 or errors:
        raise RunError(f"ngspice failed on {deck} ({name}.log): {errors[0] if errors else f'exit {result.returncode}'}")
    return result.stdout


def printed(stdout, name, deck):
    values = [v for n, v in _PRINTED.findall(stdout) if n == name]
    if len(values) != 1:
        raise RunError(f"{deck} printed {name} {len(values)} times, expected once")
    value = float(values[0])
    if not math.isfinite(value):
        raise RunError(f"{deck} printed {name} = {values[0]}")
    return value


def loop_points(stdout, deck):
    """{(cm, v): (OUT, REF, IDD, IREF)} from the point lines; every point must be the running state."""
    points = {}
    for fields in _POINT.findall(stdout):
        try:
            cm, v = netlist.spice_value(fields[0]), netlist.spice_value(fields[1])
            out, ref, idd, pin, bad = (float(x) for x in fields[2:])
        except (ValueError, netlist.NetlistError) as error:
            raise RunError(f"{deck}: unreadable point line {' '.join(fields)} ({error})") from None
        if bad != 0:
            raise RunError(f"{deck}: the .op at common mode {cm} V, input {v} V is not the running state")
        key = (round(cm, 6), round(v, 6))
        if key in points:
            raise RunError(f"{deck}: the point at common mode {cm} V, input {v} V is printed twice")
        points[key] = (out, ref, idd, pin)
    expected = {(cm, v) for cm in COMMON_MODES for v in INPUTS}
    if set(points) != expected:
        raise RunError(f"{deck}: {len(points)} of the {len(expected)} points printed")
    return points


def closed_loop_response(folder, name):
    """OUT against the AC input from the run's loop_ac.txt, kept as NAME_ac.txt."""
    path = folder / f"{name}_ac.txt"
    (folder / "loop_ac.txt").replace(path)
    freq, vectors = measure.read_wrdata(path, scale="frequency")
    return freq, measure.vector(vectors, "v(out)", path)


# --------------------------------------------------------------------------
# Block runs and the fit

def column(folder, file, name):
    path = folder / file
    scale, vectors = measure.read_wrdata(path)
    return scale, np.real(measure.vector(vectors, name, path))


def front_parameters(folder, stdout, cm_fit, vswing):
    sweeps = {}
    for cm in COMMON_MODES:
        tag = f"{cm:g}"
        v_both, i_both = column(folder, f"pairs_both_{tag}.txt", "i(vb)")
        v_one, i_one = column(folder, f"pairs_p1_{tag}.txt", "i(vb)")
        v_two, i_two = column(folder, f"pairs_p2_{tag}.txt", "i(vb)")
        v1 = np.concatenate([v_both, v_one + modelfit.NUDGE, v_two])
        v2 = np.concatenate([v_both, v_one, v_two + modelfit.NUDGE])
        sweeps[cm] = (v1, v2, np.concatenate([i_both, i_one, i_two]))
    pairs = modelfit.fit_pairs(sweeps, cm_fit)
    up, i_up = column(folder, "rout_up.txt", "i(vb)")
    down, i_down = column(folder, "rout_down.txt", "i(vb)")
    rb = modelfit.output_resistance(np.concatenate([down, up]), np.concatenate([i_down, i_up]))
    rest = printed(stdout, "vb_rest_v", "model_front.sp")
    _, push = column(folder, "push.txt", "i(vb)")
    swing, i_swing = column(folder, "swing.txt", "i(vb)")
    return pairs, {"rb": rb, "vb_rest": rest, "ifold": modelfit.push_limit(push),
                   "b_low": modelfit.swing_floor(swing, i_swing, rest, pairs["itail1"], vswing),
                   "icopy": 1e-6 * printed(stdout, "itest_ua", "model_front.sp")}


def output_parameters(folder, vdd, ut):
    out, pull, fb, into_ref = [], [], [], []
    for file in ("pullup_up.txt", "pullup_down.txt"):
        scale, vectors = measure.read_wrdata(folder / file)
        out.append(scale)
        pull.append(np.real(measure.vector(vectors, "@n.xout.xmpu.nsg13_lv_pmos[ids]", folder / file)))
        fb.append(np.real(measure.vector(vectors, "v(fb)", folder / file)))
        into_ref.append(np.real(measure.vector(vectors, "i(vref)", folder / file)))
    out, pull, fb, into_ref = (np.concatenate(x) for x in (out, pull, fb, into_ref))
    parameters = modelfit.fit_pullup(vdd - out, np.abs(pull))
    parameters.update(modelfit.divider(out, fb, into_ref, 0.2))

    vb, vout, sink, leak_b, leak_i = [], [], [], [], []
    for level in ("0.5", "0.9", "0.1", "0.03"):
        for way in ("up", "down"):
            file = f"sink_{way}_{level}.txt"
            scale, vectors = measure.read_wrdata(folder / file)
            current = np.real(measure.vector(vectors, "@n.xout.xmcs8.nsg13_lv_nmos[ids]", folder / file))
            vb.append(scale)
            vout.append(np.full(len(scale), float(level)))
            sink.append(np.abs(current))
            if level == "0.5":
                leak_b.append(scale)
                leak_i.append(np.real(measure.vector(vectors, "i(vb)", folder / file)))
    sink_fit = modelfit.fit_sink(np.concatenate(vb), np.concatenate(vout), np.concatenate(sink), ut)
    parameters.update({k: v for k, v in sink_fit.items() if k != "rms_log"})
    at = modelfit.operating_b([sink_fit[k] for k in ("is_cs", "vt_cs", "n_cs", "va_cs")], 0.5,
                              parameters["ipull"], parameters["vsat_pull"], vdd, parameters["rdiv"], 0.2, ut)
    parameters["gb"] = modelfit.leak_conductance(np.concatenate(leak_b), np.concatenate(leak_i), at)

    current, vectors = measure.read_wrdata(folder / "iref.txt")
    pin = np.real(measure.vector(vectors, "v(iref)", folder / "iref.txt"))
    parameters["iref_slope"] = modelfit.diode_slope(current, vdd - pin)
    return parameters


def write_card(path, params):
    """The .model card of every parameter of model/apamir.va, each of which params must hold."""
    names = list(model_defaults())
    missing = [name for name in names if name not in params]
    if missing:
        raise RunError(f"the fit gives no value for {', '.join(missing)}")
    lines = [f".model {CARD} apamir_va"] + [f"+ {name}={params[name]:.8g}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def model_run(folder, header, osdi, params, run):
    card = folder / f"{CARD}.inc"
    write_card(card, params)
    name = f"model_loop_va{run}"
    stdout = run_deck(folder, name, "model_loop.sp", header, card,
                      extra=[".control", f"pre_osdi {osdi}", ".endc"], params={"model": 1},
                      dut=[f"ndut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest {CARD}"])
    return loop_points(stdout, "model_loop.sp (model)"), closed_loop_response(folder, name)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m apamir.model", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="The model bench, run by signoff as the command bench model: block runs at the corner,\n"
                    "the Verilog-A model's fit, and the model against the transistors in the same closed loop.",
        epilog="In $SIGNOFF_DIR, model/apamir.va is compiled with OpenVAF, benches/model_front.sp and\n"
               "benches/model_output.sp (the blocks) and benches/model_loop.sp (the closed loop) run after\n"
               "$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the fitted parameters are written as the .model\n"
               "card apamir_fit.inc, on which benches/model_loop.sp runs again. The input offset and the\n"
               "Miller capacitance are refined on the model until its zero-input output and closed-loop\n"
               "bandwidth match the transistors'.\n\n"
               "It prints gain_agree_pct, the largest disagreement of the closed-loop gain over the 15\n"
               "points, and the model's figures. points.txt lists each point.\n\n"
               "Exit status 1: a failed simulation, a transistor .op outside the running state, or a fit\n"
               "that does not hold.")
    parser.parse_args(argv)
    try:
        missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(v)]
        if missing:
            raise RunError(f"not run by signoff: {', '.join(missing)} unset")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, run_netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        try:
            vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise RunError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        ut = modelfit.thermal_voltage(temp)
        defaults = model_defaults()
        params = {name: defaults[name] for name in FIXED}
        cm_fit = params["cm_fit"]
        osdi = compile_model(folder)

        # BLOCK RUNS
        hints = HINTS.read_text()
        blocks = {}
        for deck in ("model_front.sp", "model_output.sp"):
            hint_file = folder / f"{Path(deck).stem}_hints.inc"
            hint_file.write_text(block_hints((BENCHES / deck).read_text(), hints))
            blocks[deck] = run_deck(folder, Path(deck).stem, deck, header, run_netlist, extra=[f".include {hint_file}"])
        pairs, front = front_parameters(folder, blocks["model_front.sp"], cm_fit, params["vswing"])
        output = output_parameters(folder, vdd, ut)

        # CLOSED LOOP ON TRANSISTORS
        stdout = run_deck(folder, "model_loop_tr", "model_loop.sp", header, run_netlist)
        transistors = loop_points(stdout, "model_loop.sp (transistors)")
        freq, response = closed_loop_response(folder, "model_loop_tr")
        bw_transistors = modelfit.bandwidth(freq, response)

        # FIT
        params.update({k: v for k, v in pairs.items() if k != "rms_fraction"})
        params.update(front)
        params.update(output)
        params["ut"] = ut
        out0, ref0, idd0, pin0 = transistors[(cm_fit, 0.0)]
        params["iref_vsg"] = vdd - pin0
        params["iq"] = idd0 - params["iref_nom"] - params["ipull"] * (1 - math.exp(-(vdd - out0) / params["vsat_pull"]))
        if params["iq"] <= 0:
            raise MeasureError(f"the supply current {idd0 * 1e6:.4g} uA leaves no quiescent current")
        zero = {cm: transistors[(cm, 0.0)][:2] for cm in COMMON_MODES}
        params.update(modelfit.fit_offset(params, zero))
        params["cc"] = START_CC

        # MODEL: offset and Miller capacitance refined on the model's own runs
        for run in range(1, TUNE_RUNS + 1):
            model, (freq, response) = model_run(folder, header, osdi, params, run)
            outside = sorted(p for p, v in model.items() if not -RAIL_MARGIN <= v[0] <= vdd + RAIL_MARGIN)
            if outside:
                raise RunError(f"the model's .op at common mode {outside[0][0]:g} V, input {outside[0][1] * 1e3:g} mV "
                               f"puts OUT outside the supply (model_loop_va{run}.log)")
            bw_model = modelfit.bandwidth(freq, response)
            model_zero = {cm: model[(cm, 0.0)][:2] for cm in COMMON_MODES}
            reached = modelfit.fit_offset(params, model_zero)
            target = modelfit.fit_offset(params, zero)
            step = {k: target[k] - reached[k] for k in ("vos", "vos_cm")}
            ratio = bw_model / bw_transistors
            if abs(step["vos"]) < OFFSET_TOLERANCE and abs(ratio - 1) < BANDWIDTH_TOLERANCE:
                break
            params["vos"] += step["vos"]
            params["vos_cm"] += step["vos_cm"]
            params["cc"] *= ratio
        else:
            raise MeasureError(f"the model's offset and bandwidth did not settle in {TUNE_RUNS} runs "
                               f"(bandwidth {bw_model:.4g} Hz against {bw_transistors:.4g} Hz)")

        # COMPARISON
        gains_model = modelfit.gains({p: v[0] for p, v in model.items()})
        gains_transistors = modelfit.gains({p: v[0] for p, v in transistors.items()})
        agree, worst = modelfit.gain_agreement(gains_model, gains_transistors)
        with open(folder / "points.txt", "w") as handle:
            handle.write("vcm_v vsense_mv gain_transistors gain_model disagreement_pct\n")
            for point in sorted(gains_model):
                handle.write(f"{point[0]:g} {point[1] * 1e3:g} {gains_transistors[point]:.6f} "
                             f"{gains_model[point]:.6f} {100 * abs(gains_model[point] / gains_transistors[point] - 1):.4f}\n")
    except (OSError, RunError, MeasureError, netlist.NetlistError) as error:
        print(f"apamir.model: {error}", file=sys.stderr)
        return 1

    gm1, gm2 = params["itail1"] / params["vpair1"], params["itail2"] / params["vpair2"]
    figures = {
        "gain_agree_pct": agree,
        "gain_vv": gm1 / (gm2 * params["kdiv"]),
        "vos_mv": 1e3 * params["vos"],
        "bw_khz": bw_model / 1e3,
        "bw_transistors_khz": bw_transistors / 1e3,
        "gm1_us": 1e6 * gm1,
        "gm2_us": 1e6 * gm2,
        "rb_gohm": params["rb"] / 1e9,
        "div_ratio": 1 / params["kdiv"],
        "rdiv_mohm": params["rdiv"] / 1e6,
        "cc_pf": params["cc"] * 1e12,
        "icopy_ua": params["icopy"] * 1e6,
        "idd_ua": idd0 * 1e6,
    }
    print(f"apamir.model: worst disagreement at common mode {worst[0]:g} V, input {worst[1] * 1e3:g} mV; "
          f"parameters in {CARD}.inc")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
