"""The slice template in numbers (architecture section 2; docs/template.md).

Every cell is a slice of one height. This module gives the template's geometry from spec/electrical.toml
and checks a built GDS and LEF against it.
"""
import dataclasses
import re

from stelvo import spec

# GDS layer and datatype of the kit's layers (the kit's sg13g2.lyp).
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "nBuLay": (32, 0), "SalBlock": (28, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "nSD:block": (7, 21), "PWell:block": (46, 21), "TRANS": (26, 0), "PolyRes": (128, 0),
    "Metal1.pin": (8, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2), "Metal5.pin": (67, 2),
    "Metal1.text": (8, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25), "Metal5.text": (67, 25),
    "prBoundary": (189, 0),
}
# Layers of the kit's devices that no spacing rule of the kit's deck holds against another slice's shapes.
# Activ:mask, EmWind and HeatTrans lie inside an npn13G2's TRANS. Substrate and HeatRes mark a tap and an rppd.
MARKERS = {
    "Activ:mask": (1, 20), "GatPoly.pin": (5, 2), "Metal2.pin": (10, 2), "NWell.pin": (31, 2), "EmWind": (33, 0),
    "Substrate": (40, 0), "HeatTrans": (51, 0), "HeatRes": (52, 0), "TEXT": (63, 0),
}
# Layers of the clearance table that the kit's deck derives from drawn ones, with the layer each lies in.
DERIVED = {"N+Activ": "Activ", "ContBar": "Cont"}
WIDE_METAL = re.compile(r"(Metal[1-5]|TopMetal[12]) wider than ([0-9]+(?:\.[0-9]+)?) um")
BENT_METAL = re.compile(r"(Metal[1-5]) bent at 45 degrees")
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# The via between a metal and the next one up.
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
GRID_UM = 0.005


@dataclasses.dataclass(frozen=True)
class Template:
    height: float
    width_pitch: float
    rail_band: float
    rail_layers: tuple
    rail_pin_layer: str
    via_stack_pitch_max: float
    vbias_layer: str
    vbias_width: float
    vbias_y: float
    vbias_keepout: tuple
    pin_layer: str
    pin_width: float
    pin_height: float
    pin_track_first: float
    pin_track_pitch: float
    obs_layers: tuple
    rail_pad_layer: str
    rail_pad_pitch: float
    edge_clearance: dict
    well_rail: float

    def vee_band(self):
        """(y0, y1) of the VEE rail."""
        return (0.0, self.rail_band)

    def vcc_band(self):
        return (round(self.height - self.rail_band, 3), self.height)

    def vbias_band(self):
        half = self.vbias_width / 2
        return (round(self.vbias_y - half, 3), round(self.vbias_y + half, 3))

    def pin_track_x(self, track):
        """Centre x of signal pin track k (0, 1, 2, ...)."""
        return round(self.pin_track_first + self.pin_track_pitch * track, 3)

    def pin_box(self, track):
        """(x0, y0, x1, y1) of a signal pin on track k."""
        x = self.pin_track_x(track)
        y = self.height / 2
        return (round(x - self.pin_width / 2, 3), round(y - self.pin_height / 2, 3),
                round(x + self.pin_width / 2, 3), round(y + self.pin_height / 2, 3))

    def tracks(self, width):
        """How many pin tracks fit in a slice of this width."""
        count = 0
        while self.pin_track_x(count) + self.pin_width / 2 <= width + 1e-9:
            count += 1
        return count

    def rail_pad_xs(self, width):
        """Centre x of each rail via stack: x = 0.96 k, between the pin tracks, inside the box."""
        xs = []
        k = 1
        while self.rail_pad_pitch * k <= width - self.rail_pad_pitch / 2 + 1e-9:
            xs.append(round(self.rail_pad_pitch * k, 3))
            k += 1
        return xs

    def legal_width(self, width):
        steps = width / self.width_pitch
        return width > 0 and abs(steps - round(steps)) < 1e-6


def load(path=spec.DEFAULT_PATH):
    t = spec.load(path)["template"]
    return Template(
        height=t["height_um"], width_pitch=t["width_pitch_um"], rail_band=t["rail_band_um"],
        rail_layers=tuple(t["rail_layers"]), rail_pin_layer=t["rail_pin_layer"],
        via_stack_pitch_max=t["via_stack_pitch_max_um"], vbias_layer=t["vbias_layer"],
        vbias_width=t["vbias_width_um"], vbias_y=t["vbias_y_um"],
        vbias_keepout=tuple(t["vbias_keepout_um"]), pin_layer=t["pin_layer"],
        pin_width=t["pin_width_um"], pin_height=t["pin_height_um"],
        pin_track_first=t["pin_track_first_um"], pin_track_pitch=t["pin_track_pitch_um"],
        obs_layers=tuple(t["obs_layers"]), rail_pad_layer=t["rail_pad_layer"],
        rail_pad_pitch=t["rail_pad_pitch_um"], edge_clearance=edge_clearance(t["edge_clearance_um"]),
        well_rail=well_rail(t),
    )


def well_rail(table):
    value = table.get("well_rail_um")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise spec.SpecError(f"template.well_rail_um is missing or garbled: {value!r}")
    return float(value)


def base_layer(name):
    """The drawn layer that an entry of the clearance table lies in: itself, or the layer it is derived from."""
    if name in LAYERS:
        return name
    if name in DERIVED:
        return DERIVED[name]
    for pattern in (WIDE_METAL, BENT_METAL):
        match = pattern.fullmatch(name)
        if match:
            return match.group(1)
    return None


def edge_clearance(table):
    """{layer: um} from the spec's table; a layer the template can't name or a value that is no positive number
    is an error."""
    result = {}
    for layer, value in table.items():
        if base_layer(layer) is None:
            raise spec.SpecError(f"template.edge_clearance_um names {layer!r}, which is no layer of the template")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise spec.SpecError(f"template.edge_clearance_um.{layer} has a garbled value {value!r}")
        result[layer] = float(value)
    return result
