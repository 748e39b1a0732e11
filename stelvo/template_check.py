"""Hold a built GDS and LEF to the slice template (docs/template.md).

check_gds and check_lef return a list of problems; an empty list is a pass. A file that can't be read is a
problem, never a pass. Usage: python3 -m stelvo.template_check FILE.gds|FILE.lef [...]
"""
import pathlib
import re
import sys

import klayout.db as db

from stelvo import lef, spec, template

TOL = 1e-6
# A stack's first and last via lie within half the largest pitch of the box's sides, so that abutted slices
# keep the pitch across the join.


def um(value, dbu):
    return value * dbu


def to_dbu(value, dbu):
    return round(value / dbu)


def band_box(x0, y0, x1, y1, dbu):
    return db.Region(db.Box(to_dbu(x0, dbu), to_dbu(y0, dbu), to_dbu(x1, dbu), to_dbu(y1, dbu)))


def check_size(width, height, tpl):
    problems = []
    if abs(height - tpl.height) > TOL:
        problems.append(f"height {height:.3f} um is not {tpl.height} um")
    if not tpl.legal_width(width):
        problems.append(f"width {width:.3f} um is not a multiple of {tpl.width_pitch} um")
    return problems


def check_inside(layout, cell, width, height):
    box = cell.dbbox()
    if box.left < -TOL or box.bottom < -TOL or box.right > width + TOL or box.top > height + TOL:
        return [f"shapes reach {box}, outside the box (0,0;{width:.3f},{height:.3f})"]
    return []


def check_rails(layout, cell, tpl, width):
    problems = []
    dbu = layout.dbu
    for net, (y0, y1) in (("VEE", tpl.vee_band()), ("VCC", tpl.vcc_band())):
        want = band_box(0, y0, width, y1, dbu)
        for layer in tpl.rail_layers:
            missing = want - lef.layer_region(layout, cell, layer)
            if not missing.is_empty():
                problems.append(f"{net} rail on {layer} does not cover y {y0}..{y1} over the full width "
                                f"(gap at {missing.bbox().to_dtype(dbu)})")
        problems += check_stacks(layout, cell, tpl, width, net, y0, y1)
    return problems


STACK_VIAS = ("Via1", "Via2", "Via3", "Via4")


def via_xs(layout, cell, via, band):
    region = lef.layer_region(layout, cell, via) & band
    return sorted({round(um(b.center().x, layout.dbu), 3) for b in region.each()
                   for b in [b.bbox()]})


def check_stacks(layout, cell, tpl, width, net, y0, y1):
    """Via1..Via4 in the band, at most via_stack_pitch_max apart, with a stack near each side."""
    problems = []
    band = band_box(0, y0, width, y1, layout.dbu)
    limit = tpl.via_stack_pitch_max
    found = {}
    for via in STACK_VIAS:
        xs = via_xs(layout, cell, via, band)
        found[via] = set(xs)
        if not xs:
            problems.append(f"{net} rail has no {via}")
            continue
        gaps = [b - a for a, b in zip(xs, xs[1:])] + [xs[0] * 2, (width - xs[-1]) * 2]
        if max(gaps) > limit + TOL:
            problems.append(f"{net} rail {via} stacks are {max(gaps):.3f} um apart (at most {limit} um, "
                            f"counting each side twice for abutment)")
    for x in sorted(set().union(*found.values())):
        lacking = [via for via in STACK_VIAS if x not in found[via]]
        if lacking:
            problems.append(f"{net} rail stack at x {x:.3f} lacks {', '.join(lacking)}")
    return problems


def check_vbias(layout, cell, tpl, width):
    problems = []
    dbu = layout.dbu
    y0, y1 = tpl.vbias_band()
    metal3 = lef.layer_region(layout, cell, tpl.vbias_layer)
    missing = band_box(0, y0, width, y1, dbu) - metal3
    if not missing.is_empty():
        problems.append(f"VBIAS on {tpl.vbias_layer} does not cover y {y0}..{y1} over the full width")
    k0, k1 = tpl.vbias_keepout
    extra = (metal3 & band_box(0, k0, width, k1, dbu)) - band_box(0, y0, width, y1, dbu)
    if not extra.is_empty():
        problems.append(f"{tpl.vbias_layer} other than VBIAS in y {k0}..{k1} at {extra.bbox().to_dtype(dbu)}")
    return problems


def check_substrate_strip(layout, cell, tpl, width):
    """A p+ Activ strip inside the VEE band, reaching within one width pitch of each side."""
    dbu = layout.dbu
    y0, y1 = tpl.vee_band()
    tap = lef.layer_region(layout, cell, "Activ") & lef.layer_region(layout, cell, "pSD")
    tap &= band_box(0, y0, width, y1, dbu)
    if tap.is_empty():
        return ["no ptap1 strip (Activ with pSD) under the VEE rail"]
    box = tap.bbox().to_dtype(dbu)
    if box.left > tpl.width_pitch + TOL or box.right < width - tpl.width_pitch - TOL:
        return [f"ptap1 strip spans x {box.left:.3f}..{box.right:.3f}, not the full width {width:.3f}"]
    pieces = tap.merged().count()
    if pieces != 1:
        return [f"ptap1 strip under the VEE rail is in {pieces} pieces, not one over the full width"]
    return []


def edge_strip(edge, clearance, width, height):
    """(x0, y0, x1, y1) of the band of this depth along one edge of the box."""
    return {"bottom": (0, 0, width, clearance), "top": (0, height - clearance, width, height),
            "left": (0, 0, clearance, height), "right": (width - clearance, 0, width, height)}[edge]


def distance_from(edge, box, width, height):
    return {"bottom": box.bottom, "top": height - box.top, "left": box.left, "right": width - box.right}[edge]


def shared_bands(tpl, width, dbu):
    """{layer: Region} of what every slice draws alike up to its sides: the rails, and VBIAS."""
    rails = (band_box(0, tpl.vee_band()[0], width, tpl.vee_band()[1], dbu)
             + band_box(0, tpl.vcc_band()[0], width, tpl.vcc_band()[1], dbu))
    shared = {layer: rails.dup() for layer in tpl.rail_layers}
    shared.setdefault(tpl.vbias_layer, db.Region())
    shared[tpl.vbias_layer] += band_box(0, tpl.vbias_band()[0], width, tpl.vbias_band()[1], dbu)
    return shared


CONT_SIZE = 0.16    # Cnt.a; any other Cont is a ContBar
EDGES = ("bottom", "top", "left", "right")


def n_activ(activ, nsd, psd, nsd_block):
    """N+ Activ as the kit's deck derives it: Activ under nSD, or outside pSD and nSD:block."""
    return (activ & nsd) + (activ - psd - nsd_block)


class Layers:
    """Merged regions of one cell by the names of the clearance table, derived layers included, each made once."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.cache = {}

    def __getitem__(self, name):
        if name not in self.cache:
            self.cache[name] = self.make(name)
        return self.cache[name]

    def make(self, name):
        if name in template.LAYERS:
            return lef.layer_region(self.layout, self.cell, name)
        if name == "N+Activ":
            return n_activ(self["Activ"], self["nSD"], self["pSD"], self["nSD:block"])
        if name == "ContBar":
            square = to_dbu(CONT_SIZE, self.layout.dbu)
            return self["Cont"].non_squares() + self["Cont"].with_area(square * square + 1, None, False)
        wide = template.WIDE_METAL.fullmatch(name)
        if wide:
            # As the kit's deck finds wide metal; a line exactly this wide vanishes, so only wider ones stay.
            half = to_dbu(float(wide.group(2)) / 2, self.layout.dbu)
            return self[wide.group(1)].sized(-half).sized(half)
        bent = template.BENT_METAL.fullmatch(name)
        if bent:
            metal = self[bent.group(1)]
            diagonal = db.Edges([edge for edge in metal.edges().each() if edge.dx() != 0 and edge.dy() != 0])
            return metal.interacting(diagonal)
        raise KeyError(name)


def check_clearance(layout, cell, tpl, width, height, layers=None):
    """Each entry of the table keeps its clearance from all four edges, so that a neighbour abutting there, or a
    row mirrored above or below, meets it at no less than the rules the entry serves. What every slice draws
    alike is the exception: a rail layer covers the top and bottom strips over the full width, and the rails and
    VBIAS reach both sides."""
    problems = []
    dbu = layout.dbu
    layers = layers or Layers(layout, cell)
    shared = shared_bands(tpl, width, dbu)
    for name, clearance in tpl.edge_clearance.items():
        base = template.base_layer(name)
        region = layers[name]
        for edge in EDGES:
            strip = band_box(*edge_strip(edge, clearance, width, height), dbu)
            inside = region & strip
            if edge in ("bottom", "top") and base in tpl.rail_layers:
                # A rail layer's wide and bent parts at these edges are the rail itself.
                if name == base and not (strip - inside).is_empty():
                    problems.append(f"{name} rail does not cover the {clearance} um next to the {edge} edge "
                                    f"over the full width")
                continue
            inside -= shared.get(base, db.Region())
            if inside.is_empty():
                continue
            box = inside.bbox().to_dtype(dbu)
            problems.append(f"{name} comes {distance_from(edge, box, width, height):.3f} um from the {edge} edge at "
                            f"{box}; a neighbour there needs at least {clearance} um")
    return problems


def edge_rail(edge):
    return "VEE" if edge == "bottom" else "VCC"


def check_well_rails(layout, cell, tpl, width, height, layers=None):
    """Every NWell or nBuLay within tpl.well_rail of an edge is on that edge's rail, VCC at the top and the
    sides and VEE at the bottom, so that wells meeting across a junction are on one net (NW.b1, NBL.c, NBL.d)."""
    dbu = layout.dbu
    layers = layers or Layers(layout, cell)
    near = []
    for name in ("NWell", "nBuLay"):
        for edge in EDGES:
            strip = band_box(*edge_strip(edge, tpl.well_rail, width, height), dbu)
            wells = layers[name].overlapping(strip)
            if not wells.is_empty():
                near.append((name, edge, wells))
    if not near:
        return []
    nets = RailNets(layout, cell, tpl, width)
    problems = []
    for name, edge, wells in near:
        rail = edge_rail(edge)
        stray = wells - nets.shapes(rail, name)
        for polygon in stray.each():
            box = polygon.bbox().to_dtype(dbu)
            problems.append(f"{name} at {box} lies within {tpl.well_rail} um of the {edge} edge and is not on "
                            f"{rail}")
    return problems


class RailNets:
    """The nets of the VCC and VEE rails, traced in a flat copy of the cell from the rail Metal1 down through the
    vias, Metal5 to Metal1, Cont and ntap to NWell and nBuLay.

    The tracing leaves out GatPoly and the source and drain Activ, which the kit's deck also joins, so a well that
    reaches its rail only through a gate wire or a transistor counts as off the rail."""

    CHAIN = ("Metal5", "Via4", "Metal4", "Via3", "Metal3", "Via2", "Metal2", "Via1", "Metal1", "Cont", "ntap",
             "NWell", "nBuLay")

    def __init__(self, layout, cell, tpl, width):
        flat = db.Layout()
        flat.dbu = layout.dbu
        top = flat.create_cell(cell.name)
        top.copy_tree(cell)
        top.flatten(True)
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
        self.regions = {}
        for name in [name for name in self.CHAIN if name != "ntap"] + ["Activ", "nSD", "pSD", "nSD:block"]:
            self.regions[name] = self.extractor.make_layer(flat.layer(*template.LAYERS[name]), name)
        regions = self.regions
        regions["ntap"] = n_activ(regions["Activ"], regions["nSD"], regions["pSD"], regions["nSD:block"])
        regions["ntap"] &= regions["NWell"]
        self.extractor.register(regions["ntap"], "ntap")

        for name in self.CHAIN:
            self.extractor.connect(regions[name])
        for upper, lower in zip(self.CHAIN, self.CHAIN[1:]):
            self.extractor.connect(regions[upper], regions[lower])
        self.extractor.extract_netlist()

        middle = {"VEE": sum(tpl.vee_band()) / 2, "VCC": sum(tpl.vcc_band()) / 2}
        self.nets = {rail: self.extractor.probe_net(regions["Metal1"], db.DPoint(width / 2, y))
                     for rail, y in middle.items()}

    def shapes(self, rail, name):
        """The shapes of one layer on a rail's net; none if the rail is missing."""
        net = self.nets[rail]
        if net is None:
            return db.Region()
        return self.extractor.shapes_of_net(net, self.regions[name], True)


def check_known_layers(layout, cell, tpl):
    """Every layer drawn is in the clearance table, a pin or label layer of the template, or a marker that no
    rule between slices reads; a layer the table does not know could meet a neighbour unchecked."""
    known = {template.LAYERS[template.base_layer(name)] for name in tpl.edge_clearance}
    known |= {numbers for name, numbers in template.LAYERS.items() if name.endswith((".pin", ".text"))}
    known |= {template.LAYERS["prBoundary"]} | set(template.MARKERS.values())
    problems = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in known or cell.begin_shapes_rec(index).at_end():
            continue
        problems.append(f"layer {info.layer}/{info.datatype} is drawn but in no row of the clearance table")
    return problems


def check_pins(layout, cell, tpl, cell_spec):
    problems = []
    shapes = lef.pin_shapes(layout, cell, "Metal4.pin", "Metal4.text")
    signal_ports = [p for p in cell_spec["ports"] if cell_spec["pin_types"][p] in ("type1", "type2")]
    tracks = {}
    for port in signal_ports:
        boxes = shapes.get(port, [])
        if len(boxes) != 1:
            problems.append(f"pin {port}: {len(boxes)} labelled Metal4 pin shapes, want 1")
            continue
        problems += check_pin_box(port, boxes[0], tpl)
        tracks[port] = round((boxes[0][0] + boxes[0][2]) / 2 - tpl.pin_track_first, 3) / tpl.pin_track_pitch
    for port in shapes:
        if port not in signal_ports:
            problems.append(f"Metal4 pin label {port} names no signal port of {cell.name}")
    if len(tracks) == len(signal_ports):
        problems += check_pin_order(tracks, cell_spec)
    return problems


def check_pin_box(port, box, tpl):
    x0, y0, x1, y1 = box
    problems = []
    if abs((x1 - x0) - tpl.pin_width) > TOL or abs((y1 - y0) - tpl.pin_height) > TOL:
        problems.append(f"pin {port} is {x1 - x0:.3f} x {y1 - y0:.3f} um, "
                        f"not {tpl.pin_width} x {tpl.pin_height} um")
    if abs((y0 + y1) / 2 - tpl.height / 2) > TOL:
        problems.append(f"pin {port} is centred at y {(y0 + y1) / 2:.3f}, not H/2 = {tpl.height / 2:.3f}")
    track = ((x0 + x1) / 2 - tpl.pin_track_first) / tpl.pin_track_pitch
    if abs(track - round(track)) > TOL or round(track) < 0:
        problems.append(f"pin {port} at x {(x0 + x1) / 2:.3f} is off the tracks x = "
                        f"{tpl.pin_track_first} + {tpl.pin_track_pitch} k")
    return problems


def check_pin_order(tracks, cell_spec):
    """Inputs left of outputs; a pair X, X_N on adjacent tracks, X left."""
    problems = []
    inputs = [tracks[p] for p in cell_spec["inputs"] if p in tracks]
    outputs = [tracks[p] for p in cell_spec["outputs"] if p in tracks]
    if inputs and outputs and max(inputs) > min(outputs):
        problems.append("an input pin lies right of an output pin")
    for port, track in tracks.items():
        partner = port + "_N"
        if partner in tracks and abs(tracks[partner] - track - 1) > TOL:
            problems.append(f"pins {port} and {partner} are not on adjacent tracks, {port} left")
    return problems


def check_metal4(layout, cell, tpl, width):
    """Metal4 holds only the signal pins and the rail pads between the tracks."""
    dbu = layout.dbu
    metal4 = lef.layer_region(layout, cell, tpl.pin_layer)
    pins = lef.layer_region(layout, cell, "Metal4.pin")
    rails = band_box(0, 0, width, tpl.rail_band, dbu) + band_box(0, tpl.height - tpl.rail_band, width,
                                                                 tpl.height, dbu)
    problems = []
    stray = metal4 - pins - rails
    if not stray.is_empty():
        problems.append(f"Metal4 outside the pins and rail bands at {stray.bbox().to_dtype(dbu)}")
    for box in (metal4 & rails).each():
        pad = box.bbox().to_dtype(dbu)
        x = pad.center().x
        k = x / tpl.rail_pad_pitch
        if abs(k - round(k)) > TOL:
            problems.append(f"Metal4 rail pad at x {x:.3f} is not between the pin tracks (x = 0.96 k)")
        elif reaches_a_pin_track(pad, tpl, width):
            problems.append(f"Metal4 rail pad at x {pad.left:.3f}..{pad.right:.3f} reaches a pin track")
    return problems


def reaches_a_pin_track(pad, tpl, width):
    """Whether a rail pad overlaps the x span of a pin on any track."""
    half = tpl.pin_width / 2
    track = 0
    while tpl.pin_track_x(track) - half < width:
        x = tpl.pin_track_x(track)
        if pad.left < x + half - TOL and pad.right > x - half + TOL:
            return True
        track += 1
    return False


def read_gds(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise template_error(f"{path}: missing file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise template_error(f"{path}: unreadable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise template_error(f"{path}: {len(tops)} top cells, want 1")
    return layout, tops[0]


def template_error(message):
    return lef.LefError(message)


def check_gds(path, data=None):
    data = data or spec.load()
    tpl = template.load()
    try:
        layout, cell = read_gds(path)
        cell_spec = spec.cell(data, cell.name)
        width, height = lef.read_box(layout, cell)
    except (lef.LefError, spec.SpecError) as error:
        return [str(error)]
    problems = check_size(width, height, tpl)
    problems += check_inside(layout, cell, width, height)
    problems += check_rails(layout, cell, tpl, width)
    problems += check_vbias(layout, cell, tpl, width)
    problems += check_substrate_strip(layout, cell, tpl, width)
    layers = Layers(layout, cell)
    problems += check_clearance(layout, cell, tpl, width, height, layers)
    problems += check_well_rails(layout, cell, tpl, width, height, layers)
    problems += check_known_layers(layout, cell, tpl)
    problems += check_pins(layout, cell, tpl, cell_spec)
    problems += check_metal4(layout, cell, tpl, width)
    return [f"{pathlib.Path(path).name}: {p}" for p in problems]


# A small reader for the LEF that stelvo/lef.py writes: MACRO, CLASS, SIZE, PIN (DIRECTION, LAYER, RECT), OBS.
LEF_LINE = re.compile(r"^\s*(MACRO|CLASS|SIZE|PIN|DIRECTION|USE|SHAPE|PORT|LAYER|RECT|OBS|END|ORIGIN|FOREIGN|"
                      r"SYMMETRY|VERSION|BUSBITCHARS|DIVIDERCHAR)\b(.*?);?\s*$")


def parse_lef(text):
    macro = {"pins": {}, "obs": {}}
    pin = None
    section = None
    layer = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        match = LEF_LINE.match(line)
        if not match:
            raise lef.LefError(f"LEF line {number} not understood: {raw.strip()}")
        key, rest = match.group(1), match.group(2).strip().rstrip(";").strip()
        if key == "MACRO":
            macro["name"] = rest
        elif key == "CLASS":
            macro["class"] = rest
        elif key == "SIZE":
            parts = rest.split()
            if len(parts) != 3 or parts[1] != "BY":
                raise lef.LefError(f"LEF line {number}: garbled SIZE")
            macro["size"] = (float(parts[0]), float(parts[2]))
        elif key == "PIN":
            pin = {"name": rest, "layers": {}}
            macro["pins"][rest] = pin
            section = "pin"
        elif key == "DIRECTION" and pin is not None:
            pin["direction"] = rest
        elif key == "USE" and pin is not None:
            pin["use"] = rest
        elif key == "OBS":
            section = "obs"
        elif key == "LAYER":
            layer = rest
            target = pin["layers"] if section == "pin" else macro["obs"]
            target.setdefault(layer, [])
        elif key == "RECT":
            values = [float(v) for v in rest.split()]
            if len(values) != 4 or layer is None:
                raise lef.LefError(f"LEF line {number}: garbled RECT")
            target = pin["layers"] if section == "pin" else macro["obs"]
            target[layer].append(tuple(values))
        elif key == "END" and section == "pin" and pin is not None and rest == pin["name"]:
            pin, section, layer = None, None, None
    if "name" not in macro or "size" not in macro:
        raise lef.LefError("LEF has no MACRO or no SIZE")
    return macro


def covers(rects, box):
    region = db.Region()
    for r in rects:
        region.insert(db.DBox(*r).to_itype(0.001))
    want = db.Region(db.DBox(*box).to_itype(0.001))
    return (want - region).is_empty()


def check_lef(path, data=None, gds_path=None):
    data = data or spec.load()
    tpl = template.load()
    path = pathlib.Path(path)
    if not path.exists():
        return [f"{path}: missing file"]
    try:
        macro = parse_lef(path.read_text())
        cell_spec = spec.cell(data, macro["name"])
    except (lef.LefError, spec.SpecError, ValueError) as error:
        return [f"{path.name}: {error}"]
    width, height = macro["size"]
    problems = []
    if macro.get("class") != "BLOCK":
        problems.append(f"CLASS is {macro.get('class')}, not BLOCK")
    problems += check_size(width, height, tpl)
    problems += check_lef_pins(macro, cell_spec, tpl, width)
    for layer in tpl.obs_layers:
        if not covers(macro["obs"].get(layer, []), (0, 0, width, height)):
            problems.append(f"OBS on {layer} does not cover the whole box")
    if gds_path is not None:
        try:
            problems += check_lef_against_gds(macro, gds_path, tpl)
        except lef.LefError as error:
            problems.append(str(error))
    return [f"{path.name}: {p}" for p in problems]


def check_lef_pins(macro, cell_spec, tpl, width):
    problems = []
    for port in cell_spec["ports"]:
        pin = macro["pins"].get(port)
        if pin is None:
            problems.append(f"no PIN {port}")
            continue
        pin_type = cell_spec["pin_types"][port]
        want = "OUTPUT" if port in cell_spec["outputs"] else lef.DIRECTIONS[pin_type]
        if pin.get("direction") != want:
            problems.append(f"PIN {port} DIRECTION {pin.get('direction')}, want {want}")
        if pin_type == "supply":
            band = tpl.vee_band() if port == "VEE" else tpl.vcc_band()
            if not covers(pin["layers"].get(tpl.rail_pin_layer, []), (0, band[0], width, band[1])):
                problems.append(f"PIN {port} does not cover its rail band on {tpl.rail_pin_layer}")
            if not pin["layers"].get(tpl.rail_pad_layer):
                problems.append(f"PIN {port} shows no {tpl.rail_pad_layer} rail pads")
        elif pin_type in ("type1", "type2"):
            rects = pin["layers"].get(tpl.pin_layer, [])
            if len(rects) != 1:
                problems.append(f"PIN {port} has {len(rects)} {tpl.pin_layer} rects, want 1")
            else:
                problems += check_pin_box(port, rects[0], tpl)
    return problems


def check_lef_against_gds(macro, gds_path, tpl):
    """Every Metal4 shape of the GDS is a pin shape of the LEF (second review, case 2)."""
    layout, cell = read_gds(gds_path)
    dbu = layout.dbu
    lef_metal4 = [r for pin in macro["pins"].values() for r in pin["layers"].get(tpl.pin_layer, [])]
    problems = []
    if macro.get("name") != cell.name:
        problems.append(f"MACRO {macro.get('name')} is not the GDS cell {cell.name}")
    width, height = lef.read_box(layout, cell)
    if abs(width - macro["size"][0]) > TOL or abs(height - macro["size"][1]) > TOL:
        problems.append(f"SIZE {macro['size']} differs from the GDS box ({width:.3f}, {height:.3f})")
    for box in lef.layer_region(layout, cell, tpl.pin_layer).each():
        b = box.bbox().to_dtype(dbu)
        if not covers(lef_metal4, (b.left, b.bottom, b.right, b.top)):
            problems.append(f"GDS Metal4 at {b} is in no LEF pin")
    return problems


def main(argv=None):
    paths = argv if argv is not None else sys.argv[1:]
    if not paths:
        print("template_check: give GDS or LEF files", file=sys.stderr)
        return 2
    problems = []
    for path in paths:
        if path.endswith(".gds"):
            problems += check_gds(path)
        elif path.endswith(".lef"):
            problems += check_lef(path)
        else:
            problems.append(f"{path}: neither .gds nor .lef")
    for problem in problems:
        print(problem)
    print(f"template_check: {len(paths)} files, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
