"""Placement rules and netlist reading of the core's layout script"""

import importlib.util
import pathlib

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("core_layout", ROOT / "layout" / "core.py")
core = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core)

NETLIST = ROOT / "circuits" / "core.spice"


def arrays():
    _, caps, _ = core.read_core(NETLIST)
    return {"int1": core.Array("int1", core.int1_pattern(), 10, 16, caps),
            "int2": core.Array("int2", core.int2_pattern(), 10, 17, caps)}, caps


def positions(array, side, group):
    return [(c, row) for c, row, s, g in array.units() if s == side and g == group]


def drawn_tracks(name):
    """Row tracks of one array as the script draws them: (row, side, net, offset, layer) to the farthest unit."""
    found, _ = arrays()
    array = found[name]
    array.place(0.0, 0.0)
    cell = gdstk.Library().new_cell("probe")
    return array, array.draw(core.Drawing(cell), {})


# Placement

@pytest.mark.parametrize("name", ["int1", "int2"])
def test_unit_counts_follow_the_netlist(name):
    print(f"{name}: unit counts against the netlist")
    found, caps = arrays()
    array = found[name]
    for group, info in core.GROUPS[name].items():
        for side in ("P", "N"):
            assert len(positions(array, side, group)) == caps[info["cap"][side]]["m"], (group, side)


@pytest.mark.parametrize("name", ["int1", "int2"])
def test_every_position_is_used_once(name):
    print(f"{name}: every tile used once")
    found, _ = arrays()
    array = found[name]
    places = [(c, row) for c, row, _, _ in array.units()]
    assert len(places) == len(set(places)) == array.columns * array.rows * 2


@pytest.mark.parametrize("name", ["int1", "int2"])
def test_groups_share_the_centre(name):
    print(f"{name}: centroids of the mirrored groups")
    found, _ = arrays()
    array = found[name]
    centre = ((array.columns - 1) / 2, (2 * array.rows - 1) / 2)
    for group in core.GROUPS[name]:
        if group in core.FLOATING:
            continue
        for side in ("P", "N"):
            units = positions(array, side, group)
            cx = sum(c for c, _ in units) / len(units)
            cy = sum(row for _, row in units) / len(units)

            # A group of an odd count keeps one unit off its mirror. C_B also holds the mirrors of the places that
            # K3 takes at the spine end of its row, which pulls it 0.22 column (1.5 um) off the centre.
            tolerance = 1e-9 if len(units) % 2 == 0 else 20 / len(units)
            if group == "CB":
                tolerance = 0.3
            assert abs(cx - centre[0]) <= tolerance, (group, side, cx)
            assert abs(cy - centre[1]) <= tolerance, (group, side, cy)


def test_k3_of_both_sides_is_centred_across_the_array():
    print("int2: K3 of both sides together")
    found, _ = arrays()
    array = found["int2"]
    units = positions(array, "P", "K3") + positions(array, "N", "K3")
    cx = sum(c for c, _ in units) / len(units)
    cy = sum(row for _, row in units) / len(units)
    assert cx == pytest.approx((array.columns - 1) / 2, abs=1e-9)
    assert abs(cy - (2 * array.rows - 1) / 2) <= 1.0


@pytest.mark.parametrize("side", ["P", "N"])
def test_k3_holds_the_spine_end_of_one_row(side):
    print(f"int2 {side}: K3 and the injection at the spine end of one row")
    found, _ = arrays()
    array = found["int2"]
    floating = [(c, row) for group in core.FLOATING for c, row in positions(array, side, group)]
    assert len({row for _, row in floating}) == 1
    ends = sorted(c if side == "P" else array.columns - 1 - c for c, _ in floating)
    assert ends == list(range(len(floating)))


@pytest.mark.parametrize("name", ["int1", "int2"])
def test_n_side_mirrors_p_side(name):
    print(f"{name}: N side mirrors P side")
    found, _ = arrays()
    array = found[name]
    p_side = {(c, row): g for c, row, s, g in array.units() if s == "P"}
    n_side = {(c, row): g for c, row, s, g in array.units() if s == "N"}
    for (c, row), group in p_side.items():
        assert n_side[(array.columns - 1 - c, core.n_row(row))] == group


def test_switched_groups_are_never_side_by_side():
    print("int1: K1A, K1B and K4 never side by side")
    found, _ = arrays()
    array = found["int1"]
    switched = {(c, row) for c, row, s, g in array.units() if g in ("K1A", "K1B", "K4")}
    for c, row in switched:
        assert (c + 1, row) not in switched and (c, row + 1) not in switched


def test_k1_groups_never_share_a_row():
    print("int1: K1A and K1B share their track slot, so no row holds both")
    found, _ = arrays()
    rows = {}
    for c, row, side, group in found["int1"].units():
        if group in ("K1A", "K1B"):
            rows.setdefault((row, side), set()).add(group)
    assert rows
    assert all(len(groups) == 1 for groups in rows.values())


@pytest.mark.parametrize("row, partner", [(8, 7), (7, 8), (9, 10), (10, 9), (1, 2), (3, 4)])
def test_partner_row_is_of_the_same_side(row, partner):
    print(f"row {row} pairs with row {partner}")
    assert core.partner_row(row) == partner
    assert (row in core.P_ROWS) == (partner in core.P_ROWS)


# Rules around K3

def test_no_summing_node_track_in_a_row_of_k3():
    print("int2: rows of K3 carry K3's own tracks only")
    array, tracks = drawn_tracks("int2")
    floating = array.floating_rows()
    assert floating
    for row, side, net, _, _ in tracks:
        if (row, side) in floating:
            assert net not in ("VG2N", "VG2P", "S2P", "S2N"), (row, side, net)


def test_main_units_of_a_row_of_k3_join_their_partner_row():
    print("int2: C_B units beside K3 are bridged to the same group in the partner row")
    found, _ = arrays()
    array = found["int2"]
    groups = {(c, row, s): g for c, row, s, g in array.units()}
    for row, side in array.floating_rows():
        for c in range(array.columns):
            group = groups[(c, row, side)]
            assert array.bridged(row, side, group) == (group not in core.FLOATING)
            if group not in core.FLOATING:
                assert groups[(c, core.partner_row(row), side)] == group


def test_summing_node_track_beside_k3_runs_on_the_far_side():
    print("int2: partner rows keep their summing-node track away from K3, and K3's track faces the other side")
    array, tracks = drawn_tracks("int2")
    for row, side in array.floating_rows():
        partner = core.partner_row(row)
        offsets = {net: offset for r, s, net, offset, _ in tracks if (r, s) == (partner, side) and net.startswith("VG")}
        assert offsets
        for offset in offsets.values():
            assert (offset > 0) == (partner > row)
        own = [offset for r, s, net, offset, _ in tracks if (r, s) == (row, side) and net.startswith("S3")]
        assert own and all((offset > 0) == (partner < row) for offset in own)


@pytest.mark.parametrize("side", ["P", "N"])
def test_vref_guard_lies_between_k3_and_the_switched_spines(side):
    print(f"int2 {side}: K3's spine outermost, a VREF guard inside it")
    spines = core.SIDES["int2"][side]["spines"]
    assert spines[-1].startswith("S3")
    assert core.net_of(spines[-2]) == "VREF" and spines[-2] != "VREF"
    assert core.spine_positions(spines, 0.0, -1)[spines[-2]][1] == core.MET4


@pytest.mark.parametrize("order", [core.BUS] + [core.SIDES[name][side]["spines"] for name in ("int1", "int2")
                                                for side in ("P", "N")])
def test_input_never_runs_beside_the_second_output(order):
    print(f"neighbours of XP and XN in {order[:3]}...")
    for k, net in enumerate(order):
        if net in ("XP", "XN"):
            neighbours = order[max(k - 1, 0):k] + order[k + 1:k + 2]
            assert not {"O2P", "O2N"} & set(neighbours), (net, neighbours)


# Whole drawing

def test_drawing_labels_every_port(tmp_path):
    print("every port labelled once")
    out = tmp_path / "core.gds"
    core.build(NETLIST, out)
    cell = gdstk.read_gds(out).top_level()[0]
    ports, _, _ = core.read_core(NETLIST)
    labels = {label.text for label in cell.labels}
    assert labels == set(ports)


def test_wrong_unit_count_fails(tmp_path):
    print("K4 written with 7 units")
    text = NETLIST.read_text().replace("w=5 l=5 m=6 mult=6\nxk4n", "w=5 l=5 m=7 mult=7\nxk4n")
    assert text != NETLIST.read_text()
    changed = tmp_path / "core.spice"
    changed.write_text(text)
    with pytest.raises(ValueError, match="xk4p: drew 6 of 7"):
        core.build(changed, tmp_path / "core.gds")


def test_bridge_without_a_partner_fails():
    print("C_B beside K3 with K5 in the partner row")
    found, _ = arrays()
    array = found["int2"]
    row, side = sorted(array.floating_rows())[0]
    column = next(c for c, r, s, g in array.units() if (r, s) == (row, side) and g == "CB")
    pattern = dict(array.pattern)
    partner = core.P_ROWS.index(core.partner_row(row)) if side == "P" else None
    pattern[(partner, column)] = "K5"
    changed = core.Array("int2", pattern, 10, 17, array.caps)
    changed.place(0.0, 0.0)
    with pytest.raises(ValueError, match="has no CB in row"):
        changed.draw(core.Drawing(gdstk.Library().new_cell("probe")), {})


# Reading the netlist

def test_unknown_device_fails(tmp_path):
    print("a device with no drawing")
    changed = tmp_path / "core.spice"
    changed.write_text(NETLIST.read_text().replace(".ends core", "rleak VREF VSS 1e9\n.ends core"))
    with pytest.raises(ValueError, match="no drawing for rleak"):
        core.read_core(changed)


def test_missing_subcircuit_fails(tmp_path):
    print("a netlist without the core")
    changed = tmp_path / "core.spice"
    changed.write_text("* empty\n.subckt other A B\n.ends other\n")
    with pytest.raises(ValueError, match="no subcircuit core"):
        core.read_core(changed)


def test_missing_file_fails(tmp_path):
    print("a missing netlist")
    with pytest.raises(FileNotFoundError):
        core.read_core(tmp_path / "none.spice")
