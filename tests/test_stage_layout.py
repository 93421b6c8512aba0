# Stage layout generated from the golden schematic

import copy
import itertools
import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from adiabatic import spice_reader, stage_layout
from sg13layout import layers
from sg13layout.guard_ring import WIDTH as RING_WIDTH
from sg13layout.pcells import PCellLibrary

ROOT = Path(__file__).resolve().parents[1]


STAGES = ["stage1", "stage2", "stage3"]
CROSSING_LAYERS = {layers.METAL4, layers.METAL5, layers.VIA3, layers.VIA4}
CROSSING_BAND = stage_layout.CROSS_OFFSET + stage_layout.CROSS_PAD
LOAD_NETS = {"OT", "OF", "PHI"}


@pytest.fixture(scope="module")
def stages():
    return {name: spice_reader.read(ROOT / "cells" / f"{name}.spice")[name] for name in STAGES}


@pytest.fixture(scope="module")
def stage3(stages):
    return stages["stage3"]


@pytest.fixture(scope="module")
def pcells(tmp_path_factory, stages):
    library = PCellLibrary(tmp_path_factory.mktemp("pcells"))
    for stage in stages.values():
        for mos, _ in stage_layout.devices_of(stage).values():
            mos.request(library)
    library.build()
    return library


@pytest.fixture(scope="module")
def drawn(stages, pcells):
    return {name: stage_layout.draw_stage(stages[name], pcells) for name in STAGES}


SCALE = {"u": 1.0, "n": 1e-3, "": 1e6}


def micron(text):
    number, suffix = re.fullmatch(r"([0-9.e+-]+?)([un]?)", text.lower()).groups()
    return round(float(number) * SCALE[suffix], 4)


def schematic_text(name="stage3", folder=ROOT / "cells"):
    """Each MOS instance of a schematic read straight from its text: kind, nets, w and l in um, ng."""
    found = {}
    for line in (folder / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(word.lower().split("=") for word in words[6:])
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[words[5].lower()]
        found[words[0]] = (kind, words[1:5], micron(params["w"]), micron(params["l"]), int(params["ng"]))
    return found


def rounded(area):
    (x0, y0), (x1, y1) = area
    return ((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)))


def boxes_by_layer(polygons):
    """Bounding boxes of the polygons by (layer, datatype), each once; the kit's PCells draw some shapes twice."""
    found = {}
    for polygon in polygons:
        found.setdefault((polygon.layer, polygon.datatype), set()).add(rounded(polygon.bounding_box()))
    return {layer: sorted(areas) for layer, areas in found.items()}


def area_of(area):
    (x0, y0), (x1, y1) = area
    return (x1 - x0) * (y1 - y0)


def inside(inner, outer):
    (ix0, iy0), (ix1, iy1) = inner
    (ox0, oy0), (ox1, oy1) = outer
    return ox0 - 1e-6 <= ix0 and ix1 <= ox1 + 1e-6 and oy0 - 1e-6 <= iy0 and iy1 <= oy1 + 1e-6


def touching(first, second):
    (ax0, ay0), (ax1, ay1) = first
    (bx0, by0), (bx1, by1) = second
    return ax0 <= bx1 + 1e-6 and bx0 <= ax1 + 1e-6 and ay0 <= by1 + 1e-6 and by0 <= ay1 + 1e-6


def centre(area):
    (x0, y0), (x1, y1) = area
    return (x0 + x1) / 2, (y0 + y1) / 2


def partner_name(name):
    return name[:-2] + "_F"


def is_pmos(reference):
    return any((polygon.layer, polygon.datatype) == layers.NWELL for polygon in reference.cell.polygons)


def placed_devices(made, placement):
    """Each device reference by schematic name: the T half in placement order from the outer edge in, the F half as its mirror."""
    rows = {}
    for reference in made.cell.references:
        (x0, _), (x1, _) = reference.bounding_box()
        half = "T" if x1 < made.axis else "F" if x0 > made.axis else "axis"
        rows.setdefault((half, "pmos" if is_pmos(reference) else "nmos"), []).append(reference)
    named = {}
    for kind, names in (("nmos", placement.nmos), ("pmos", placement.pmos)):
        true_row = sorted(rows.get(("T", kind), []), key=lambda reference: reference.bounding_box()[0][0])
        false_row = sorted(rows.get(("F", kind), []), key=lambda reference: -reference.bounding_box()[1][0])
        print(f"{kind}: {len(true_row)} drawn left of the axis, {len(false_row)} right, {len(names)} placed")
        assert len(true_row) == len(names) and len(false_row) == len(names)
        named.update(zip(names, true_row))
        named.update(zip(map(partner_name, names), false_row))
    assert sum(len(row) for row in rows.values()) == len(named)
    return named


def measured_sizes(reference):
    """Kind, w, l and ng of a device reference, from its PCell geometry."""
    shapes = boxes_by_layer(reference.cell.polygons)
    active = max(shapes[layers.ACTIV], key=area_of)
    gates = shapes[layers.GATPOLY]
    finger = active[1][1] - active[0][1]
    length = min(gate[1][0] - gate[0][0] for gate in gates)
    kind = "pmos" if is_pmos(reference) else "nmos"
    return (kind, round(finger * len(gates), 4), round(length, 4), len(gates))


@pytest.mark.parametrize("name", STAGES)
def test_devices_match_the_schematic_text(drawn, name):
    made = drawn[name]
    references = placed_devices(made, stage_layout.PLACEMENTS[name])
    measured = {device: measured_sizes(reference) for device, reference in references.items()}
    wanted = {device: (kind, w, l, ng) for device, (kind, _, w, l, ng) in schematic_text(name).items()}
    for device in sorted(wanted):
        print(device, "drawn", measured.get(device), "schematic", wanted[device])
    assert measured == wanted


@pytest.mark.parametrize("name", STAGES)
def test_every_port_is_labelled_on_metal3(drawn, stages, name):
    made = drawn[name]
    labels = {label.text: label for label in made.cell.labels}
    print("labels", sorted(labels))
    assert sorted(labels) == sorted(stages[name].ports)
    for label in labels.values():
        assert (label.layer, label.texttype) == (layers.METAL3[0], layers.LABEL_DATATYPE)


def test_placement_must_list_every_device(stage3, pcells):
    placement = copy.deepcopy(stage_layout.PLACEMENTS["stage3"])
    placement.nmos.remove("XND_T")
    print("nmos row", placement.nmos)
    with pytest.raises(ValueError, match=r"the T half of the schematic has \['XNC_T', 'XND_T', 'XPC_T'\]"):
        stage_layout.draw_stage(stage3, pcells, placement)


@pytest.mark.parametrize("row", ["nmos", "pmos"])
def test_placement_naming_an_f_device_is_refused(stage3, pcells, row):
    placement = copy.deepcopy(stage_layout.PLACEMENTS["stage3"])
    names = getattr(placement, row)
    names[0] = partner_name(names[0])
    print("nmos row", placement.nmos, "pmos row", placement.pmos)
    with pytest.raises(ValueError, match=f"placement lists .*{names[0]}.*, the T half of the schematic has"):
        stage_layout.draw_stage(stage3, pcells, placement)


@pytest.mark.parametrize("kept, dropped", [("XND_T", "XND_F"), ("XND_F", "XND_T")])
def test_unpaired_device_is_refused(stage3, pcells, kept, dropped):
    broken = copy.deepcopy(stage3)
    broken.devices = [device for device in broken.devices if device.name != dropped]
    placement = copy.deepcopy(stage_layout.PLACEMENTS["stage3"])
    if dropped.endswith("_T"):
        placement.nmos.remove(dropped)
    print(f"{kept} without {dropped}, nmos row {placement.nmos}")
    with pytest.raises(ValueError, match="every device must have a partner in the other half"):
        stage_layout.draw_stage(broken, pcells, placement)


def test_body_must_match_its_ring(stage3, pcells):
    broken = copy.deepcopy(stage3)
    broken.devices[0].nets[3] = "VDD"
    with pytest.raises(ValueError, match="guard ring is VSS"):
        stage_layout.draw_stage(broken, pcells)


@pytest.mark.parametrize("net", ["DT", "OF"])
def test_net_without_track_is_refused(stage3, pcells, net):
    placement = copy.deepcopy(stage_layout.PLACEMENTS["stage3"])
    placement.tracks.remove(net)
    print("levels", placement.tracks)
    with pytest.raises(ValueError, match=f"no track for nets \\['{net}'\\]"):
        stage_layout.draw_stage(stage3, pcells, placement)


def test_other_devices_are_refused(stage3):
    broken = copy.deepcopy(stage3)
    broken.devices[0].model = "cap_cmim"
    with pytest.raises(ValueError, match="does not draw"):
        stage_layout.devices_of(broken)


CONDUCTORS = [layers.METAL2, layers.METAL3, layers.METAL4, layers.METAL5]
JOINS = {layers.VIA2: (layers.METAL2, layers.METAL3), layers.VIA3: (layers.METAL3, layers.METAL4), layers.VIA4: (layers.METAL4, layers.METAL5)}


class Wiring:
    """The Metal2 to Metal5 wiring of a drawn stage, joined through touching shapes and Via2 to Via4 cuts, with the
    terminal that each Via1 lands on: a contact strip, a gate bar, or a guard ring."""

    def __init__(self, made, placement):
        self.made = made
        self.shapes = boxes_by_layer(made.cell.get_polygons())
        self.nodes = [(layer, area) for layer in CONDUCTORS for area in self.shapes.get(layer, [])]
        self.parent = list(range(len(self.nodes)))

        # Join shapes that touch on one metal, then the metals joined by a cut
        for first, second in itertools.combinations(range(len(self.nodes)), 2):
            if self.nodes[first][0] == self.nodes[second][0] and touching(self.nodes[first][1], self.nodes[second][1]):
                self.join(first, second)
        for cut_layer, metals in JOINS.items():
            for cut in self.shapes.get(cut_layer, []):
                ends = [index for index, (layer, area) in enumerate(self.nodes) if layer in metals and inside(cut, area)]
                for index in ends[1:]:
                    self.join(ends[0], index)

        # Find each device's Activ and contact strips in the top cell, the F half's strips counted from the right
        self.devices = []
        for name, reference in placed_devices(made, placement).items():
            own = boxes_by_layer(reference.get_polygons())
            active = max(own[layers.ACTIV], key=area_of)
            height = active[1][1] - active[0][1]
            strips = [area for area in own[layers.METAL1] if area[1][1] - area[0][1] >= height - 1e-6]
            self.devices.append((name, active, sorted(strips, reverse=name.endswith("_F"))))
        top = boxes_by_layer(made.cell.polygons)
        self.ring_sides = [area for area in top[layers.ACTIV] if abs(min(area[1][0] - area[0][0], area[1][1] - area[0][1]) - RING_WIDTH) < 1e-6]
        self.wells = top.get(layers.NWELL, [])

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def terminal(self, cut):
        """The device pin, strip index and all, or the ring that a Via1 lands on."""
        x, y = centre(cut)
        for name, active, strips in self.devices:
            for index, ((sx0, sy0), (sx1, sy1)) in enumerate(strips):
                if sx0 - 0.03 <= x <= sx1 + 0.03 and sy0 <= y <= sy1:
                    return (name, "S" if index % 2 == 0 else "D", index)
            (ax0, ay0), (ax1, _) = active
            outer_side = ax0 - 0.5 < x < ax0 if name.endswith("_T") else ax1 < x < ax1 + 0.5
            if outer_side and ay0 - 1.0 < y < ay0:
                return (name, "G", 0)
        # Accept a cut on a ring when each corner lies on a side, because a ring's lift column runs round a corner
        (cx0, cy0), (cx1, cy1) = cut
        corners = [((px, py), (px, py)) for px in (cx0, cx1) for py in (cy0, cy1)]
        if all(any(inside(corner, side) for side in self.ring_sides) for corner in corners):
            net = "VDD" if any(inside(cut, well) for well in self.wells) else "VSS"
            return ("ring", net, "T" if x < self.made.axis else "F")
        return ("nothing", round(x, 3), round(y, 3))

    def groups_at(self, point):
        """The wiring groups of the Metal3 under a label."""
        x, y = point
        return {self.find(index) for index, (layer, ((x0, y0), (x1, y1))) in enumerate(self.nodes)
                if layer == layers.METAL3 and x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6}

    def columns(self):
        """Each Metal2 column with its Via1 and Via2 cuts, the terminals below it and the labels of its group."""
        labels = {}
        for label in self.made.cell.labels:
            for group in self.groups_at(label.origin):
                labels.setdefault(group, set()).add(label.text)
        found = []
        for index, (layer, area) in enumerate(self.nodes):
            if layer != layers.METAL2:
                continue
            drops = [cut for cut in self.shapes.get(layers.VIA1, []) if inside(cut, area)]
            lifts = [cut for cut in self.shapes.get(layers.VIA2, []) if inside(cut, area)]
            terminals = {self.terminal(cut) for cut in drops}
            group = self.find(index)
            found.append((area, drops, lifts, terminals, labels.get(group, set()), group))
        return found

    def reached(self, label):
        """Every terminal that the wiring under a label reaches through Via1."""
        groups = self.groups_at(label.origin)
        if len(groups) != 1:
            return {("no single track under the label", len(groups), 0)}
        return set().union(*(column[3] for column in self.columns() if column[5] in groups))


def terminals_of(net, text):
    """The pins of a net in the schematic text, each source or drain strip by its index, and the rings of its body."""
    found = set()
    for name, (_, (drain, gate, source, body), _, _, fingers) in text.items():
        for index in range(fingers + 1):
            pin, pin_net = ("S", source) if index % 2 == 0 else ("D", drain)
            if pin_net == net:
                found.add((name, pin, index))
        if gate == net:
            found.add((name, "G", 0))
        if body == net:
            found.add(("ring", net, name[-1]))
    return found


@pytest.mark.parametrize("name", STAGES)
def test_load_current_has_two_cuts_everywhere(drawn, name):
    made = drawn[name]
    text = schematic_text(name)
    wiring = Wiring(made, stage_layout.PLACEMENTS[name])
    columns = [column for column in wiring.columns() if column[0][1][0] - column[0][0][0] <= stage_layout.COLUMN_WIDTH + 1e-6]
    strips = sum(fingers + 1 for _, _, _, _, fingers in text.values())
    assert len(columns) == strips + len(text) + 4

    # Count the cuts at both ends of every column that carries load current from a strip
    checked = 0
    for area, drops, lifts, terminals, nets, _ in columns:
        print(f"column at x = {area[0][0]:.3f}: {sorted(nets)}, {len(drops)} Via1, {len(lifts)} Via2, {sorted(terminals)}")
        assert len(nets) == 1 and len(terminals) == 1
        pin = next(iter(terminals))[1]
        if nets & LOAD_NETS and pin in ("S", "D"):
            assert len(drops) >= 2 and len(lifts) >= 3
            checked += 1
    load_strips = sum(1 for _, nets, _, _, fingers in text.values() for index in range(fingers + 1) if nets[2 if index % 2 == 0 else 0] in LOAD_NETS)
    print(f"{checked} load-current columns checked, {load_strips} strips on {sorted(LOAD_NETS)} in the schematic")
    assert checked == load_strips


@pytest.mark.parametrize("name", STAGES)
def test_port_labels_sit_on_their_own_tracks(drawn, name):
    made = drawn[name]
    text = schematic_text(name)
    wiring = Wiring(made, stage_layout.PLACEMENTS[name])
    assert sorted(label.text for label in made.cell.labels) == sorted(made.netlist.ports)

    # Trace each label's track through the crossing down to the terminals that it reaches
    wrong = []
    for label in made.cell.labels:
        reached = wiring.reached(label)
        wanted = terminals_of(label.text, text)
        print(f"label {label.text}: reaches {len(reached)} terminals, the schematic has {len(wanted)}")
        for terminal in sorted(reached ^ wanted, key=str):
            print("  ", "extra" if terminal in reached else "missing", terminal)
        if reached != wanted:
            wrong.append(label.text)
    assert wrong == []


def test_other_pair_in_both_halves_is_refused_or_crossed(pcells):
    # Reuse the PCells of stage3, which has the same sizes
    name = "stage_cross_charge"
    netlist = spice_reader.read(ROOT / "tests" / "cases" / f"{name}.spice")[name]
    placement = copy.deepcopy(stage_layout.PLACEMENTS["stage3"])
    placement.tracks = ["DT", "VSS", "CT", "CF", "VDD", "OT", "PHI", "OF"]
    try:
        made = stage_layout.draw_stage(netlist, pcells, placement)
    except ValueError as refusal:
        print("refused:", refusal)
        return

    # Trace the charge rails when the stage is drawn
    text = schematic_text(name, ROOT / "tests" / "cases")
    wiring = Wiring(made, placement)
    for label in made.cell.labels:
        if label.text in ("CT", "CF"):
            reached = wiring.reached(label)
            print(f"label {label.text}: reaches {sorted(reached)}, the schematic has {sorted(terminals_of(label.text, text))}")
            assert reached == terminals_of(label.text, text)


def outline(points, axis=None):
    """A polygon's corners in nm, sorted, and mirrored about x = axis when one is given."""
    corners = [(round(x * 1000), round(y * 1000)) for x, y in points]
    if axis is not None:
        corners = [(round(2 * axis * 1000) - x, y) for x, y in corners]
    return tuple(sorted(corners))


def unmatched_shapes(cell, axis):
    """Every shape of the flattened cell whose mirror image about x = axis is not drawn as often as the shape itself,
    less the shapes of the crossing near the axis."""
    counts = Counter()
    for polygon in cell.get_polygons():
        layer = (polygon.layer, polygon.datatype)
        (x0, _), (x1, _) = polygon.bounding_box()
        if layer in CROSSING_LAYERS and axis - CROSSING_BAND - 1e-6 <= x0 and x1 <= axis + CROSSING_BAND + 1e-6:
            continue
        counts[(layer, outline(polygon.points))] += 1
    faults = []
    for (layer, corners), count in sorted(counts.items()):
        images = counts[(layer, outline([(x / 1000, y / 1000) for x, y in corners], axis))]
        if images != count:
            faults.append(f"layer {layer[0]}/{layer[1]} at {corners[0]}..{corners[-1]} nm: {count} drawn, {images} mirrored")
    return faults


def unmatched_labels(made):
    """Every label whose mirror image does not carry the partner net."""
    drawn = {(label.text, outline([label.origin])) for label in made.cell.labels}
    return sorted(f"{text} at {corners[0]} nm" for text, corners in drawn
                  if (stage_layout.partner(text), outline([(x / 1000, y / 1000) for x, y in corners], made.axis)) not in drawn)


@pytest.mark.parametrize("name", STAGES)
def test_stage_is_mirror_symmetric(drawn, name):
    made = drawn[name]
    shapes = unmatched_shapes(made.cell, made.axis)
    labels = unmatched_labels(made)
    print(f"{name}: axis at x = {made.axis}, {len(shapes)} shapes and {len(labels)} labels without a mirror image")
    print("\n".join(shapes[:20] + labels))
    assert shapes == [] and labels == []


def moved_copy(made, side, change):
    """A copy of the stage with its first Metal2 column on one side of the axis moved or dropped."""
    broken = made.cell.copy(f"{made.cell.name}_{side}_{change}", deep_copy=True)
    column = next(polygon for polygon in broken.polygons if (polygon.layer, polygon.datatype) == layers.METAL2
                  and (polygon.bounding_box()[1][0] < made.axis if side == "T" else polygon.bounding_box()[0][0] > made.axis))
    if change == "dropped":
        broken.remove(column)
    else:
        column.translate(float(change), 0)
    return broken


@pytest.mark.parametrize("side", ["T", "F"])
@pytest.mark.parametrize("change", ["0.1", "0.005", "-0.005", "dropped"])
def test_asymmetric_shape_is_caught(drawn, side, change):
    made = drawn["stage3"]
    broken = moved_copy(made, side, change)
    faults = unmatched_shapes(broken, made.axis)
    print(f"column on the {side} half {change}: {faults}")
    assert len(faults) == (1 if change == "dropped" else 2)
    assert all(fault.startswith("layer 10/0") for fault in faults)


@pytest.mark.parametrize("side", ["T", "F"])
def test_moved_device_is_caught(drawn, side):
    made = drawn["stage3"]
    broken = made.cell.copy("stage3_moved_device", deep_copy=True)
    reference = next(reference for reference in broken.references
                     if (reference.bounding_box()[1][0] < made.axis) == (side == "T"))
    reference.origin = (reference.origin[0], reference.origin[1] + 0.1)
    faults = unmatched_shapes(broken, made.axis)
    print(f"device {reference.cell.name} on the {side} half 0.1 um up: {len(faults)} shapes without a mirror image")
    assert faults


@pytest.mark.parametrize("past, caught", [(0.0, False), (0.005, True)])
def test_crossing_band_limit(drawn, past, caught):
    made = drawn["stage3"]
    broken = made.cell.copy(f"stage3_metal4_{past}", deep_copy=True)
    edge = made.axis + CROSSING_BAND + past
    broken.add(gdstk.rectangle((edge - 0.3, -5.0), (edge, -4.0), layer=layers.METAL4[0], datatype=layers.METAL4[1]))
    faults = unmatched_shapes(broken, made.axis)
    print(f"lone Metal4 ending {CROSSING_BAND + past:.3f} um right of the axis: {faults}")
    assert bool(faults) == caught


def test_crossing_is_the_only_exception(drawn):
    made = drawn["stage3"]
    crossing = [polygon for polygon in made.cell.get_polygons() if (polygon.layer, polygon.datatype) in CROSSING_LAYERS]
    print(f"{len(crossing)} shapes on Metal4, Metal5, Via3 and Via4, all within {CROSSING_BAND:.2f} um of the axis")
    assert crossing
    for polygon in crossing:
        (x0, _), (x1, _) = polygon.bounding_box()
        assert made.axis - CROSSING_BAND - 1e-6 <= x0 and x1 <= made.axis + CROSSING_BAND + 1e-6

    # Show that the crossing itself is not mirror-symmetric, so that leaving it out matters
    counts = Counter((polygon.layer, outline(polygon.points)) for polygon in crossing)
    mirrored = Counter((polygon.layer, outline(polygon.points, made.axis)) for polygon in crossing)
    assert counts != mirrored


def level_gaps(cell, axis):
    """The gap at the axis of each Metal3 level, by its y span: 0 where the level runs through or touches across it."""
    spans = {}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layers.METAL3:
            (x0, y0), (x1, y1) = rounded(polygon.bounding_box())
            spans.setdefault((y0, y1), []).append((x0, x1))
    gaps = {}
    for level, pieces in sorted(spans.items()):
        if any(x0 <= axis + 1e-6 and axis - 1e-6 <= x1 for x0, x1 in pieces):
            gaps[level] = 0.0
            continue
        left = max((x1 for _, x1 in pieces if x1 < axis), default=None)
        right = min((x0 for x0, _ in pieces if x0 > axis), default=None)
        assert left is not None and right is not None, f"level {level} lies on one side of the axis only"
        gaps[level] = round(right - left, 4)
    return gaps


@pytest.mark.parametrize("name", STAGES)
def test_split_levels_never_touch_across_the_axis(drawn, name):
    made = drawn[name]
    gaps = level_gaps(made.cell, made.axis)
    tracks = stage_layout.PLACEMENTS[name].tracks
    split = [net for net in tracks if stage_layout.partner(net) != net]
    print(f"{name}: gaps at the axis by level {gaps}, split levels {split}")
    assert len(gaps) == len(tracks)
    assert sorted(gaps.values()) == [0.0] * (len(tracks) - len(split)) + [stage_layout.SPLIT_GAP] * len(split)


def test_bridged_level_is_caught(drawn):
    made = drawn["stage3"]
    broken = made.cell.copy("stage3_bridged", deep_copy=True)
    gaps = level_gaps(broken, made.axis)
    (y0, y1) = next(level for level, gap in gaps.items() if gap > 0)
    half = stage_layout.SPLIT_GAP / 2
    broken.add(gdstk.rectangle((made.axis - half, y0), (made.axis + half, y1), layer=layers.METAL3[0], datatype=layers.METAL3[1]))
    bridged = level_gaps(broken, made.axis)
    print(f"level {y0}..{y1} bridged: gap {gaps[(y0, y1)]} um before, {bridged[(y0, y1)]} um after")
    assert bridged[(y0, y1)] == 0.0
    assert sorted(bridged.values()) != sorted(gaps.values())


def test_sizes_are_read_without_regard_to_case():
    netlist = spice_reader.read(ROOT / "tests" / "cases" / "stage_sizes.spice")["stage_sizes"]
    devices = stage_layout.devices_of(netlist)
    for name, (mos, _) in devices.items():
        print(name, mos)
        assert (mos.kind, mos.w, mos.l, mos.ng) == ("nmos", 4.0, 0.5, 4)
        assert mos.variant == "nmos_l0p5u_ng4_w4u"


@pytest.mark.parametrize(
    "case, phrase",
    [
        ("stage_no_length", "XNC_T must set exactly w, l and ng; missing ['l']"),
        ("stage_extra_size", "XNC_T must set exactly w, l and ng; missing [], unknown ['ad']"),
        ("stage_fraction_fingers", "XNC_T has ng=1.5, which is no finger count"),
    ],
)
def test_sizes_are_refused(case, phrase):
    netlist = spice_reader.read(ROOT / "tests" / "cases" / f"{case}.spice")[case]
    with pytest.raises(ValueError) as refusal:
        stage_layout.devices_of(netlist)
    print(refusal.value)
    assert phrase in str(refusal.value)


def test_swapped_rows_are_refused(stage3, pcells):
    placement = copy.deepcopy(stage_layout.PLACEMENTS["stage3"])
    placement.nmos[0], placement.pmos[0] = placement.pmos[0], placement.nmos[0]
    print("nmos row", placement.nmos, "pmos row", placement.pmos)
    with pytest.raises(ValueError, match="XPC_T is pmos, placed in the nmos row"):
        stage_layout.draw_stage(stage3, pcells, placement)


def test_nmos_in_the_pmos_row_is_refused(stage3, pcells):
    placement = copy.deepcopy(stage_layout.PLACEMENTS["stage3"])
    placement.nmos.remove("XNC_T")
    placement.pmos.append("XNC_T")
    print("nmos row", placement.nmos, "pmos row", placement.pmos)
    with pytest.raises(ValueError, match="XNC_T is nmos, placed in the pmos row"):
        stage_layout.draw_stage(stage3, pcells, placement)
