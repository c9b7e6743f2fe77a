"""Tests of apamir.ctrl_equiv: the control's SPICE against the flow's netlist, by Yosys."""

from pathlib import Path

import pytest

from apamir import ctrl_equiv

CASES = Path(__file__).parent / "cases" / "flow"
KIT = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_nand2_2 Y A B VDD VSS
.ends
"""
DIRECTIONS = [("EN", "input"), ("TEMPTY", "input"), ("ON", "output"), ("ENB", "output")]


def case(name):
    return (CASES / name).read_text()


def kit(root, monkeypatch):
    """The kit's cell pins and a Liberty of their functions under root, as PDK_ROOT."""
    for path, text in ((ctrl_equiv.KIT_CELLS, KIT), (ctrl_equiv.KIT_LIBERTY, case("cells.lib"))):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(root))


cells = ctrl_equiv.kit_pins(KIT)


# READING

def test_spice_as_verilog():
    verilog = ctrl_equiv.to_verilog(ctrl_equiv.read_spice(case("ctrl.spice")), cells, "ctrl", DIRECTIONS)
    assert verilog.splitlines() == [
        "module ctrl (EN, TEMPTY, ON, ENB);",
        "  input EN;", "  input TEMPTY;", "  output ON;", "  output ENB;",
        "  sg13g2_nand2_1 XONSET (.Y(n_setn), .A(TEMPTY), .B(EN));",
        "  sg13g2_nand2_2 XONQ (.Y(ON), .A(n_setn), .B(n_onb));",
        "  sg13g2_nand2_1 XONQB (.Y(n_onb), .A(EN), .B(ON));",
        "  sg13g2_inv_1 XENB (.Y(ENB), .A(ON));",
        "endmodule",
    ]


def test_directions_of_the_flow_netlist():
    assert ctrl_equiv.port_directions(case("ctrl_synth.v")) == ("ctrl", DIRECTIONS)


def test_continuation_and_case_of_nets():
    spice = case("ctrl.spice").replace("ON ENB VDD VSS\n", "ON\n+ ENB VDD VSS\n").replace("XENB ENB ON", "XENB enb on")
    verilog = ctrl_equiv.to_verilog(ctrl_equiv.read_spice(spice), cells, "ctrl", DIRECTIONS)
    assert "  sg13g2_inv_1 XENB (.Y(ENB), .A(ON));" in verilog.splitlines()


def test_supply_on_a_signal_pin_becomes_a_constant():
    spice = case("ctrl.spice").replace("XONSET SETN TEMPTY EN", "XONSET SETN VDD EN")
    verilog = ctrl_equiv.to_verilog(ctrl_equiv.read_spice(spice), cells, "ctrl", DIRECTIONS)
    assert ".A(1'b1)" in verilog


def test_kit_capacitor_carries_no_logic():
    plain = ctrl_equiv.read_spice(case("ctrl.spice"))
    capped = case("ctrl.spice").replace("XENB ENB ON VDD VSS", "XC1 ON VSS cap_cmim w=10u l=10u\nXENB ENB ON VDD VSS")
    assert ctrl_equiv.read_spice(capped) == plain


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace(".ends ctrl\n", ""), "no complete"),
    (lambda t: t.replace("ctrl EN TEMPTY ON ENB", "ctrl EN TEMPTY ENB ON"), "in that order"),
    (lambda t: t.replace(" ENB VDD VSS\nX", " VDD VSS\nX"), "in that order"),
    (lambda t: t.replace("sg13g2_inv_1", "sg13g2_inv_8"), "not a cell of the kit"),
    (lambda t: t.replace("XENB ENB ON VDD", "XENB ENB ON"), "3 nets for 4 pins"),
    (lambda t: t.replace("XENB ENB ON VDD VSS", "XENB ENB ON VSS VDD"), "VDD pin on VSS"),
    (lambda t: t.replace("sg13g2_inv_1", "sg13g2_inv_1 m=2"), "not understood"),
    (lambda t: t.replace("XENB", "MENB"), "not understood"),
    (lambda t: t.replace("XENB ENB ON VDD VSS", "XC1 ON VSS VDD cap_cmim w=1u\nXENB ENB ON VDD VSS"), "not understood"),
    (lambda t: t + ".subckt other A VDD VSS\n.ends other\n", "more than one"),
])
def test_spice_that_cannot_be_read_fails(edit, message):
    with pytest.raises(ctrl_equiv.EquivError, match=message):
        ctrl_equiv.to_verilog(ctrl_equiv.read_spice(edit(case("ctrl.spice"))), cells, "ctrl", DIRECTIONS)


def test_port_without_direction_fails():
    with pytest.raises(ctrl_equiv.EquivError, match="no direction for port ENB"):
        ctrl_equiv.port_directions(case("ctrl_synth.v").replace("  output ENB;\n", ""))


# PROOF

def test_same_logic_is_proven(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    assert ctrl_equiv.check(CASES / "ctrl_synth.v", CASES / "ctrl.spice", tmp_path / "work") == 2


@pytest.mark.parametrize("edit, unproven", [
    (lambda t: t.replace("XENB ENB ON", "XENB ENB EN"), "ENB"),
    (lambda t: t.replace("XONQB ONB EN ON", "XONQB ONB TEMPTY ON"), "ON"),
    (lambda t: t.replace("XONSET SETN TEMPTY EN", "XONSET SETN TEMPTY TEMPTY"), "ON"),
])
def test_other_logic_is_not_proven(tmp_path, monkeypatch, edit, unproven):
    kit(tmp_path, monkeypatch)
    spice = tmp_path / "other.spice"
    spice.write_text(edit(case("ctrl.spice")))
    with pytest.raises(ctrl_equiv.EquivError, match=f"not proven for {unproven}"):
        ctrl_equiv.check(CASES / "ctrl_synth.v", spice, tmp_path / "work")


def test_missing_kit_or_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ctrl_equiv.EquivError, match="PDK_ROOT"):
        ctrl_equiv.check(CASES / "ctrl_synth.v", CASES / "ctrl.spice", tmp_path / "work")
    kit(tmp_path, monkeypatch)
    with pytest.raises(ctrl_equiv.EquivError, match="can't read"):
        ctrl_equiv.check(tmp_path / "none.v", CASES / "ctrl.spice", tmp_path / "work")
    (tmp_path / ctrl_equiv.KIT_LIBERTY).unlink()
    with pytest.raises(ctrl_equiv.EquivError, match="no Liberty"):
        ctrl_equiv.check(CASES / "ctrl_synth.v", CASES / "ctrl.spice", tmp_path / "work")


def test_main_exit_status(tmp_path, monkeypatch, capsys):
    kit(tmp_path, monkeypatch)
    args = [str(CASES / "ctrl_synth.v"), "--spice", str(CASES / "ctrl.spice"), "--work", str(tmp_path / "w")]
    assert ctrl_equiv.main(args) == 0
    assert "2 signals proven" in capsys.readouterr().out
    args[2] = str(tmp_path / "none.spice")
    assert ctrl_equiv.main(args) == 1
