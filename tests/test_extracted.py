"""Tests of apamir.extracted (devices found by their nets) and apamir.netlist."""

import pytest

from apamir import extracted, netlist

SCHEMATIC = """\
.subckt front VDD VSS G A B
Xdda VDD VSS G A B dda
.ends front
.subckt dda VDD VSS G A B
XM1 A G S1 S1 sg13_lv_pmos w=5u l=10u
XM2 B G S1 S1 sg13_lv_pmos w=5u l=10u
XT S1 VSS VDD VDD sg13_lv_pmos w=8u l=0.3u
.ends dda
"""

EXTRACTED = """\
.subckt front VDD VSS G A B
X0 xdda_s1 G A xdda_s1 sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=2.5u l=10u
X1 A G xdda_s1 xdda_s1 sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=2.5u l=10u
X2 B G xdda_s1 xdda_s1 sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=10u
X3 xdda_s1 VSS VDD VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=8u l=0.3u
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=1u
Cw1 A VSS 1f
.ends front
"""


def devices(tmp_path, text, name):
    path = tmp_path / name
    path.write_text(text)
    return netlist.flatten(netlist.read_subcircuits(str(path)), "front", capacitors=True)[1]


def test_units_found_by_their_nets(tmp_path):
    mapping = extracted.device_map(devices(tmp_path, SCHEMATIC, "s.sp"), devices(tmp_path, EXTRACTED, "e.sp"))
    assert mapping == {"xdda.xm1": ["x0", "x1"], "xdda.xm2": ["x2"], "xdda.xt": ["x3"]}


def test_schematic_maps_to_itself(tmp_path):
    schematic = devices(tmp_path, SCHEMATIC, "s.sp")
    assert extracted.device_map(schematic, schematic)["xdda.xm1"] == ["xdda.xm1"]


def test_missing_width_fails(tmp_path):
    short = EXTRACTED.replace("w=5u l=10u", "w=2.5u l=10u")
    with pytest.raises(extracted.RunError, match="(?i)xm2"):
        extracted.device_map(devices(tmp_path, SCHEMATIC, "s.sp"), devices(tmp_path, short, "e.sp"))


def test_references_and_lists_rewritten():
    mapping = {"xdda.xm1": ["x0", "x1"], "xdda.xt": ["x3"]}
    text = ("title\nset pdevs = ( xdda.xm1 xdda.xt xdda.xm1 )\n"
            "let a = @n.xdut.xamp.xfront.xdda.xt.nsg13_lv_pmos[vdss]\n"
            "let i = @n.xdut.xamp.xfront.xdda.xm1.nsg13_lv_pmos[ids]\n")
    out = extracted.rewrite(text, mapping).splitlines()
    assert out[1] == "set pdevs = ( x0 x1 x3 )"
    assert out[2] == "let a = @n.xdut.xamp.xfront.x3.nsg13_lv_pmos[vdss]"
    assert out[3] == ("let i = (@n.xdut.xamp.xfront.x0.nsg13_lv_pmos[ids] + "
                      "@n.xdut.xamp.xfront.x1.nsg13_lv_pmos[ids])")


def test_a_non_current_of_several_units_fails():
    with pytest.raises(extracted.RunError, match="no sum"):
        extracted.rewrite("t\nlet a = @n.xdut.xamp.xfront.xdda.xm1.nsg13_lv_pmos[vdss]\n",
                          {"xdda.xm1": ["x0", "x1"]})


def test_unknown_device_fails():
    with pytest.raises(extracted.RunError, match="xm9"):
        extracted.rewrite("t\nset pdevs = ( xdda.xm9 )\n", {"xdda.xm1": ["x0"]})


def test_units_turned_to_the_schematic_drain(tmp_path):
    text, turned = extracted.orient(EXTRACTED, devices(tmp_path, SCHEMATIC, "s.sp"), "front")
    lines = text.splitlines()
    assert turned == 1
    assert lines[1] == "X0 A G xdda_s1 xdda_s1 sg13_lv_pmos as=1p ps=2u ad=3p pd=4u w=2.5u l=10u"
    assert lines[2:] == EXTRACTED.splitlines()[2:]


def test_param_of_the_header_left_out(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n")
    deck = tmp_path / "deck.sp"
    out = extracted.assemble(str(deck), "title\n.include x.inc\n.param vdd=1.2 vcm=0.1\n", str(header), "n.sp")
    assert out.splitlines() == ["title", f".include {header}", ".include n.sp",
                                f".include {tmp_path / 'x.inc'}", ".param vcm=0.1", ".param vdd=1.08"]


def test_param_of_the_header_restated_before_end(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run at ss\n.param vdd=1.08\n.include cells.spice\n")
    deck = tmp_path / "deck.sp"
    out = extracted.assemble(str(deck), "title\n.include s.inc\n.control\nop\n.endc\n.end\n", str(header), "n.sp")
    assert out.splitlines()[-3:] == [".endc", ".param vdd=1.08", ".end"]


def test_not_run_by_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert extracted.main(["benches/headroom.sp"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "g.sp"
    path.write_text(".subckt front A\nXM1 A sg13_lv_pmos w=1u\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.read_subcircuits(str(path)), "front")


def test_plain_capacitor_refused_in_a_drawn_block(tmp_path):
    path = tmp_path / "c.sp"
    path.write_text(".subckt front A B\nCW1 A B 1f\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="CW1"):
        netlist.flatten(netlist.read_subcircuits(str(path)), "front")


STRINGS = """\
.subckt front VDD VSS PB X1 X2
Xdda VDD VSS PB X1 X2 dda
.ends front
.subckt dda VDD VSS PB X1 X2
XA1 TA PB VDD VDD sg13_lv_pmos w=16u l=8u
XA2 X1 PB TA VDD sg13_lv_pmos w=16u l=8u
XB1 TB PB VDD VDD sg13_lv_pmos w=16u l=8u
XB2 X1 PB TB VDD sg13_lv_pmos w=16u l=8u
XC1 TC PB VDD VDD sg13_lv_pmos w=16u l=8u
XC2 X2 PB TC VDD sg13_lv_pmos w=16u l=8u
.ends dda
"""

# Magic's names for the three string midpoints, which the match could not tell apart; the
# string on X2 is drawn with the name that sorts first
STRINGS_DRAWN = """\
.subckt front VDD VSS PB X1 X2
X0 VDD PB net_1 VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=16u l=8u
X1 net_1 PB X2 VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=16u l=8u
X2 net_2 PB VDD VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=16u l=8u
X3 X1 PB net_2 VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=16u l=8u
X4 VDD PB net_3 VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=16u l=8u
X5 net_3 PB X1 VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=16u l=8u
.ends front
"""


def test_unlabelled_midpoints_named_through_their_upper_units(tmp_path):
    schematic = devices(tmp_path, STRINGS, "s.sp")
    drawn = devices(tmp_path, STRINGS_DRAWN, "e.sp")
    renamed = extracted.unlabelled_nets(schematic, drawn)
    # net_1 joins the string on X2, whatever its sorted place; net_2 and net_3 are X1's two
    assert renamed["net_1"] == "xdda_tc"
    assert sorted((renamed["net_2"], renamed["net_3"])) == ["xdda_ta", "xdda_tb"]
    for device in drawn:
        device.nets = [renamed.get(n.lower(), n) for n in device.nets]
    mapping = extracted.device_map(schematic, drawn)
    assert mapping["xdda.xc1"] == ["x0"] and mapping["xdda.xc2"] == ["x1"]


def test_named_netlist_text_keeps_other_words():
    text = "X0 VDD PB net_1 VDD m\nX9 net_10 net_1x a.net_1 b\n"
    assert extracted.rename_nets(text, {"net_1": "xdda_tc"}) == "X0 VDD PB xdda_tc VDD m\nX9 net_10 net_1x a.net_1 b\n"


def test_nodes_below_the_front_rewritten_flat():
    out = extracted.rewrite("let v1 = v(vdd) - v(xdut.xamp.xfront.xdda.xt1) + v(xdut.xamp.a)\n", {})
    assert out == "let v1 = v(vdd) - v(xdut.xamp.xfront.xdda_xt1) + v(xdut.xamp.a)\n"


def test_nodes_kept_on_a_hierarchical_front():
    line = "let v1 = v(xdut.xamp.xfront.xdda.xt1)\n"
    assert extracted.rewrite(line, {}, flat=False) == line


def test_unlabelled_midpoints_named_in_the_other_order(tmp_path):
    # the string on X2 drawn with the name that sorts last
    drawn_text = STRINGS_DRAWN.replace("net_1", "net_9")
    schematic = devices(tmp_path, STRINGS, "s.sp")
    drawn = devices(tmp_path, drawn_text, "e.sp")
    renamed = extracted.unlabelled_nets(schematic, drawn)
    assert renamed["net_9"] == "xdda_tc"
    assert sorted((renamed["net_2"], renamed["net_3"])) == ["xdda_ta", "xdda_tb"]


def test_net_that_cannot_be_named_leaves_its_devices_unmatched(tmp_path):
    # a drawn string whose upper unit sits on the wrong tail node: no pairing names its midpoint
    schematic = devices(tmp_path, STRINGS, "s.sp")
    drawn = devices(tmp_path, STRINGS_DRAWN.replace("X5 net_3 PB X1", "X5 net_3 PB X2"), "e.sp")
    renamed = extracted.unlabelled_nets(schematic, drawn)
    for device in drawn:
        device.nets = [renamed.get(n.lower(), n) for n in device.nets]
    with pytest.raises(extracted.RunError, match="matched by its nets"):
        extracted.device_map(schematic, drawn)
