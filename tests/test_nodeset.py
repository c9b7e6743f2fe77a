"""Tests of apamir.nodeset, the generator of the DC benches' start-up hints."""

import pytest

from apamir import nodeset
from apamir.nodeset import ListingError

NAMES = ["time", "cm", "inp", "n.xdut.xamp.xbias.xdl1.nsg13_lv_pmos#gp", "out", "vdd", "vvdd#branch",
         "xdut.xamp.on", "xdut.xamp.qn", "xdut.xamp.qp", "xdut.xamp.xfront.xa", "xdut.xamp.xfront.xdda.s1",
         "iref"]


def table(values, names=NAMES):
    """A wrdata table: the names, one earlier row, and the last row with these values."""
    first = " ".join("0" for _ in names)
    return " ".join(names) + "\n" + first + "\n" + " ".join(str(v) for v in values) + "\n"


# time cm inp internal out vdd branch on qn qp xa s1 iref
LEVELS = {
    ("tt", 0.0): [2.5e-4, 0, 0, 0.8, 0.201, 1.2, -6e-6, 1.2, 0.50, 0.70, 0.24, 0.44, 0.806],
    ("tt", 0.3): [2.5e-4, 0.3, 0.3, 0.8, 0.201, 1.2, -6e-6, 1.2, 0.50, 0.70, 0.24, 0.70, 0.806],
    ("ss", 0.0): [2.5e-4, 0, 0, 0.8, 0.199, 1.08, -6e-6, 1.08, 0.55, 0.50, 0.30, 0.49, 0.616],
    ("ss", 0.3): [2.5e-4, 0.3, 0.3, 0.8, 0.199, 1.08, -6e-6, 1.08, 0.55, 0.50, 0.30, 0.76, 0.616],
    ("ff", 0.0): [2.5e-4, 0, 0, 0.8, 0.204, 1.32, -6e-6, 1.32, 0.45, 0.90, 0.17, 0.38, 1.011],
    ("ff", 0.3): [2.5e-4, 0.3, 0.3, 0.8, 0.204, 1.32, -6e-6, 1.32, 0.45, 0.90, 0.17, 0.64, 1.011],
    ("sf", 0.0): [2.5e-4, 0, 0, 0.8, 0.199, 1.08, -6e-6, 1.08, 0.52, 0.55, 0.20, 0.37, 0.747],
    ("sf", 0.3): [2.5e-4, 0.3, 0.3, 0.8, 0.199, 1.08, -6e-6, 1.08, 0.52, 0.55, 0.20, 0.63, 0.747],
}


def listings():
    return {key: nodeset.read_listing(table(values)) for key, values in LEVELS.items()}


def nodeset_line(lines, node):
    found = [line for line in lines if line.startswith(f".nodeset v({node})=")]
    assert len(found) == 1, found
    return found[0]


def test_last_row_read_and_internal_nodes_and_currents_left_out():
    nodes = nodeset.read_listing(table(LEVELS[("tt", 0.0)]))
    assert nodes["xdut.xamp.qn"] == 0.5 and nodes["vdd"] == 1.2
    assert not [name for name in nodes if "#" in name]


def test_level_picked_by_process_in_the_kit_order_and_taken_from_the_nearer_rail():
    lines = nodeset.hint_lines(listings())
    # qp is above half the supply at tt and ff, below it at ss (0.50 of 1.08) and sf (0.55 of 1.08)
    assert nodeset_line(lines, "xdut.xamp.qp") == \
        ".nodeset v(xdut.xamp.qp)={apamir_hint(vdd-0.500000, 0.500000, vdd-0.420000, vdd-0.530000)}"
    assert nodeset_line(lines, "xdut.xamp.qn") == \
        ".nodeset v(xdut.xamp.qn)={apamir_hint(0.500000, vdd-0.530000, 0.450000, 0.520000)}"


def test_iref_pin_hinted_and_the_sources_nodes_left_out():
    lines = nodeset.hint_lines(listings())
    # 0.806 of 1.2, 0.616 of 1.08, 1.011 of 1.32 and 0.747 of 1.08: all above half the supply
    assert nodeset_line(lines, "iref") == \
        ".nodeset v(iref)={apamir_hint(vdd-0.394000, vdd-0.464000, vdd-0.309000, vdd-0.333000)}"
    assert not [line for line in lines if line.startswith((".nodeset v(cm)", ".nodeset v(inp)"))]


def test_process_parameter_and_hint_function_come_first():
    lines = nodeset.hint_lines(listings())
    assert lines[0].startswith(".param apamir_proc = {sg13g2_lv_nmos_ctl")
    assert lines[1].startswith(".func apamir_hint(t, s, f, x)")


def test_front_nodes_are_numbers_under_both_names_in_blocks_by_process_and_common_mode():
    lines = nodeset.hint_lines(listings())
    text = "\n".join(lines)
    assert "{" not in "".join(line for line in lines if "xfront" in line)
    # ss is process 1; s1 rises 0.27 V over 0.3 V of common mode: 0.49 + 0.9 * 0.15 at the 0.15 V bin
    start = lines.index(".if (apamir_proc == 1 && vcm >= 0.125 && vcm < 0.175)")
    block = lines[start:lines.index(".endif", start)]
    assert ".nodeset v(xdut.xamp.xfront.xdda.s1)=0.625000" in block
    assert ".nodeset v(xdut.xamp.xfront.xdda_s1)=0.625000" in block
    # xa does not follow the common mode: one block a process, one name
    start = lines.index(".if (apamir_proc == 2)")
    block = lines[start:lines.index(".endif", start)]
    assert block[1:] == [".nodeset v(xdut.xamp.xfront.xa)=0.170000"]
    assert text.count(".if (") == text.count(".endif")


def test_common_mode_slope_only_where_the_node_moves():
    lines = nodeset.hint_lines(listings())
    assert "*vcm" not in nodeset_line(lines, "xdut.xamp.qn")
    assert "vcm" not in nodeset_line(lines, "out")


def test_unequal_processes_in_both_orders_keep_their_own_places():
    swapped = listings()
    swapped[("ss", 0.0)], swapped[("ff", 0.0)] = swapped[("ff", 0.0)], swapped[("ss", 0.0)]
    swapped[("ss", 0.3)], swapped[("ff", 0.3)] = swapped[("ff", 0.3)], swapped[("ss", 0.3)]
    line = nodeset_line(nodeset.hint_lines(swapped), "xdut.xamp.qn")
    assert line == ".nodeset v(xdut.xamp.qn)={apamir_hint(0.500000, 0.450000, vdd-0.530000, 0.520000)}"


def test_amp_variant_drops_one_level():
    lines = nodeset.for_amp(nodeset.hint_lines(listings()))
    assert nodeset_line(lines, "xdut.qn").startswith(".nodeset v(xdut.qn)=")
    assert not [line for line in lines if "xdut.xamp." in line]


def test_missing_process_fails():
    partial = listings()
    del partial[("sf", 0.3)]
    with pytest.raises(ListingError, match="process sf at common mode 0.3"):
        nodeset.hint_lines(partial)


def test_listings_with_other_nodes_fail():
    other = listings()
    names = NAMES[:-1] + ["xdut.xamp.other"]
    other[("ff", 0.3)] = nodeset.read_listing(table(LEVELS[("ff", 0.3)], names))
    with pytest.raises(ListingError, match="differ from tt's"):
        nodeset.hint_lines(other)


def test_garbled_value_fails():
    text = table(LEVELS[("tt", 0.0)]).replace("0.24", "0.24V")
    with pytest.raises(ListingError, match="not a number"):
        nodeset.read_listing(text)


def test_short_row_fails():
    text = " ".join(NAMES) + "\n1 2 3\n"
    with pytest.raises(ListingError, match="3 values for 13 names"):
        nodeset.read_listing(text)


def test_listing_without_vdd_fails():
    with pytest.raises(ListingError, match="no node vdd"):
        nodeset.read_listing("time xdut.a\n0 0.4\n")


def test_listing_without_amplifier_nodes_fails():
    with pytest.raises(ListingError, match="no node of the amplifier"):
        nodeset.read_listing("time vdd out\n0 1.2 0.2\n")


def test_empty_listing_fails():
    with pytest.raises(ListingError, match="no row"):
        nodeset.read_listing("")


def test_second_view_adds_front_names_and_keeps_the_first_levels():
    first = nodeset.read_listing(table(LEVELS[("tt", 0.0)]))
    names = [n.replace("xfront.xdda.s1", "xfront.xdda_s1") for n in NAMES]
    values = list(LEVELS[("tt", 0.0)])
    values[8] = 0.6
    second = nodeset.read_listing(table(values, names))
    merged = nodeset.merge(dict(first), second)
    assert merged["xdut.xamp.qn"] == 0.5
    assert merged["xdut.xamp.xfront.xdda_s1"] == 0.44 and merged["xdut.xamp.xfront.xdda.s1"] == 0.44


def test_second_view_with_other_nodes_outside_the_front_fails():
    first = nodeset.read_listing(table(LEVELS[("tt", 0.0)]))
    names = [n.replace("xdut.xamp.qn", "xdut.xamp.qx") for n in NAMES]
    with pytest.raises(ListingError, match="outside the front differ"):
        nodeset.merge(dict(first), nodeset.read_listing(table(LEVELS[("tt", 0.0)], names)))


def test_main_writes_both_files(tmp_path):
    args = ["--out", str(tmp_path / "a.inc"), "--amp-out", str(tmp_path / "b.inc")]
    for (process, vcm), values in LEVELS.items():
        path = tmp_path / f"{process}_{vcm}.txt"
        path.write_text(table(values))
        args.append(f"{process}:{vcm:g}:{path}")
    assert nodeset.main(args) == 0
    text = (tmp_path / "a.inc").read_text()
    assert text.startswith("* Generated by `python3 -m apamir.nodeset`")
    assert "v(xdut.xamp.qn)" in text and "v(xdut.qn)" in (tmp_path / "b.inc").read_text()


def test_main_missing_file_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "a.inc"
    assert nodeset.main(["--out", str(out), "--amp-out", str(tmp_path / "b.inc"),
                         f"tt:0:{tmp_path / 'none.txt'}"]) == 1
    assert "apamir.nodeset:" in capsys.readouterr().err
    assert not out.exists()


def test_main_bad_spec_fails(tmp_path):
    assert nodeset.main(["--out", str(tmp_path / "a"), "--amp-out", str(tmp_path / "b"), "xx:0:x"]) == 1
    assert nodeset.main(["--out", str(tmp_path / "a"), "--amp-out", str(tmp_path / "b"), "tt:0.1:x"]) == 1


def test_device_inner_node_gets_no_extracted_twin():
    assert nodeset.front_names("xdut.xamp.xfront.xload.xcqn.1") == ["xdut.xamp.xfront.xload.xcqn.1"]
    assert nodeset.front_names("xdut.xamp.xfront.x37.1") == ["xdut.xamp.xfront.x37.1"]
    assert nodeset.front_names("xdut.xamp.xfront.xdda.s1") == ["xdut.xamp.xfront.xdda.s1",
                                                               "xdut.xamp.xfront.xdda_s1"]
    assert nodeset.front_names("xdut.xamp.xfront.xa") == ["xdut.xamp.xfront.xa"]


def test_common_mode_bins_cover_the_range_without_gaps():
    edges = nodeset.bins()
    assert edges[0][0] is None and edges[-1][1] is None
    assert [c for _, _, c in edges] == pytest.approx([0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3])
    for (_, upper, _), (lower, _, _) in zip(edges, edges[1:]):
        assert upper == lower
