"""Tests of apamir.noise_parts (each block's share of the output noise)."""

import math

import pytest

from apamir import noise_parts

SCHEMATIC = """\
.subckt front VDD VSS G A B
Xdda VDD VSS G A B dda
.ends front
.subckt dda VDD VSS G A B
XM1A A G S1 VDD sg13_lv_pmos w=5u l=10u
XM1B B G S1 VDD sg13_lv_pmos w=5u l=10u
XT1U S1 VSS VDD VDD sg13_lv_pmos w=8u l=0.3u
.ends dda
"""

EXTRACTED = """\
.subckt front VDD VSS G A B
X0 xdda_s1 G A VDD sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=2.5u l=10u
X1 A G xdda_s1 VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=2.5u l=10u
X2 B G xdda_s1 VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=10u
X3 xdda_s1 VSS VDD VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=8u l=0.3u
.ends front
"""

PAIR = "n.xdut.xamp.xfront.xdda.xm1a1.nsg13_lv_pmos"
DIVIDER = "n.xdut.xamp.xdiv.xr01.nr1"


def write(tmp_path, values, name="noise_parts.txt"):
    path = tmp_path / name
    path.write_text("".join(f"{key} = {value:.10e}\n" for key, value in values))
    return path


def plot(pair_thermal=3e-9, pair_flicker=4e-9, divider=12e-9, gain=20.0):
    """A noise plot whose generators add up: the pair 25e-18 V2/Hz, the divider 144e-18."""
    total = math.sqrt(pair_thermal ** 2 + pair_flicker ** 2 + divider ** 2)
    return [("frequency", 1e3), ("inoise_spectrum", total / gain),
            ("onoise_" + PAIR, math.hypot(pair_thermal, pair_flicker)),
            ("onoise_" + PAIR + "_idid", pair_thermal),
            ("onoise_" + PAIR + "_flicker", 0.0),
            ("onoise_" + PAIR + "_flicker", pair_flicker),
            ("onoise_" + DIVIDER, divider),
            ("onoise_" + DIVIDER + "_body thermal noise", divider),
            ("onoise_" + DIVIDER + "_body 1/f noise", 0.0),
            ("onoise_spectrum", total)]


def test_shares_of_a_known_plot(tmp_path):
    table = noise_parts.shares(noise_parts.read_values(write(tmp_path, plot())), {})
    assert table["pair1"]["thermal"] == pytest.approx(100 * 9 / 169)
    assert table["pair1"]["flicker"] == pytest.approx(100 * 16 / 169)
    assert table["divider"]["thermal"] == pytest.approx(100 * 144 / 169)
    assert sum(table["divider"].values()) > sum(table["pair1"].values())


def test_larger_pair_noise_takes_the_larger_share(tmp_path):
    table = noise_parts.shares(noise_parts.read_values(write(tmp_path, plot(pair_thermal=12e-9, divider=3e-9))), {})
    assert sum(table["pair1"].values()) == pytest.approx(100 * 160 / 169)
    assert sum(table["divider"].values()) == pytest.approx(100 * 9 / 169)


def test_two_flicker_generators_add_in_power(tmp_path):
    values = noise_parts.read_values(write(tmp_path, plot()))
    assert values["onoise_" + PAIR + "_flicker"] == pytest.approx(4e-9)


def test_kinds():
    assert noise_parts.kind("flicker") == "flicker"
    assert noise_parts.kind("body 1/f noise") == "flicker"
    assert noise_parts.kind("1overf") == "flicker"
    assert noise_parts.kind("idid") == "thermal"
    assert noise_parts.kind("igig") == "thermal"
    assert noise_parts.kind("thermal") == "thermal"
    assert noise_parts.kind("igs") == "shot"


def test_groups_of_schematic_drawn_and_bench_devices():
    front = {"x12": "xload.xm5a1.xn3"}
    assert noise_parts.group("n.xdut.xamp.xfront.xdda.xm2b3.nsg13_lv_pmos", {}) == "pair2"
    assert noise_parts.group("n.xdut.xamp.xfront.x12.nsg13_lv_nmos", front) == "stacks"
    assert noise_parts.group("n.xdut.xamp.xfront.x13.nsg13_lv_nmos", front) == "other"
    assert noise_parts.group("n.xdut.xamp.xtgn.xn.nsg13_lv_nmos", {}) == "switches"
    assert noise_parts.group("rinp", {}) == "bench"


def test_drawn_units_named_after_their_schematic_devices(tmp_path):
    (tmp_path / "s.sp").write_text(SCHEMATIC)
    (tmp_path / "e.sp").write_text(EXTRACTED)
    names = noise_parts.front_names(str(tmp_path / "e.sp"), str(tmp_path / "s.sp"), top="front")
    assert names == {"x0": "xdda.xm1a", "x1": "xdda.xm1a", "x2": "xdda.xm1b", "x3": "xdda.xt1u"}
    assert noise_parts.front_names(str(tmp_path / "s.sp"), str(tmp_path / "s.sp"), top="front") == {}


def test_generators_that_miss_the_total_fail(tmp_path):
    values = plot()
    values[-1] = ("onoise_spectrum", 2 * values[-1][1])
    with pytest.raises(noise_parts.PartsError, match="add to"):
        noise_parts.shares(noise_parts.read_values(write(tmp_path, values)), {})


def test_missing_total_fails(tmp_path):
    with pytest.raises(noise_parts.PartsError, match="onoise_spectrum"):
        noise_parts.read_values(write(tmp_path, plot()[:-1]))


def test_garbled_number_fails(tmp_path):
    path = write(tmp_path, plot())
    path.write_text(path.read_text().replace("1.2000000000e-08", "1.2e-0x", 1))
    with pytest.raises(noise_parts.PartsError, match="unreadable"):
        noise_parts.read_values(path)


def test_missing_folder_exits_1(tmp_path, capsys):
    assert noise_parts.main(["--dir", str(tmp_path / "none")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, plot())
    (tmp_path / "cells.spice").write_text(SCHEMATIC.replace("front", "apamir_front"))
    assert noise_parts.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "en_nv = 0.65" in out
    assert "divider_pct = 85.21" in out
