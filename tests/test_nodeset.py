"""Tests of apamir.nodeset, the generator of the DC benches' start-up hints."""

import re

import pytest

from apamir import nodeset
from apamir.nodeset import ListingError

KIT = {"tt": (1.208, 1360), "ss": (0.4939, 1360), "ff": (1.431, 1360), "sf": (0.8509, 1360), "fs": (1.3195, 1360)}
RSH = {"typ": 1360, "bcs": 1020, "wcs": 1700}
# The corners and crossings: process, temperature, supply, res corner
POINTS = [("tt", 27, 1.2, "typ"), ("ss", -20, 1.08, "wcs"), ("ss", -20, 1.32, "typ"), ("ss", 85, 1.08, "typ"),
          ("ss", -20, 1.08, "bcs"), ("ff", 85, 1.32, "bcs"), ("ff", 85, 1.08, "typ"), ("ff", -20, 1.32, "typ"),
          ("ff", 85, 1.32, "wcs"), ("sf", 85, 1.08, "typ"), ("sf", -20, 1.08, "typ"), ("fs", -20, 1.08, "typ"),
          ("fs", 85, 1.08, "typ")]
SIGN = {"tt": 0, "ss": 1, "ff": -1, "sf": 0.5, "fs": -0.5}


def levels(process, temp, vdd, rsh, vcm, state):
    """A made-up amplifier: levels linear in temperature, supply and rhigh, each process its own."""
    s, t, r = SIGN[process], (temp - 27) / 100, (rsh - 1360) / 340
    running = state == nodeset.RUNNING
    nodes = {
        "cm": vcm, "inn": vcm, "inp": vcm, "itest": 0.6, "vdd": vdd,
        "xdut.xamp.on": vdd if running else 0.0, "xdut.xamp.qset": 0.0,
        # qn low and falling with temperature; qp from the supply
        "xdut.xamp.qn": 0.50 + 0.05 * s - 0.03 * t + 0.002 * r,
        "xdut.xamp.qp": vdd - 0.45 - 0.04 * s + 0.02 * t,
        # s1 follows the common mode at 0.9 V/V, xa does not
        "xdut.xamp.xfront.xdda.s1": 0.44 + 0.05 * s + 0.9 * vcm - 0.06 * t,
        "xdut.xamp.xfront.xa": 0.17 + 0.01 * s,
        "out": 0.2, "iref": vdd - 0.39 - 0.05 * s + 0.03 * t if running else vdd,
        "xdut.xamp.g1p": vcm, "xdut.xamp.icopy": vdd,
    }
    for name in list(nodeset.OFFSET_MODE) + list(nodeset.TAIL_MODE):
        nodes.setdefault(name, vdd if nodeset.OFFSET_MODE.get(name, nodeset.TAIL_MODE.get(name)) == "low" else 0.0)
    if state == nodeset.SHUTDOWN:
        nodes["xdut.xamp.qn"] = 0.01 + 0.02 * t
    if state == nodeset.UNPOWERED:
        # every node near 0 V but those that the bench's sources hold
        nodes.update({name: 0.0 for name in nodes if name.startswith("xdut.") or name == "iref"})
        nodes.update({"vdd": 0.0, "out": 0.2, "xdut.xamp.qn": 0.003 + 0.001 * s, "xdut.xamp.g1p": vcm})
    return nodes


def table(nodes, extracted=True):
    """A wrdata table of one listing: names, one earlier row, and the last row."""
    names = ["time", "vvdd#branch", "n.xdut.xamp.xbias.xdl1.nsg13_lv_pmos#gp"]
    values = [2.5e-4, -6e-6, 0.8]
    for name, value in nodes.items():
        names.append(name.replace("xfront.xdda.s1", "xfront.xdda_s1") if extracted else name)
        values.append(value)
    return " ".join(names) + "\n" + " ".join("0" for _ in names) + "\n" + " ".join(f"{v:.9g}" for v in values) + "\n"


def conditions(process, temp, vdd, res, vcm):
    nmos, _ = KIT[process]
    return (f"op1.settle_temp = {temp}\nconst.settle_vdd = {vdd}\nconst.settle_vcm = {vcm}\n"
            f"const.settle_nmos_ctl = {nmos}\nconst.settle_rsh_rhigh = {RSH[res]}\n")


# Each view's front, as the run's cells.spice holds it: flat and extracted, or in its blocks
CELLS = {
    "extracted": ".subckt apamir_front VDD VSS PB QP QN G1P G1N FB REF A B ICOPY\n"
                 "X0 xdda_s1 G1N xa VDD sg13_lv_pmos w=1u l=1u\n.ends apamir_front\n",
    "schematic": ".subckt apamir_dda VDD XA G1N\nXM1 s1 G1N XA VDD sg13_lv_pmos w=1u l=1u\nR1 s1 VDD 1k\n.ends\n"
                 ".subckt apamir_front VDD VSS PB QP QN G1P G1N FB REF A B ICOPY\n"
                 "xdda VDD xa G1N apamir_dda\n.ends apamir_front\n",
}


def write_runs(folder, points=POINTS, change=None):
    """One settle run folder for each point, common mode and view; VIEW:FOLDER specs."""
    specs = []
    for process, temp, vdd, res in points:
        for vcm in (0.0, 0.3):
            for view in nodeset.VIEWS:
                run = folder / f"{view}_{process}_{temp}_{vdd}_{res}_{vcm}"
                run.mkdir()
                (run / "conditions.txt").write_text(conditions(process, temp, vdd, res, vcm))
                (run / "cells.spice").write_text(CELLS[view])
                found = {}
                for state in nodeset.STATES:
                    found[state] = levels(process, temp, vdd, RSH[res], vcm, state)
                    if change:
                        change(found[state], process, temp, vdd, res, vcm, view, state)
                extracted = view == "extracted"
                (run / "settle.txt").write_text(table(found[nodeset.RUNNING], extracted))
                (run / "shutdown.txt").write_text(table(found[nodeset.SHUTDOWN], extracted))
                (run / "unpowered.txt").write_text(table(found[nodeset.UNPOWERED], extracted))
                specs.append(f"{view}:{run}")
    return specs


def fit_of(folder, **options):
    runs = [(spec.split(":")[0], nodeset.read_run(*spec.split(":", 1))) for spec in write_runs(folder, **options)]
    return nodeset.Fit(nodeset.merged_listings(runs))


@pytest.fixture
def fit(tmp_path):
    return fit_of(tmp_path)


def hint(lines, node):
    found = [line for line in lines if line.startswith(f".nodeset v({node})=")]
    assert len(found) == 1, found
    return found[0][len(f".nodeset v({node})="):].strip("{}")


def evaluate(text, process, temp, vdd, res="typ", vcm=0.0, running=1, powered=1, offset=0, tail=0):
    """A hint's expression as ngspice reads it, at one point."""
    index = nodeset.PROCESSES.index(process)
    names = {"hint_t": (temp - 27) / 100, "hint_v": (vdd - 1.2) / 0.12, "hint_r": (RSH[res] - 1360) / 340,
             "vdd": vdd, "apamir_vcm": vcm, "apamir_running": running, "apamir_powered": powered, "offset_mode": offset,
             "tail_mode": tail, "apamir_pick": lambda *picks: picks[index]}
    return eval(text, {"__builtins__": {}}, names)


def test_every_listed_level_is_met_exactly(fit):
    lines = nodeset.hint_lines(fit)
    for process, temp, vdd, res in POINTS:
        for vcm in (0.0, 0.3):
            expected = levels(process, temp, vdd, RSH[res], vcm, nodeset.RUNNING)
            for node in ("xdut.xamp.qn", "xdut.xamp.qp", "xdut.xamp.xfront.xdda.s1", "xdut.xamp.xfront.xdda_s1", "iref"):
                name = node.replace("xdda_s1", "xdda.s1")
                assert evaluate(hint(lines, node), process, temp, vdd, res, vcm) == pytest.approx(expected[name], abs=2e-6)


def test_levels_between_the_listed_points_follow_the_fitted_terms(fit):
    lines = nodeset.hint_lines(fit)
    # sf at 27 C lies halfway between sf_cold and sf_hot: 0.50 + 0.025 - 0.03 * 0 = 0.525 V
    assert evaluate(hint(lines, "xdut.xamp.qn"), "sf", 27, 1.08) == pytest.approx(0.525, abs=2e-6)
    # ss at 1.2 V, 27 C, typical rhigh: 0.55 - 0.03 * 0 = 0.55 V; qp is 0.49 V below the supply
    assert evaluate(hint(lines, "xdut.xamp.qn"), "ss", 27, 1.2) == pytest.approx(0.55, abs=2e-6)
    assert evaluate(hint(lines, "xdut.xamp.qp"), "ss", 27, 1.2) == pytest.approx(1.2 - 0.49, abs=2e-6)
    # tt has one point: the level below VDD/2 stays, the one above follows the supply
    assert evaluate(hint(lines, "xdut.xamp.qn"), "tt", 85, 1.32) == pytest.approx(0.5, abs=2e-6)
    assert evaluate(hint(lines, "xdut.xamp.qp"), "tt", 27, 1.32) == pytest.approx(1.32 - 0.45, abs=2e-6)


def test_unequal_processes_in_both_orders_keep_their_own_places(tmp_path):
    def swap(nodes, process, temp, vdd, res, vcm, view, state):
        if process in ("sf", "fs"):
            nodes["xdut.xamp.qn"] = 0.61 if process == "sf" else 0.39

    def swapped(nodes, process, temp, vdd, res, vcm, view, state):
        if process in ("sf", "fs"):
            nodes["xdut.xamp.qn"] = 0.39 if process == "sf" else 0.61

    for change, sf, fs in ((swap, 0.61, 0.39), (swapped, 0.39, 0.61)):
        folder = tmp_path / change.__name__
        folder.mkdir()
        lines = nodeset.hint_lines(fit_of(folder, change=change))
        assert evaluate(hint(lines, "xdut.xamp.qn"), "sf", 85, 1.08) == pytest.approx(sf, abs=2e-6)
        assert evaluate(hint(lines, "xdut.xamp.qn"), "fs", 85, 1.08) == pytest.approx(fs, abs=2e-6)


def test_process_parameter_numbers_the_kit_corners_as_the_pick_does():
    line = nodeset.process_param()
    expression = re.fullmatch(r"\.param apamir_process = \{(.*)\}", line).group(1)
    for process, (nmos, _) in KIT.items():
        value = None
        for part in expression.split(" : "):
            if "?" not in part:
                value = int(part)
                break
            condition, index = part.split(" ? ")
            if eval(condition, {}, {"sg13g2_lv_nmos_ctl": nmos}):
                value = int(index)
                break
        assert value == nodeset.PROCESSES.index(process) and nodeset.process_of(nmos) == process


def test_common_mode_term_only_where_the_node_moves(fit):
    lines = nodeset.hint_lines(fit)
    assert "vcm" in hint(lines, "xdut.xamp.xfront.xdda.s1")
    assert "vcm" not in hint(lines, "xdut.xamp.qn") and "vcm" not in hint(lines, "out")
    assert evaluate(hint(lines, "xdut.xamp.xfront.xdda.s1"), "tt", 27, 1.2, vcm=0.15) == pytest.approx(0.575, abs=2e-6)


def test_shutdown_levels_with_en_low_and_unpowered_ones_from_vdd_0(fit):
    lines = nodeset.hint_lines(fit)
    assert evaluate(hint(lines, "xdut.xamp.qn"), "ff", 85, 1.32, running=0) == pytest.approx(0.0216, abs=2e-6)
    assert evaluate(hint(lines, "iref"), "ss", -20, 1.08, "wcs", running=0) == pytest.approx(1.08, abs=2e-6)
    # unpowered levels are plain volts, never taken from the supply
    assert evaluate(hint(lines, "iref"), "ss", -20, 1.08, "wcs", running=0, powered=0) == 0
    assert evaluate(hint(lines, "xdut.xamp.qn"), "ss", -20, 1.32, running=0, powered=0) == pytest.approx(0.004, abs=2e-6)
    assert evaluate(hint(lines, "out"), "ff", 85, 1.32, "bcs", running=0, powered=0) == pytest.approx(0.2, abs=2e-6)
    assert "vdd" not in hint(lines, "xdut.xamp.qn").split("(1-apamir_powered)")[1]


def test_test_modes_set_their_nodes_and_leave_the_others(fit):
    lines = nodeset.hint_lines(fit)
    on = {"offset": 1, "tail": 1}
    assert evaluate(hint(lines, "xdut.xamp.non"), "tt", 27, 1.2) == pytest.approx(1.2)
    assert evaluate(hint(lines, "xdut.xamp.non"), "tt", 27, 1.2, offset=1) == 0
    assert evaluate(hint(lines, "xdut.xamp.ton"), "sf", 85, 1.08, offset=1) == pytest.approx(1.08)
    assert evaluate(hint(lines, "xdut.xamp.g1p"), "tt", 27, 1.2, vcm=0.3, offset=1) == pytest.approx(0.3, abs=2e-6)
    assert evaluate(hint(lines, "xdut.xamp.icopy"), "ff", 85, 1.32, "bcs", tail=1) == pytest.approx(0.6, abs=2e-6)
    assert evaluate(hint(lines, "xdut.xamp.icopy"), "ff", 85, 1.32, "bcs") == pytest.approx(1.32, abs=2e-6)
    assert evaluate(hint(lines, "xdut.xamp.ionb"), "tt", 27, 1.2, **on) == 0
    assert evaluate(hint(lines, "xdut.xamp.qn"), "tt", 27, 1.2, **on) == pytest.approx(0.5, abs=2e-6)
    # TM_ITAIL reaches its switch through ON alone; TM_OFS with EN low too
    assert evaluate(hint(lines, "xdut.xamp.ionb"), "tt", 27, 1.2, running=0, tail=1) == pytest.approx(1.2)
    assert evaluate(hint(lines, "xdut.xamp.nonb"), "tt", 27, 1.2, running=0, offset=1) == pytest.approx(1.2)


def test_front_nodes_under_both_names_each_made_a_node(fit):
    lines = nodeset.hint_lines(fit)
    assert hint(lines, "xdut.xamp.xfront.xdda.s1") == hint(lines, "xdut.xamp.xfront.xdda_s1")
    phantoms = [line.split()[1] for line in lines if line.startswith("rhint")]
    assert "xdut.xamp.xfront.xdda.s1" in phantoms and "xdut.xamp.xfront.xdda_s1" in phantoms
    assert "xdut.xamp.qn" not in phantoms and all(line.endswith(" 0 1e15") for line in lines if line.startswith("rhint"))


def test_the_sources_nodes_left_out_and_the_pins_hinted(fit):
    lines = nodeset.hint_lines(fit)
    assert not [line for line in lines if line.startswith((".nodeset v(cm)", ".nodeset v(inp)", ".nodeset v(vdd)"))]
    assert hint(lines, "iref") and hint(lines, "out")
    assert not [line for line in lines if "#" in line]


def test_the_four_corners_temperatures_follow_their_processes_and_a_crossing_reloads(fit):
    lines = nodeset.hint_lines(fit)
    line = next(line for line in lines if line.startswith(".param apamir_temp = "))
    chain = line[len(".param apamir_temp = {"):-1].split(" : ")
    temps = {int(re.fullmatch(r"apamir_process == (\d+) \? (\S+)", part).group(1)): float(part.split("? ")[1])
             for part in chain[:-1]}
    temps[nodeset.PROCESSES.index("tt")] = float(chain[-1])
    assert [temps[nodeset.PROCESSES.index(p)] for p in ("tt", "ss", "ff", "sf")] == [27, -20, 85, 85]
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert "    alterparam apamir_temp = $temp" in control and "    reset" in control


def test_amp_variant_drops_one_level(fit):
    lines = nodeset.for_amp(nodeset.hint_lines(fit))
    assert hint(lines, "xdut.qn")
    assert not [line for line in lines if "xdut.xamp." in line]


def test_bias_variant_keeps_the_bias_block_in_its_running_state(fit):
    lines = nodeset.for_bias(nodeset.hint_lines(fit))
    assert hint(lines, "qn") and hint(lines, "iref") and ".param apamir_running = 1 apamir_powered = 1" in lines
    # the bias block's bench sets no input common mode
    assert ".param apamir_vcm = 0" in lines and not [line for line in lines if "{vcm}" in line]
    assert not [line for line in lines if line.startswith("rhint") or "xfront" in line or "v(non)" in line]


def test_main_writes_every_file(tmp_path):
    specs = write_runs(tmp_path)
    args = ["--out", str(tmp_path / "a.inc"), "--amp-out", str(tmp_path / "b.inc"), "--bias-out", str(tmp_path / "c.inc")]
    assert nodeset.main(args + specs) == 0
    text = (tmp_path / "a.inc").read_text()
    assert text.startswith("* Generated by `python3 -m apamir.nodeset`")
    assert "alterparam apamir_temp = $temp" in text
    assert "v(xdut.xamp.qn)" in text and "v(xdut.qn)" in (tmp_path / "b.inc").read_text()
    assert "v(qn)" in (tmp_path / "c.inc").read_text()


def test_main_missing_listing_fails_and_writes_nothing(tmp_path, capsys):
    specs = write_runs(tmp_path)
    (tmp_path / specs[5].split(":", 1)[1] / "shutdown.txt").unlink()
    out = tmp_path / "a.inc"
    assert nodeset.main(["--out", str(out), "--amp-out", str(tmp_path / "b.inc"), "--bias-out", str(tmp_path / "c.inc")]
                        + specs) == 1
    assert "shutdown.txt" in capsys.readouterr().err
    assert not out.exists()


def test_main_bad_spec_fails(tmp_path):
    files = ["--out", str(tmp_path / "a"), "--amp-out", str(tmp_path / "b"), "--bias-out", str(tmp_path / "c")]
    assert nodeset.main(files + ["drawn:x"]) == 1
    assert nodeset.main(files + ["extracted:"]) == 1


def test_point_without_its_second_common_mode_fails(tmp_path):
    specs = [spec for spec in write_runs(tmp_path) if not spec.endswith("sf_-20_1.08_typ_0.3")]
    runs = [(spec.split(":")[0], nodeset.read_run(*spec.split(":", 1))) for spec in specs]
    with pytest.raises(ListingError, match="sf at -20 C.*common mode 0.3"):
        nodeset.Fit(nodeset.merged_listings(runs))


def test_point_in_one_view_only_fails(tmp_path):
    specs = [spec for spec in write_runs(tmp_path) if "schematic_ff_85_1.08" not in spec]
    runs = [(spec.split(":")[0], nodeset.read_run(*spec.split(":", 1))) for spec in specs]
    with pytest.raises(ListingError, match="in one view only"):
        nodeset.merged_listings(runs)


def test_missing_process_fails(tmp_path):
    with pytest.raises(ListingError, match="process fs"):
        fit_of(tmp_path, points=[point for point in POINTS if point[0] != "fs"])


def test_listings_with_other_nodes_fail(tmp_path):
    def extra(nodes, process, temp, vdd, res, vcm, view, state):
        if process == "ff" and vcm == 0.3:
            nodes["xdut.xamp.other"] = 0.1

    with pytest.raises(ListingError, match="other nodes than the first"):
        fit_of(tmp_path, change=extra)


def test_other_nodes_outside_the_front_between_views_fail(tmp_path):
    def extra(nodes, process, temp, vdd, res, vcm, view, state):
        if view == "schematic":
            nodes["xdut.xamp.other"] = 0.1

    with pytest.raises(ListingError, match="outside the front differ"):
        fit_of(tmp_path, change=extra)


def test_listing_outside_its_state_fails(tmp_path):
    def stuck(nodes, process, temp, vdd, res, vcm, view, state):
        if process == "ss" and state == nodeset.RUNNING:
            nodes["xdut.xamp.qset"] = vdd

    with pytest.raises(ListingError, match="not the running state"):
        fit_of(tmp_path, change=stuck)


def test_unpowered_listing_with_vdd_up_fails(tmp_path):
    def powered(nodes, process, temp, vdd, res, vcm, view, state):
        if state == nodeset.UNPOWERED and process == "ff":
            nodes["vdd"] = 0.1

    with pytest.raises(ListingError, match="unpowered.txt: VDD at 0.1 V, not 0 V"):
        fit_of(tmp_path, change=powered)


def test_listing_at_another_supply_than_its_run_fails(tmp_path):
    def short(nodes, process, temp, vdd, res, vcm, view, state):
        if state == nodeset.SHUTDOWN and process == "tt":
            nodes["vdd"] = 1.06

    with pytest.raises(ListingError, match="VDD 1.06 V, where the run's supply is 1.2 V"):
        fit_of(tmp_path, change=short)


def test_mode_rule_on_a_missing_node_fails(tmp_path):
    def lose(nodes, process, temp, vdd, res, vcm, view, state):
        del nodes["xdut.xamp.xctrl.tm_ofsd"]

    with pytest.raises(ListingError, match="test-mode hints name xdut.xamp.xctrl.tm_ofsd"):
        fit_of(tmp_path, change=lose)


def test_second_run_at_one_point_fails(tmp_path):
    specs = write_runs(tmp_path)
    extra = tmp_path / "again"
    extra.mkdir()
    specs += write_runs(extra, points=[("sf", 85, 1.08, "typ")])
    runs = [(spec.split(":")[0], nodeset.read_run(*spec.split(":", 1))) for spec in specs]
    with pytest.raises(ListingError, match="two extracted runs"):
        nodeset.merged_listings(runs)


def test_points_that_no_terms_fit_fail(tmp_path):
    # three temperatures of sf at one supply, qn bent: two terms can't meet all three
    def bent(nodes, process, temp, vdd, res, vcm, view, state):
        if process == "sf" and state == nodeset.RUNNING:
            nodes["xdut.xamp.qn"] = 0.5 + (0.02 if temp == 27 else 0.0)

    with pytest.raises(ListingError, match="xdut.xamp.qn, running, sf: the fit misses"):
        fit_of(tmp_path, points=POINTS + [("sf", 27, 1.08, "typ")], change=bent)


def test_garbled_value_fails():
    text = table(levels("tt", 27, 1.2, 1360, 0, nodeset.RUNNING)).replace("0.5 ", "0.5V ")
    with pytest.raises(ListingError, match="not a number"):
        nodeset.read_listing(text)


def test_short_row_fails():
    with pytest.raises(ListingError, match="3 values for 4 names"):
        nodeset.read_listing("time vdd xdut.a out\n1 2 3\n")


def test_listing_without_vdd_fails():
    with pytest.raises(ListingError, match="no node vdd"):
        nodeset.read_listing("time xdut.a\n0 0.4\n")


def test_listing_without_amplifier_nodes_fails():
    with pytest.raises(ListingError, match="no node of the amplifier"):
        nodeset.read_listing("time vdd out\n0 1.2 0.2\n")


def test_empty_listing_fails():
    with pytest.raises(ListingError, match="no row"):
        nodeset.read_listing("")


def test_conditions_missing_or_garbled_fail():
    good = conditions("tt", 27, 1.2, "typ", 0.0)
    assert nodeset.read_conditions(good) == ("tt", 27.0, 1.2, 1360.0, 0.0)
    with pytest.raises(ListingError, match="no settle_rsh_rhigh"):
        nodeset.read_conditions(good.replace("settle_rsh_rhigh", "rsh"))
    with pytest.raises(ListingError, match="not a number"):
        nodeset.read_conditions(good.replace("= 27", "= 27C"))
    with pytest.raises(ListingError, match="common mode 0.1"):
        nodeset.read_conditions(conditions("tt", 27, 1.2, "typ", 0.1))


def test_device_inner_node_gets_no_flat_twin():
    assert nodeset.front_names("xdut.xamp.xfront.xload.xcqn.1") == ["xdut.xamp.xfront.xload.xcqn.1"]
    assert nodeset.front_names("xdut.xamp.xfront.x37.1") == ["xdut.xamp.xfront.x37.1"]
    assert nodeset.front_names("xdut.xamp.xfront.xdda.s1") == ["xdut.xamp.xfront.xdda.s1",
                                                               "xdut.xamp.xfront.xdda_s1"]
    assert nodeset.front_names("xdut.xamp.xfront.xa") == ["xdut.xamp.xfront.xa"]
    assert nodeset.front_names("xdut.xamp.qn") == ["xdut.xamp.qn"]


def test_front_names_the_run_lacks_are_dropped(tmp_path):
    def stale(nodes, *_):
        # a node that an earlier generation's resistor made, in no front of this run
        nodes["xdut.xamp.xfront.net_1_41_43_76"] = 0.069
    lines = nodeset.hint_lines(fit_of(tmp_path, change=stale))
    assert not [line for line in lines if "net_1_41_43_76" in line]
    assert hint(lines, "xdut.xamp.xfront.xdda.s1") and hint(lines, "xdut.xamp.xfront.xa")


def test_front_nets_of_both_views():
    nets, _ = nodeset.front_nets(CELLS["schematic"])
    assert nets == {"xdut.xamp.xfront.xa", "xdut.xamp.xfront.xdda.s1"}
    nets, devices = nodeset.front_nets(CELLS["extracted"])
    assert nets == {"xdut.xamp.xfront.xdda_s1", "xdut.xamp.xfront.xa"} and devices == {"xdut.xamp.xfront.x0"}
    with pytest.raises(nodeset.ListingError):
        nodeset.front_nets(".subckt apamir_out VDD VSS\n.ends\n")


def test_run_without_cells_fails(tmp_path):
    spec = write_runs(tmp_path)[0]
    folder = spec.split(":", 1)[1]
    (tmp_path / folder.rsplit("/", 1)[1] / "cells.spice").unlink()
    with pytest.raises(nodeset.ListingError):
        nodeset.read_run(*spec.split(":", 1))
