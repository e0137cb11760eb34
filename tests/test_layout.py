import copy
import json
from pathlib import Path

import pytest

from bocage_gmid import layout
from bocage_gmid.layout import (amplifier, devices, feedback, front, magfile, magic, reference, rows,
                                shaper, sizes as sizing)
from bocage_gmid.layout.draw import Drawing
from bocage_gmid.layout.geometry import Rect

CASES = Path(__file__).parent / "cases"
SIZES = Path(__file__).parent.parent / "design" / "sizes.json"


def project_sizes():
    return json.loads(SIZES.read_text())


def reference_sizes():
    """The project's sizes with the csa_reference entries of the provisional case."""
    sizes = project_sizes()
    for kind, entries in json.loads((CASES / "layout_reference_sizes.json").read_text()).items():
        sizes[kind].update(entries)
    return sizes


# MAG READER

def test_reader_finds_layers_and_properties():
    cell = magfile.read(CASES / "layout_small_nfet.mag")
    assert Rect(-61, -30, -27, 30) in cell.rects("ndiffc")
    assert cell.properties["FIXED_BBOX"] == "-158 -199 158 199"
    parameters = cell.parameters()
    assert parameters["nf"] == "1"
    assert parameters["compatible"] == "sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt"


def test_reader_scales_lambda_files():
    cell = magfile.read(CASES / "layout_lambda.mag")
    assert cell.rects("metal2") == [Rect(0, 0, 100, 50)]
    assert cell.labels == [("metal2", "in")]


def test_garbled_rect_fails():
    with pytest.raises(magfile.LayoutError, match="four coordinates"):
        magfile.read(CASES / "layout_garbled.mag")


def test_reader_finds_label_rects_and_use_transforms():
    cell = magfile.read(CASES / "layout_parent.mag")
    assert cell.pins == [("metal2", "in", Rect(-200, 0, -100, 60))]
    assert cell.placements == [["layout_child", "xa", (1, 0, 1000, 0, -1, 2000), Rect(0, 0, 100, 50)]]


def test_garbled_transform_fails():
    with pytest.raises(magfile.LayoutError, match="bad transform"):
        magfile.read(CASES / "layout_bad_transform.mag")


def test_truncated_layout_fails():
    with pytest.raises(magfile.LayoutError, match="truncated"):
        magfile.read(CASES / "layout_truncated.mag")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(magfile.LayoutError, match="not found"):
        magfile.read(tmp_path / "nothing.mag")


def test_other_file_fails():
    with pytest.raises(magfile.LayoutError, match="not a Magic layout"):
        magfile.parse("* a spice deck\n", "deck")


def test_unbalanced_braces_fail():
    with pytest.raises(magfile.LayoutError, match="unbalanced"):
        magfile.tcl_dict("w 1 compatible {a b")


# DEVICE GEOMETRY

def test_mos_columns_gates_and_ring():
    device = devices.mos(magfile.read(CASES / "layout_small_nfet.mag"))
    assert device.columns == [Rect(-67, -42, -21, 42), Rect(21, -42, 67, 42)]
    assert device.top_gates == [Rect(-29, 74, 29, 120)]
    assert device.bottom_gates == [Rect(-29, -120, 29, -74)]
    assert device.ring_metal == [Rect(-153, -222, 153, -176)]


def test_mos_with_missing_column_fails():
    cell = magfile.read(CASES / "layout_small_nfet.mag")
    cell.layers["metal1"].remove(Rect(21, -42, 67, 42))
    cell.layers["viali"].remove(Rect(27, -30, 61, 30))
    with pytest.raises(magfile.LayoutError, match="found 1 source and drain columns for 1 fingers"):
        devices.mos(cell)


def test_shifted_moves_every_shape():
    device = devices.mos(magfile.read(CASES / "layout_small_nfet.mag"))
    moved = devices.shifted(device, 100, -50)
    assert moved.columns[0] == Rect(33, -92, 79, -8)
    assert moved.bbox == device.bbox.moved(100, -50)


def test_changed_parameter_fails():
    cell = magfile.read(CASES / "layout_small_nfet.mag")
    devices.check_generated(devices.request("x", "nfet_01v8", w=0.420, l=0.15, nf=1), cell)
    with pytest.raises(magfile.LayoutError, match="changed w from 0.5 to 0.42"):
        devices.check_generated(devices.request("x", "nfet_01v8", w=0.5, l=0.15, nf=1), cell)


# SIZES

def test_missing_switch_fails_with_its_name():
    sizes = sizing.load(CASES / "layout_sizes_no_switch.json")
    with pytest.raises(magfile.LayoutError, match="no device 'msw', which csa_fb needs"):
        feedback.requests(sizes)


@pytest.mark.parametrize("segments", [2, 6, 8, 7.5, "seven"])
def test_chain_with_even_segments_fails(segments):
    sizes = project_sizes()
    sizes["resistors"]["rrst"]["segments"] = segments
    with pytest.raises(magfile.LayoutError, match=f"odd number of segments, sizes ask {segments}"):
        feedback.requests(sizes)


@pytest.mark.parametrize("segments", [1, 7, 9])
def test_chain_with_odd_segments_is_requested(segments):
    sizes = project_sizes()
    sizes["resistors"]["rrst"]["segments"] = segments
    assert dict(feedback.requests(sizes)["rrst"].parameters)["nx"] == segments


def test_missing_amplifier_device_fails_with_its_name():
    sizes = project_sizes()
    del sizes["devices"]["m6"]
    with pytest.raises(magfile.LayoutError, match="no device 'm6', which csa_amp needs"):
        amplifier.requests(sizes)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(magfile.LayoutError, match="not found"):
        sizing.load(tmp_path / "sizes.json")


def test_sizes_without_devices_fail(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"capacitors": {}, "resistors": {}}')
    with pytest.raises(magfile.LayoutError, match="no 'devices'"):
        sizing.load(path)


@pytest.mark.parametrize("kind, name, what", [("resistors", "rbias", "resistor"), ("capacitors", "cbias", "capacitor")])
def test_amplifier_without_its_bias_filter_fails(kind, name, what):
    sizes = project_sizes()
    del sizes[kind][name]
    with pytest.raises(magfile.LayoutError, match=f"no {what} '{name}', which csa_amp needs"):
        amplifier.requests(sizes)


@pytest.mark.parametrize("kind, name, key", [("resistors", "rbias", "segments"), ("capacitors", "cbias", "l_um")])
def test_incomplete_bias_filter_fails_with_its_name(kind, name, key):
    sizes = project_sizes()
    del sizes[kind][name][key]
    with pytest.raises(magfile.LayoutError, match=f"'{name}' in the sizes has no {key}"):
        amplifier.requests(sizes)


@pytest.mark.parametrize("count", [0, 1.5, "two"])
def test_bad_bias_filter_squares_fail(count):
    sizes = project_sizes()
    sizes["capacitors"]["cbias"]["instances"] = count
    with pytest.raises(magfile.LayoutError, match="csa_amp: 'cbias' asks for"):
        amplifier.requests(sizes)


def test_compensation_capacitor_follows_sizes():
    sizes = project_sizes()
    assert "cc" in amplifier.requests(sizes)
    without = copy.deepcopy(sizes)
    del without["capacitors"]["cc"]
    assert "cc" not in amplifier.requests(without)


def test_pair_needs_two_instances_per_side():
    sizes = project_sizes()
    sizes["devices"]["m1b"]["instances"] = 1
    with pytest.raises(magfile.LayoutError, match="common-centroid"):
        amplifier.requests(sizes)


def test_missing_shaper_device_fails_with_its_name():
    sizes = project_sizes()
    del sizes["devices"]["mrx"]
    with pytest.raises(magfile.LayoutError, match="no device 'mrx', which shaper needs"):
        shaper.requests(sizes)


def test_missing_shaper_chain_fails_with_its_name():
    sizes = project_sizes()
    del sizes["resistors"]["rf"]
    with pytest.raises(magfile.LayoutError, match="no resistor 'rf', which shaper needs"):
        shaper.requests(sizes)


def test_shaper_device_without_width_fails():
    sizes = project_sizes()
    del sizes["devices"]["ms6"]["w_um"]
    with pytest.raises(magfile.LayoutError, match="device 'ms6' in the sizes has no w_um"):
        shaper.requests(sizes)


def test_missing_shaper_capacitor_is_left_out_as_in_the_template():
    sizes = project_sizes()
    del sizes["capacitors"]["cd_1"]
    wanted = shaper.requests(sizes)
    assert "cd_1" not in wanted and {"cd_0", "cd_2", "cd_fixed", "ccs"} <= set(wanted)


@pytest.mark.parametrize("count", [0, 1.5, "two", True])
def test_bad_capacitor_instances_fail(count):
    sizes = project_sizes()
    sizes["capacitors"]["cd_fixed"]["instances"] = count
    with pytest.raises(magfile.LayoutError, match="'cd_fixed' asks for"):
        shaper.requests(sizes)


@pytest.mark.parametrize("segments", [0, 2.5, "four"])
def test_bad_chain_segments_fail(segments):
    sizes = project_sizes()
    sizes["resistors"]["rs"]["segments"] = segments
    with pytest.raises(magfile.LayoutError, match="resistor 'rs' asks for"):
        shaper.requests(sizes)


def test_shaper_devices_share_one_generated_cell_per_size_entry():
    wanted = shaper.requests(project_sizes())
    assert "mtdn" in wanted and "mtdn0" not in wanted
    assert dict(wanted["rs"].parameters)["nx"] == project_sizes()["resistors"]["rs"]["segments"]


@pytest.mark.parametrize("kind, name, what", [("devices", "mr2", "device"), ("resistors", "rfilter", "resistor"),
                                              ("resistors", "rlevel", "resistor"),
                                              ("capacitors", "cfilter", "capacitor")])
def test_missing_reference_entry_fails_with_its_name(kind, name, what):
    sizes = reference_sizes()
    del sizes[kind][name]
    with pytest.raises(magfile.LayoutError, match=f"no {what} '{name}', which csa_reference needs"):
        reference.requests(sizes)


@pytest.mark.parametrize("kind, name, key", [("devices", "mr1", "l_um"), ("resistors", "rfilter", "segments"),
                                             ("capacitors", "cfilter", "w_um")])
def test_incomplete_reference_entry_fails_with_its_name(kind, name, key):
    sizes = reference_sizes()
    del sizes[kind][name][key]
    with pytest.raises(magfile.LayoutError, match=f"'{name}' in the sizes has no {key}"):
        reference.requests(sizes)


@pytest.mark.parametrize("count", [0, 2.5, "many"])
def test_bad_filter_squares_fail(count):
    sizes = reference_sizes()
    sizes["capacitors"]["cfilter"]["instances"] = count
    with pytest.raises(magfile.LayoutError, match="csa_reference: 'cfilter' asks for"):
        reference.requests(sizes)


# CAPACITOR ARRAY

def plate(width, height):
    box = Rect(0, 0, width, height)
    return devices.Mim("cap", box, box, Rect(40, 40, width - 332, height - 40), Rect(80, 80, width - 372, height - 80),
                       Rect(width - 100, 28, width - 36, height - 28))


def test_pack_keeps_capacitors_apart_and_inside():
    caps = [rows.Cap(name, name, plate(width, height), "x", "in")
            for name, width, height in (("big", 5000, 5000), ("small", 2000, 1500), ("mid", 3000, 3000))]
    origins = rows.pack("shaper", caps, 9000, [(0, 9000, 0)])
    boxes = [Rect(x, y, x + rows.footprint(cap.geometry)[0], y + rows.footprint(cap.geometry)[1])
             for cap, (x, y) in zip(caps, origins)]
    assert all(0 <= box.x1 and box.x2 <= 9000 for box in boxes)
    for i, first in enumerate(boxes):
        for second in boxes[i + 1:]:
            assert first.x2 <= second.x1 or second.x2 <= first.x1 or first.y2 <= second.y1 or second.y2 <= first.y1


def test_pack_sits_on_the_lower_side_of_the_skyline():
    cap = rows.Cap("c", "c", plate(2000, 2000), "x", "in")
    assert rows.pack("shaper", [cap], 9000, [(0, 4000, 900), (4000, 9000, 300)]) == [(4000, 300)]
    assert rows.pack("shaper", [cap], 9000, [(0, 4000, 300), (4000, 9000, 900)]) == [(0, 300)]


def test_capacitor_wider_than_the_array_fails():
    cap = rows.Cap("huge", "huge", plate(6000, 2000), "x", "in")
    with pytest.raises(magfile.LayoutError, match="capacitor huge is wider than the array"):
        rows.pack("shaper", [cap], 5000, [(0, 5000, 0)])


def test_column_reuses_its_own_net_and_keeps_the_pitch_to_others():
    columns = [(1000, "x", 0), (2000, "in", 0)]
    assert rows.choose_column(columns, "x", 500, 1500) == 1000
    assert rows.choose_column(columns, "sd0", 500, 4000) == 2640
    assert rows.choose_column(columns, "sd0", 500, 2600) is None


def test_stacked_capacitors_take_columns_beside_each_other():
    lower = rows.Cap("lower", "lower", plate(6000, 3000), "x", "in")
    upper = rows.Cap("upper", "upper", devices.shifted(plate(6000, 3000), 0, 4000), "x", "sd0")
    columns = rows.assign_columns("shaper", [lower, upper])
    xs = sorted(x for x, _, _ in columns)
    assert len(columns) == 3 and all(b - a >= rows.COLUMN_PITCH_UNITS for a, b in zip(xs, xs[1:]))
    assert lower.terminals["top"] == upper.terminals["top"]


def test_preference_puts_packings_that_fit_first_and_the_lowest_of_them():
    assert rows.preference(1000, 50, 900, 1000) < rows.preference(1001, 10, 100, 1000)
    low, high = rows.preference(900, 10, 800, 1000), rows.preference(800, 20, 500, 1000)
    assert min(low, high) == low == min(high, low)
    small, large = rows.preference(1200, 30, 100, 1000), rows.preference(1100, 10, 200, 1000)
    assert min(small, large) == small == min(large, small)


def test_extent_counts_columns_left_of_the_devices_and_caps_right_of_them():
    cap = rows.Cap("c", "c", plate(3000, 3000), "x", "in")
    assert rows.extent([cap], [(140, "x", 0)], 1000) == 3000 + 20
    assert rows.extent([cap], [(140, "x", 0)], 4000) == 4000 + 20
    assert rows.extent([cap], [(3000, "in", 0)], 0) == 3160


def two_squares():
    return [rows.Cap(name, name, plate(3000, 3000), "x", "in") for name in ("a", "b")]


def arranged(room):
    widths = [rows.footprint(plate(3000, 3000))[0] * count for count in (1, 2)]
    return rows.arrange("test", two_squares(), widths, lambda width: [(0, width, 0)], 1000, room, 0)


def test_arrange_takes_the_least_area_without_a_room():
    width, caps, _ = arranged(None)
    assert width == 3260 and len({cap.geometry.plate.y1 for cap in caps}) == 2


def test_arrange_takes_the_lowest_packing_that_fits_the_room():
    width, caps, columns = arranged(10000)
    assert width == 6520 and len({cap.geometry.plate.y1 for cap in caps}) == 1
    side_by_side = rows.extent(caps, columns, 0)
    assert arranged(side_by_side)[0] == 6520
    assert arranged(side_by_side - 1)[0] == 3260


def test_arrange_falls_back_to_the_least_area_when_nothing_fits():
    assert arranged(100)[0] == 3260


# CHANNEL

def test_tracks_share_a_track_only_when_apart_and_keep_digital_nets_at_the_edge():
    spans = {"x": (0, 1000), "sd0": (0, 1000), "sd1": (2000, 3000), "trim0": (0, 3000), "trim0_b": (0, 3000),
             "vdd": (0, 3000)}
    above = {net: 0.5 for net in spans}
    index, count = rows.tracks(spans, above, shaper.TRACK_GROUPS)
    assert index["sd0"] == index["sd1"] and index["x"] != index["sd0"]
    assert index["trim0_b"] == 0 and index["vdd"] == 1 and index["x"] == 2 and index["trim0"] == count - 1


def test_tracks_put_nets_used_above_first():
    spans = {"nd": (0, 1000), "ns": (0, 1000)}
    assert rows.tracks(spans, {"nd": 1.0, "ns": 0.0}, shaper.TRACK_GROUPS)[0] == {"nd": 0, "ns": 1}
    assert rows.tracks(spans, {"nd": 0.0, "ns": 1.0}, shaper.TRACK_GROUPS)[0] == {"nd": 1, "ns": 0}


def test_free_position_shares_a_line_of_the_same_net_only():
    taken = [(1000, 0, 500, "in")]
    assert rows.free_position(1100, 0, 3000, (0, 500), taken, "in") == 1000
    assert rows.free_position(1100, 0, 3000, (0, 500), taken, "sd0") == 1160
    assert rows.free_position(1000, 900, 1100, (0, 500), taken, "sd0") is None


# ROUTING

def test_free_position_takes_the_nearest_free_place():
    taken = [(1000, 0, 500)]
    assert amplifier.free_position(1000, 0, 3000, (0, 500), taken) == 840
    assert amplifier.free_position(1100, 0, 3000, (0, 500), taken) == 1160
    assert amplifier.free_position(900, 0, 3000, (0, 500), taken) == 840


def test_free_position_shares_a_place_with_a_line_far_above():
    taken = [(1000, 2000, 3000)]
    assert amplifier.free_position(1000, 0, 3000, (0, 500), taken) == 1000
    assert amplifier.free_position(1000, 0, 3000, (0, 1950), taken) != 1000


def test_free_position_with_no_room_gives_none():
    assert amplifier.free_position(1000, 900, 1100, (0, 500), [(1000, 0, 500)]) is None


def test_free_position_keeps_off_the_pair_where_it_can():
    assert amplifier.free_position(1000, 0, 3000, (0, 500), [], avoid=(0, 2000)) == 2080
    assert amplifier.free_position(1000, 0, 1500, (0, 500), [], avoid=(0, 2000)) == 1000


@pytest.mark.parametrize("count, on_top", [(1, True), (2, False), (6, False), (7, True)])
def test_chain_ends(count, on_top):
    ends = [Rect(166 * i, 0, 166 * i + 50, 400) for i in range(count)]
    chain = devices.Resistor("chain", Rect(0, -3000, 166 * count, 3000), [end.moved(0, 2000) for end in ends],
                             [end.moved(0, -2400) for end in ends], [])
    drawing = Drawing("chain")
    first, last, last_on_top = feedback.chain_joins(drawing, chain)
    assert last_on_top is on_top
    assert first == chain.bottom_ends[0]
    assert len(drawing.shapes) == count - 1


# MAGIC

def test_magic_script_error_fails(tmp_path):
    with pytest.raises(magfile.LayoutError, match="planted"):
        magic.run('error "planted"\n', tmp_path, "broken")


def test_failed_build_leaves_no_old_layout(tmp_path, monkeypatch):
    stale = tmp_path / "csa_fb.mag"
    stale.write_text("magic\n<< end >>\n")

    def refuse(script_text, folder, name):
        raise magfile.LayoutError("magic refused")

    monkeypatch.setattr(magic, "run", refuse)
    with pytest.raises(magfile.LayoutError, match="refused"):
        layout.build_cell("csa_fb", project_sizes(), tmp_path)
    assert not stale.exists()


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(magfile.LayoutError, match="no layout generator for cell 'discriminator'"):
        layout.build(SIZES, tmp_path, ["discriminator"])


def test_feedback_cell_is_drawn_with_its_ports(tmp_path):
    path, cell = layout.build_cell("csa_fb", project_sizes(), tmp_path)
    assert path.is_file()
    assert {text for _, text in cell.labels} == set(feedback.PORTS)
    assert sorted(use[1] for use in cell.uses) == ["xcf", "xmsw", "xrrst"]


def test_amplifier_without_cc_is_drawn(tmp_path):
    sizes = project_sizes()
    del sizes["capacitors"]["cc"]
    _, cell = layout.build_cell("csa_amp", sizes, tmp_path)
    names = {use[1] for use in cell.uses}
    assert "xcc" not in names and {"xm1a_0", "xm1b_0", "xm1b_1", "xm1a_1"} <= names
    assert {text for _, text in cell.labels} == set(amplifier.PORTS)


def check_bias_filter(cell, folder, sizes):
    names = {use[1] for use in cell.uses}
    squares = sizes["capacitors"]["cbias"].get("instances", 1)
    expected = {"xcbias"} if squares == 1 else {f"xcbias_{index}" for index in range(squares)}
    assert {name for name in names if name.startswith("xcbias")} == expected
    turned = [transform for child, _, transform, _ in cell.placements if child == "csa_amp_rbias"]
    assert len(turned) == 1 and turned[0][:2] == (0, 1) and turned[0][3:5] == (-1, 0)
    chain = magfile.read(folder / "csa_amp_rbias.mag").parameters()
    assert int(chain["nx"]) == sizes["resistors"]["rbias"]["segments"]
    assert {text for _, text in cell.labels} == set(amplifier.PORTS)


def test_amplifier_is_drawn_with_its_bias_filter(tmp_path):
    sizes = project_sizes()
    _, cell = layout.build_cell("csa_amp", sizes, tmp_path)
    check_bias_filter(cell, tmp_path, sizes)


@pytest.mark.parametrize("segments, squares", [(33, 1), (20, 3)])
def test_amplifier_follows_the_bias_filter_sizes(tmp_path, segments, squares):
    sizes = project_sizes()
    sizes["resistors"]["rbias"]["segments"] = segments
    sizes["capacitors"]["cbias"]["instances"] = squares
    _, cell = layout.build_cell("csa_amp", sizes, tmp_path)
    check_bias_filter(cell, tmp_path, sizes)


def test_short_bias_filter_chain_fails(tmp_path):
    sizes = project_sizes()
    sizes["resistors"]["rbias"]["segments"] = 4
    with pytest.raises(magfile.LayoutError, match="4 segments make it too short"):
        layout.build_cell("csa_amp", sizes, tmp_path)


def test_shaper_is_drawn_with_its_ports(tmp_path):
    path, cell = layout.build_cell("shaper", project_sizes(), tmp_path)
    assert path.is_file()
    assert {text for _, text in cell.labels} == set(shaper.PORTS)
    names = {use[1] for use in cell.uses}
    assert {"xmrx", "xrs", "xrf", "xrz", "xccs_0", "xcd_fixed_1", "xminvp_trim2"} <= names


def covered(rect, caps):
    return [cap for cap in caps if rect.x1 < cap.cap.x2 and cap.cap.x1 < rect.x2 and rect.y1 < cap.cap.y2
            and cap.cap.y1 < rect.y2]


def check_reference(cell, folder, squares):
    assert {text for _, text in cell.labels} == set(reference.PORTS)
    assert {text for layer, text in cell.labels if layer.startswith("metal")} == set(reference.PORTS)
    names = {use[1] for use in cell.uses}
    assert {"xmr1", "xmr2", "xmr3", "xrlevel", "xrfilter"} <= names
    turned = {instance for _, instance, transform, _ in cell.placements if transform[0] == 0}
    assert turned == {"xrfilter"}
    assert {name for name in names if name.startswith("xcfilter")} == {f"xcfilter_{i}" for i in range(squares)}

    # one n-well, over both p-channel devices
    wells = cell.rects("nwell")
    pfets = [placement for placement in cell.placements if placement[1] in ("xmr2", "xmr3")]
    assert len(wells) == 1 and all(wells[0].x1 <= transform[2] <= wells[0].x2 for _, _, transform, _ in pfets)

    # over the MiM only metal5, and the metal4 of each top plate's own contact
    square = devices.mim(magfile.read(folder / "csa_reference_cfilter.mag"))
    caps = [devices.shifted(square, transform[2], transform[5]) for child, _, transform, _ in cell.placements
            if child == "csa_reference_cfilter"]
    for layer in ("metal1", "metal2", "metal3"):
        assert not [rect for rect in cell.rects(layer) if covered(rect, caps)]
    for rect in cell.rects("metal4"):
        assert all(cap.top.x1 <= rect.x1 and rect.x2 <= cap.top.x2 for cap in covered(rect, caps))


def build_neighbours(sizes, folder):
    """The cells whose layouts give a reference its width in front."""
    for cell in ("csa_amp", "csa_fb", "shaper"):
        layout.build_cell(cell, sizes, folder)


def test_reference_is_drawn_from_the_provisional_sizes(tmp_path):
    sizes = reference_sizes()
    build_neighbours(sizes, tmp_path)
    _, cell = layout.build_cell("csa_reference", sizes, tmp_path)
    check_reference(cell, tmp_path, sizes["capacitors"]["cfilter"]["instances"])
    chain = magfile.read(tmp_path / "csa_reference_rfilter.mag").parameters()
    assert int(chain["nx"]) == sizes["resistors"]["rfilter"]["segments"]


def test_reference_follows_more_segments_and_squares(tmp_path):
    sizes = reference_sizes()
    sizes["resistors"]["rfilter"]["segments"] = 48
    sizes["resistors"]["rlevel"]["segments"] = 2
    sizes["capacitors"]["cfilter"]["instances"] = 11
    build_neighbours(sizes, tmp_path)
    _, cell = layout.build_cell("csa_reference", sizes, tmp_path)
    check_reference(cell, tmp_path, 11)
    assert magfile.read(tmp_path / "csa_reference_rfilter.mag").parameters()["nx"] == "48"


def test_front_needs_its_subcells(tmp_path):
    with pytest.raises(magfile.LayoutError, match="front needs the layout of csa_amp"):
        front.draw({}, project_sizes(), tmp_path)


def front_subcells(sizes):
    return [name for name in front.SUBCELLS if name not in front.OPTIONAL or front.present(sizes, name)]


def test_front_follows_bigger_subcells(tmp_path):
    sizes = project_sizes()
    feedback_cap = sizes["capacitors"]["cf"]
    feedback_cap["w_um"] = feedback_cap["l_um"] = round(feedback_cap["w_um"] * 2 ** 0.5, 2)
    for name in ("rs", "rf"):
        sizes["resistors"][name]["l_um"] *= 2
    for cell in front_subcells(sizes):
        layout.build_cell(cell, sizes, tmp_path)
    _, cell = layout.build_cell("front", sizes, tmp_path)
    assert {text for _, text in cell.labels} == set(front.PORTS)
    assert sorted(use[1] for use in cell.uses) == sorted(front.SUBCELLS[name][0] for name in front_subcells(sizes))


def test_front_places_the_references_apart_and_labels_their_outputs(tmp_path):
    sizes = project_sizes()
    for cell in front_subcells(sizes):
        layout.build_cell(cell, sizes, tmp_path)
    _, cell = layout.build_cell("front", sizes, tmp_path)
    placed = {}
    for child, instance, transform, _ in cell.placements:
        placed[instance] = front.Subcell(tmp_path, child, {})
        placed[instance].transform = transform
    assert "xref" in placed
    names = sorted(placed)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            # the shaper may sit in the room below the amplifier's strip, and the shaper reference below the
            # shaper and the corridor, which their boxes do not show
            if "xref" in (first, second):
                assert not front.touch(placed[first].bbox, placed[second].bbox), (first, second)
            assert front.apart(placed[first], placed[second]), (first, second)
    assert {text for layer, text in cell.labels if layer == "metal3"} >= {"vref_csa", "vref_sh", "in"}

    # no wire of the front over a MiM on metal3 or metal4
    cache = {}
    plates = [front.transformed(transform, rect) for child, _, transform, _ in cell.placements
              for rect in front.flatten(tmp_path, child, cache).get("mimcap", [])]
    assert plates
    assert not [rect for layer in ("metal3", "metal4") for rect in cell.rects(layer)
                if any(front.touch(rect, plate) for plate in plates)]


def test_arrangements_give_every_slot_and_one_reference_beside_at_most():
    assert list(front.arrangements(["a"])) == [(("a",), ("column",)), (("a",), ("stack",)), (("a",), ("beside",))]
    pairs = list(front.arrangements(["a", "b"]))
    assert len(pairs) == 16 and all(slots.count("beside") <= 1 for _, slots in pairs)
    assert (("b", "a"), ("stack", "beside")) in pairs
    assert list(front.arrangements([])) == [((), ())]


def test_front_without_shaper_reference_sizes_places_the_csa_reference_alone(tmp_path):
    sizes = project_sizes()
    for kind in ("devices", "capacitors", "resistors"):
        sizes[kind] = {name: entry for name, entry in sizes[kind].items() if entry.get("cell") != "shaper_reference"}
    for cell in ("csa_amp", "csa_fb", "shaper", "csa_reference"):
        layout.build_cell(cell, sizes, tmp_path)
    _, cell = layout.build_cell("front", sizes, tmp_path)
    assert sorted(use[1] for use in cell.uses) == ["xamp", "xfb", "xref", "xsh"]
    assert {text for _, text in cell.labels} == set(front.PORTS)


def test_reference_needs_the_layouts_it_takes_its_width_from(tmp_path):
    sizes = project_sizes()
    with pytest.raises(magfile.LayoutError, match="csa_reference takes its width from the layout of csa_amp"):
        layout.build_cell("csa_reference", sizes, tmp_path)
    for cell in ("csa_amp", "csa_fb"):
        layout.build_cell(cell, sizes, tmp_path)
    with pytest.raises(magfile.LayoutError, match="shaper_reference takes its width from the layout of shaper"):
        layout.build_cell("shaper_reference", sizes, tmp_path)


def test_references_fit_their_rooms_and_add_no_height_beside_the_shaper(tmp_path):
    sizes = project_sizes()
    for cell in front_subcells(sizes):
        layout.build_cell(cell, sizes, tmp_path)
    cache = {}
    amp, feedback, shaper = (front.Subcell(tmp_path, name, cache) for name in ("csa_amp", "csa_fb", "shaper"))
    gap, pitch = front.CELL_GAP_UNITS, front.TRACK_PITCH_UNITS
    assert front.room(tmp_path, "csa_reference") == (amp.box.width - shaper.box.width - 2 * gap - 4 * pitch, 0)
    assert front.room(tmp_path, "shaper_reference") == (feedback.box.width + gap + amp.box.width,
                                                        feedback.box.width + shaper.box.width + 3 * gap + 4 * pitch)
    for name in ("csa_reference", "shaper_reference"):
        assert front.Subcell(tmp_path, name, cache).box.width <= front.room(tmp_path, name)[0]

    # the shaper reference low below the shaper and the corridor, its squares below the csa reference
    _, cell = layout.build_cell("front", sizes, tmp_path)
    placed = {}
    for child, instance, transform, _ in cell.placements:
        placed[instance] = front.Subcell(tmp_path, child, {})
        placed[instance].transform = transform
    boxes = {instance: subcell.bbox for instance, subcell in placed.items()}
    assert boxes["xref"].x1 > boxes["xsh"].x2 and boxes["xref"].x2 <= boxes["xamp"].x2
    assert boxes["xref"].y1 > boxes["xsh"].y1 - shaper.box.height // 2
    assert boxes["xshref"].x1 == boxes["xfb"].x1 and boxes["xshref"].y2 < boxes["xref"].y1
    assert boxes["xshref"].y2 > boxes["xsh"].y1
    low = placed["xshref"].drawn()
    assert max(rect.y2 for rect in low if rect.x1 < boxes["xref"].x1) < boxes["xsh"].y1 - gap
    assert front.apart(placed["xsh"], placed["xshref"])


def test_front_needs_the_reference_layout(tmp_path):
    sizes = project_sizes()
    for cell in ("csa_amp", "csa_fb", "shaper"):
        layout.build_cell(cell, sizes, tmp_path)
    with pytest.raises(magfile.LayoutError, match="front needs the layout of csa_reference"):
        front.draw({}, sizes, tmp_path)


def test_shaper_reference_is_placed_only_when_sized():
    sizes = project_sizes()
    without = copy.deepcopy(sizes)
    for kind in ("devices", "capacitors", "resistors"):
        without[kind] = {name: entry for name, entry in without[kind].items()
                         if entry.get("cell") != "shaper_reference"}
    with_entry = copy.deepcopy(without)
    with_entry["devices"]["msr_probe"] = {"cell": "shaper_reference", "model": "sky130_fd_pr__nfet_01v8"}
    assert not front.present(without, "shaper_reference")
    assert front.present(with_entry, "shaper_reference")
    assert front.present(without, "csa_reference")


def notched():
    """A placed subcell drawn as a strip with a tall block at its right end."""
    subcell = front.Subcell.__new__(front.Subcell)
    subcell.layers = {"metal1": [Rect(0, 0, 1000, 300), Rect(900, -500, 1000, 0)]}
    subcell.box = Rect(0, -500, 1000, 300)
    subcell.place(0, 0)
    return subcell


def box_at(rect):
    subcell = front.Subcell.__new__(front.Subcell)
    subcell.layers = {"metal1": [rect]}
    subcell.box = rect
    subcell.place(0, 0)
    return subcell


def test_lowest_sees_only_shapes_over_the_span():
    subcell = notched()
    assert subcell.lowest(0, 800) == 0
    assert subcell.lowest(999, 1100) == -500
    assert subcell.lowest(1000, 1100) == 300
    assert subcell.lowest(2000, 3000) == 300


def test_under_keeps_a_gap_to_the_shapes_beside_the_span():
    gap = front.CELL_GAP_UNITS
    assert front.under(notched(), 0, 900 - gap) == -gap
    assert front.under(notched(), 0, 901 - gap) == -500 - gap


def test_apart_lets_a_cell_sit_in_the_notch_of_another():
    half = front.CELL_GAP_UNITS // 2
    inside = box_at(Rect(0, -1000, 400, -half - 1))
    touching = box_at(Rect(0, -1000, 400, -half))
    assert front.apart(notched(), inside) and front.apart(inside, notched())
    assert not front.apart(notched(), touching) and not front.apart(touching, notched())
    assert front.apart(notched(), box_at(Rect(2000, 0, 2400, 300)))


def test_flatten_moves_and_flips_children():
    layers = front.flatten(CASES, "layout_parent", {})
    assert layers["metal1"] == [Rect(1000, 1950, 1100, 2000)]
    assert layers["metal2"] == [Rect(-200, 0, -100, 60)]


def test_blocked_sees_other_shapes_within_spacing_only():
    path = Rect(0, 0, 1000, 60)
    near = Rect(0, 80, 1000, 140)
    assert front.blocked(path, [near], [], "metal2")
    assert not front.blocked(path, [near], [near], "metal2")
    assert not front.blocked(path, [Rect(0, 90, 1000, 150)], [], "metal2")


def test_turned_device_brings_its_top_to_the_right():
    device = devices.mos(magfile.read(CASES / "layout_small_nfet.mag"))
    turned = devices.turned(device)
    assert turned.top_gates == [Rect(74, -29, 120, 29)]
    assert turned.ring_metal == [Rect(-222, -153, -176, 153)]


def test_instance_both_flipped_and_turned_fails():
    with pytest.raises(magfile.LayoutError, match="both flipped and turned"):
        Drawing("cell").place("child", "xa", 0, 0, flipped=True, turned=True)


def test_flipped_device_swaps_its_gate_sides():
    device = devices.mos(magfile.read(CASES / "layout_small_nfet.mag"))
    upside_down = devices.flipped(device)
    assert upside_down.bottom_gates == [Rect(-29, -120, 29, -74)] == device.bottom_gates
    assert upside_down.top_gates == [Rect(-29, 74, 29, 120)]
    assert upside_down.ring_metal == [Rect(-153, 176, 153, 222)]


# TURNED CHAINS AND THE CHOICE OF THE ROWS

def test_partitions_keep_the_order_of_the_names():
    split = list(rows.partitions(["a", "b", "c"]))
    assert len(split) == 5 and len({str(groups) for groups in split}) == 5
    assert [["a"], ["b"], ["c"]] in split and [["a", "b", "c"]] in split and [["a", "c"], ["b"]] in split
    assert all(sorted(sum(groups, [])) == ["a", "b", "c"] and all(group == sorted(group) for group in groups)
               for groups in split)
    assert list(rows.partitions([])) == [[]]


def test_variants_put_the_devices_after_and_before_the_bands():
    options = list(rows.variants(["a", "b"], ["u"], ["p"], ["n"]))
    assert len(options) == 8
    assert options[0] == [((), (("a",),)), ((), (("b",),)), (("u", "p", "n"), ())]
    assert [(("u", "p"), ("n",)), ((), (("a", "b"),))] in options
    assert list(rows.variants([], ["u"], ["p"], [])) == [[(("u", "p"), ())]]


def chain_sizes(length_um, segments):
    return {"capacitors": {"c": {"cell": "cell", "model": "sky130_fd_pr__cap_mim_m3_1", "w_um": 28.0,
                                 "l_um": 28.0}},
            "resistors": {"r": {"cell": "cell", "model": "sky130_fd_pr__res_xhigh_po_0p35", "w_um": 0.35,
                                "l_um": length_um, "segments": segments}}}


def test_a_chain_turns_when_longer_than_a_square():
    assert devices.long_chains("cell", {"r": ()}, {"c": ()}, chain_sizes(28.01, 2)) == ("r",)
    assert devices.long_chains("cell", {"r": ()}, {"c": ()}, chain_sizes(28.0, 2)) == ()
    assert devices.long_chains("cell", {"r": ()}, {"c": ()}, chain_sizes(150.0, 1)) == ()


def test_a_chain_without_its_size_fails():
    sizes = chain_sizes(150.0, 2)
    del sizes["resistors"]["r"]["segments"]
    with pytest.raises(magfile.LayoutError, match="'r' in the sizes has no segments"):
        devices.long_chains("cell", {"r": ()}, {"c": ()}, sizes)


def test_turned_chains_get_ring_contacts_on_the_right():
    sizes = chain_sizes(150.0, 2)
    wanted = devices.row_requests("cell", {}, {"r": ()}, {}, sizes, optional_caps=True, turned=("r",))
    parameters = dict(wanted["r"].parameters)
    assert (parameters["viagr"], parameters["viagb"], parameters["viagl"], parameters["viagt"]) == (100, 0, 0, 0)
    upright = dict(devices.row_requests("cell", {}, {"r": ()}, {}, sizes, optional_caps=True)["r"].parameters)
    assert upright["viagb"] == 100 and "viagr" not in upright


def test_profile_raises_the_reserved_span():
    assert rows.profile([], 5000, 2000) == [(0, 2000, rows.RESERVED_UNITS), (2000, 5000, 0)]
    assert rows.profile([], 5000) == [(0, 5000, 0)]


def test_a_band_above_the_channel_fails():
    item = rows.Item("r", "r", "band", {"r.first": "a"}, rows.Band(Rect(0, -100, 1000, 0), []), well=False,
                     slot=(0, 1000))
    with pytest.raises(magfile.LayoutError, match="turned chains r lie below the channel only"):
        rows.place(Drawing("cell"), "cell", [item], 0, flipped=True)


def block(name, width, height):
    return rows.Item(name, name, "band", {f"{name}.first": "a"}, rows.Band(Rect(0, -height, width, 0), []),
                     well=False)


def blocks(columns):
    sizes = {"wide": (8000, 400), "tall": (1000, 4000), "low": (1000, 400)}
    return {name: [block(name, *sizes[name])] for column in columns for side in column for name in side}


def test_packing_takes_the_lowest_option_in_either_order():
    high = [(("tall",), ())]
    low = [((), ("low",))]
    for options in ([high, low], [low, high]):
        top, bottom, caps, _ = rows.packing("test", options, blocks, two_squares(), {}, 1000, 100000)
        assert [item.name for item in bottom] == ["low"] and top == []
        assert {cap.geometry.plate.y1 for cap in caps} == {rows.CAP_VGAP_UNITS}


def test_packing_keeps_squares_and_devices_out_of_the_reserved_span():
    reserved = 8000 + rows.DEVICE_GAP_UNITS
    before = [(("low",), ()), ((), ("wide",))]
    after = [((), ("wide",)), (("low",), ())]
    for options in ([before, after], [after, before]):
        top, _, caps, _ = rows.packing("test", options, blocks, two_squares(), {}, 1000, 100000, reserved)
        assert top[0].slot[0] >= reserved
        assert all(cap.geometry.plate.x1 >= reserved for cap in caps)
    top, _, _, _ = rows.packing("test", [before], blocks, two_squares(), {}, 1000, 100000, reserved)
    assert top[0].slot[0] == 0


def test_packing_without_options_fails():
    with pytest.raises(magfile.LayoutError, match="test: no arrangement of its rows"):
        rows.packing("test", [], blocks, two_squares(), {}, 1000, 100000)


def test_highest_keeps_every_shape_a_gap_below_the_obstacles_over_it():
    gap = front.CELL_GAP_UNITS
    over_strip = Rect(0, 2000, 500, 3000)
    over_block = Rect(950, 900, 2000, 3000)
    beside = Rect(5000, 0, 6000, 100)
    for obstacles in ([over_strip, over_block, beside], [beside, over_block, over_strip]):
        assert front.highest(notched(), obstacles) == 900 - gap - 300
    assert front.highest(notched(), [over_strip]) == 2000 - gap - 300
    assert front.highest(notched(), [beside]) == 0
