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


# Placement

@pytest.mark.parametrize("name", ["int1", "int2"])
def test_unit_counts_follow_the_netlist(name):
    found, caps = arrays()
    array = found[name]
    for group, info in core.GROUPS[name].items():
        for side in ("P", "N"):
            assert len(positions(array, side, group)) == caps[info["cap"][side]]["m"], (group, side)


@pytest.mark.parametrize("name", ["int1", "int2"])
def test_every_position_is_used_once(name):
    found, _ = arrays()
    array = found[name]
    places = [(c, row) for c, row, _, _ in array.units()]
    assert len(places) == len(set(places)) == array.cols * array.rows * 2


# K3 and the small test capacitor sit at their spine's end of the row, so that their floating node's
# track never crosses a plate of INT2's summing node; only their rows are centred
SPINE_END = {"K3", "J3"}


@pytest.mark.parametrize("name", ["int1", "int2"])
def test_groups_share_the_centre(name):
    found, _ = arrays()
    array = found[name]
    centre = ((array.cols - 1) / 2, (2 * array.rows - 1) / 2)
    for group in core.GROUPS[name]:
        for side in ("P", "N"):
            units = positions(array, side, group)
            cx = sum(c for c, _ in units) / len(units)
            cy = sum(row for _, row in units) / len(units)
            # A group of an odd count keeps one unit off its mirror, which moves the centroid. C_B also fills
            # the places that K3 leaves at the far end of its rows, which moves it by 0.35 column (2.4 um).
            tolerance = 1e-9 if len(units) % 2 == 0 else 20 / len(units)
            if group == "CB":
                tolerance = 0.4
            if group not in SPINE_END:
                assert abs(cx - centre[0]) <= tolerance, (group, side, cx)
            assert abs(cy - centre[1]) <= tolerance, (group, side, cy)


@pytest.mark.parametrize("side", ["P", "N"])
def test_k3_lies_at_its_spine_end(side):
    found, _ = arrays()
    array = found["int2"]
    spine_column = 0 if side == "P" else array.cols - 1
    for group in SPINE_END:
        for c, _ in positions(array, side, group):
            assert abs(c - spine_column) <= 3, (group, side, c)


@pytest.mark.parametrize("name", ["int1", "int2"])
def test_n_side_mirrors_p_side(name):
    found, _ = arrays()
    array = found[name]
    p_side = {(c, row): g for c, row, s, g in array.units() if s == "P"}
    n_side = {(c, row): g for c, row, s, g in array.units() if s == "N"}
    for (c, row), group in p_side.items():
        assert n_side[(array.cols - 1 - c, core.n_row(row))] == group


def test_switched_groups_are_never_side_by_side():
    found, _ = arrays()
    array = found["int1"]
    switched = {(c, row) for c, row, s, g in array.units() if g in ("K1", "K4")}
    for c, row in switched:
        assert (c + 1, row) not in switched and (c, row + 1) not in switched


# Whole drawing

def test_drawing_labels_every_port(tmp_path):
    out = tmp_path / "core.gds"
    core.build(NETLIST, out)
    cell = gdstk.read_gds(out).top_level()[0]
    ports, _, _ = core.read_core(NETLIST)
    labels = {label.text for label in cell.labels}
    assert labels == set(ports)


def test_wrong_unit_count_fails(tmp_path):
    text = NETLIST.read_text().replace("w=5 l=5 m=6 mult=6\nxk4n", "w=5 l=5 m=7 mult=7\nxk4n")
    assert text != NETLIST.read_text()
    changed = tmp_path / "core.spice"
    changed.write_text(text)
    with pytest.raises(ValueError, match="xk4p: drew 6 of 7"):
        core.build(changed, tmp_path / "core.gds")


# Reading the netlist

def test_unknown_device_fails(tmp_path):
    changed = tmp_path / "core.spice"
    changed.write_text(NETLIST.read_text().replace(".ends core", "rleak VREF VSS 1e9\n.ends core"))
    with pytest.raises(ValueError, match="no drawing for rleak"):
        core.read_core(changed)


def test_missing_subcircuit_fails(tmp_path):
    changed = tmp_path / "core.spice"
    changed.write_text("* empty\n.subckt other A B\n.ends other\n")
    with pytest.raises(ValueError, match="no subcircuit core"):
        core.read_core(changed)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        core.read_core(tmp_path / "none.spice")
