# Stage layout generated from the golden schematic

import copy
import re
from pathlib import Path

import pytest

from adiabatic import spice_reader, stage_layout
from sg13layout import layers
from sg13layout.pcells import PCellLibrary

ROOT = Path(__file__).resolve().parents[1]


STAGES = ["stage1", "stage2", "stage3"]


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


SCALE = {"u": 1.0, "n": 1e-3, "": 1e6}


def micron(text):
    number, suffix = re.fullmatch(r"([0-9.e+-]+?)([un]?)", text.lower()).groups()
    return round(float(number) * SCALE[suffix], 4)


def schematic_text(name="stage3"):
    """Each MOS instance of the golden schematic read straight from its text: kind, nets, w and l in um, ng."""
    found = {}
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(word.lower().split("=") for word in words[6:])
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[words[5].lower()]
        found[words[0]] = (kind, words[1:5], micron(params["w"]), micron(params["l"]), int(params["ng"]))
    return found


def drawn_devices(made, placement):
    """Kind, w, l and ng of each placed device, measured from its PCell geometry and named by its place in the row."""
    rows = {"nmos": [], "pmos": []}
    for reference in made.cell.references:
        shapes = {}
        for polygon in reference.cell.polygons:
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
        active = max(shapes[layers.ACTIV], key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        gates = {tuple(map(tuple, gate)) for gate in shapes[layers.GATPOLY]}
        finger = active[1][1] - active[0][1]
        length = min(gate[1][0] - gate[0][0] for gate in gates)
        kind = "pmos" if layers.NWELL in shapes else "nmos"
        rows[kind].append((reference.origin[0], (kind, round(finger * len(gates), 4), round(length, 4), len(gates))))
    drawn = {}
    for kind, names in (("nmos", placement.nmos), ("pmos", placement.pmos)):
        assert len(rows[kind]) == len(names)
        for name, (_, sizes) in zip(names, sorted(rows[kind])):
            drawn[name] = sizes
    return drawn


@pytest.mark.parametrize("name", STAGES)
def test_devices_match_the_schematic_text(stages, pcells, name):
    made = stage_layout.draw_stage(stages[name], pcells)
    drawn = drawn_devices(made, stage_layout.PLACEMENTS[name])
    wanted = {device: (kind, w, l, ng) for device, (kind, _, w, l, ng) in schematic_text(name).items()}
    for name in sorted(wanted):
        print(name, "drawn", drawn.get(name), "schematic", wanted[name])
    assert drawn == wanted


@pytest.mark.parametrize("name", STAGES)
def test_every_port_is_labelled_on_metal3(stages, pcells, name):
    stage3 = stages[name]
    made = stage_layout.draw_stage(stage3, pcells)
    labels = {label.text: label for label in made.cell.labels}
    print("labels", sorted(labels))
    assert sorted(labels) == sorted(stage3.ports)
    for label in labels.values():
        assert (label.layer, label.texttype) == (layers.METAL3[0], layers.LABEL_DATATYPE)


def test_placement_must_list_every_device(stage3, pcells):
    placement = copy.deepcopy(stage_layout.PLACEMENTS["stage3"])
    placement.nmos.remove("XND_F")
    with pytest.raises(ValueError, match="placement lists"):
        stage_layout.draw_stage(stage3, pcells, placement)


def test_body_must_match_its_ring(stage3, pcells):
    broken = copy.deepcopy(stage3)
    broken.devices[0].nets[3] = "VDD"
    with pytest.raises(ValueError, match="guard ring is VSS"):
        stage_layout.draw_stage(broken, pcells)


def test_net_without_track_is_refused(stage3, pcells):
    placement = copy.deepcopy(stage_layout.PLACEMENTS["stage3"])
    placement.tracks.remove("DF")
    with pytest.raises(ValueError, match="no track for nets"):
        stage_layout.draw_stage(stage3, pcells, placement)


def test_other_devices_are_refused(stage3):
    broken = copy.deepcopy(stage3)
    broken.devices[0].model = "cap_cmim"
    with pytest.raises(ValueError, match="does not draw"):
        stage_layout.devices_of(broken)


def inside(inner, outer):
    (ix0, iy0), (ix1, iy1) = inner
    (ox0, oy0), (ox1, oy1) = outer
    return ox0 - 1e-6 <= ix0 and ix1 <= ox1 + 1e-6 and oy0 - 1e-6 <= iy0 and iy1 <= oy1 + 1e-6


def test_load_current_has_two_cuts_everywhere(stage3, pcells):
    made = stage_layout.draw_stage(stage3, pcells)
    shapes = {}
    for polygon in made.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(((x0, y0), (x1, y1)))
    tracks = {port.name: port.box for port in made.ports}
    columns = [b for b in shapes[layers.METAL2] if b[1][0] - b[0][0] < 0.21 and b[1][1] - b[0][1] > 1.0]
    assert len(columns) == 2 + 2 + 2 * 5 + 2 * 7 + 6 + 2

    # Count the cuts at both ends of every Metal2 column, by the track that it reaches
    checked = 0
    for column in columns:
        lifts = [cut for cut in shapes[layers.VIA2] if inside(cut, column)]
        nets = {net for net, track in tracks.items() for cut in lifts if inside(cut, track)}
        drops = [cut for cut in shapes[layers.VIA1] if inside(cut, column)]
        print(f"column at x = {column[0][0]:.3f}: {sorted(nets)}, {len(drops)} Via1, {len(lifts)} Via2")
        assert len(nets) == 1

        # Skip the gate columns, whose Via1 sits on the gate bar below the Activ
        if nets & {"OT", "OF", "PHI"} and min(cut[0][1] for cut in drops) > 0:
            assert len(drops) >= 2 and len(lifts) >= 3
            checked += 1
    assert checked == 2 * 2 + 2 * 5 + 2 * 7


@pytest.mark.parametrize("name", STAGES)
def test_port_labels_sit_on_their_own_tracks(stages, pcells, name):
    made = stage_layout.draw_stage(stages[name], pcells)
    placement = stage_layout.PLACEMENTS[name]
    text = schematic_text(name)
    shapes = {}
    for polygon in made.cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(tuple(map(tuple, polygon.bounding_box())))

    # Find each device's Activ and contact strips in the top cell, named by row order
    devices = []
    for kind, names in (("nmos", placement.nmos), ("pmos", placement.pmos)):
        placed = []
        for reference in made.cell.references:
            (ox, oy) = reference.origin
            own = {}
            for polygon in reference.cell.polygons:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                own.setdefault((polygon.layer, polygon.datatype), set()).add(((x0 + ox, y0 + oy), (x1 + ox, y1 + oy)))
            if (layers.NWELL in own) == (kind == "pmos"):
                active = max(own[layers.ACTIV], key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
                strips = sorted(b for b in own[layers.METAL1] if b[1][1] - b[0][1] >= active[1][1] - active[0][1] - 1e-6)
                placed.append((active, strips))
        for device, (active, strips) in zip(names, sorted(placed)):
            devices.append((device, active, strips))

    def terminal_of(cut):
        """The net that a Via1 lands on: a contact strip, a gate bar left of a device, or a ring."""
        (cx0, cy0), (cx1, cy1) = cut
        x, y = (cx0 + cx1) / 2, (cy0 + cy1) / 2
        for device, active, strips in devices:
            drain, gate, source, body = text[device][1]
            for index, ((sx0, sy0), (sx1, sy1)) in enumerate(strips):
                if sx0 - 0.03 <= x <= sx1 + 0.03 and sy0 <= y <= sy1:
                    return source if index % 2 == 0 else drain
            if active[0][0] - 0.5 < x < active[0][0] and y < active[0][1]:
                return gate
        in_well = any(inside(cut, well) for well in shapes[layers.NWELL])
        return "VDD" if in_well else "VSS"

    # Trace every labelled track down to the terminals that it reaches
    columns = [b for b in shapes[layers.METAL2] if b[1][0] - b[0][0] < 0.21]
    for label in made.cell.labels:
        x, y = label.origin
        tracks = [b for b in shapes[layers.METAL3] if b[0][0] <= x <= b[1][0] and b[0][1] <= y <= b[1][1]]
        assert len(tracks) == 1
        reached = set()
        for cut in shapes[layers.VIA2]:
            if inside(cut, tracks[0]):
                column = next(c for c in columns if inside(cut, c))
                reached |= {terminal_of(drop) for drop in shapes[layers.VIA1] if inside(drop, column)}
        print(f"label {label.text}: its track reaches {sorted(reached)}")
        assert reached == {label.text}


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
