"""What each cell's transients drive and measure.

A grid point is one transient of several instances of the cell on one stv_bias, each instance with its own VCC
source and a load of the point's capacitance on both outputs. Each instance walks a fixed sequence of input
events, EVENT_S apart: edges that lead up to a measurement take the quick slew, measured edges the point's slew.
The complement of each pin moves with it (legal = "(D ^ D_N) & ..."), each pin crossing its edge's input
threshold at the event's time. Where several instances make the same arc and edge (side states), the Liberty
table takes the slowest.
"""
import dataclasses

from .. import spec
from . import CharError

# The grid: input slews (20 % to 80 %) and loads. 50 ps and 10 fF are points, for the datasheet's figures.
SLEWS_S = (5e-12, 20e-12, 50e-12, 150e-12)
LOADS_F = (2e-15, 10e-15, 30e-15)
QUICK_S = 50e-12  # signoff's quick slew for edges that lead up to a measurement (2 ns step / 200, least 50 ps)
FIRST_S = 0.5e-9
# At 150 ps and 30 fF, the heaviest point, delays and slews with 1 ns between events are within 0.3 ps of those
# with 2 ns.
EVENT_S = 1.0e-9
SLEW_LOWER, INPUT_MID, SLEW_UPPER = 0.2, 0.5, 0.8


@dataclasses.dataclass(frozen=True)
class Event:
    pin: str        # the true pin; its _N pin moves the other way
    level: int
    measured: bool  # takes the point's slew, else QUICK_S
    at_s: float = None  # its threshold crossing; by default FIRST_S + index * EVENT_S


@dataclasses.dataclass(frozen=True)
class Measure:
    event: int      # index into the instance's events
    related: str
    outputs: tuple  # ((pin, rises), ...) that switch at this event


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    start: dict     # true pin: level at time 0
    events: tuple
    measures: tuple


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    related: str
    timing_type: str
    timing_sense: str
    when: str = ""          # Liberty condition; its table takes only the side states named in states
    states: tuple = ()      # instance names; empty means every instance that makes the arc


def complement(pin):
    return pin + "_N"


def true_pins(cell):
    return [pin for pin in cell["inputs"] if not pin.endswith("_N")]


LATCH_INSTANCES = (
    Instance("d", {"D": 0, "CK": 0}, (Event("D", 1, True), Event("D", 0, True)),
             (Measure(0, "D", (("Q", True), ("Q_N", False))), Measure(1, "D", (("Q", False), ("Q_N", True))))),
    Instance("ck_r", {"D": 0, "CK": 0}, (Event("CK", 1, False), Event("D", 1, False), Event("CK", 0, True)),
             (Measure(2, "CK", (("Q", True), ("Q_N", False))),)),
    Instance("ck_f", {"D": 1, "CK": 0}, (Event("CK", 1, False), Event("D", 0, False), Event("CK", 0, True)),
             (Measure(2, "CK", (("Q", False), ("Q_N", True))),)),
)


def _data_instances(pin, other, select, level):
    """Two instances that toggle pin while S selects it, one for each level of the other data pin."""
    rise, fall = (("Y", True), ("Y_N", False)), (("Y", False), ("Y_N", True))
    return tuple(Instance(f"{pin.lower()}_{other.lower()}{side}", {pin: 0, other: side, "S": level},
                          (Event(pin, 1, True), Event(pin, 0, True)), (Measure(0, pin, rise), Measure(1, pin, fall)))
                 for side in (0, 1))


MUX_INSTANCES = _data_instances("A", "B", "S", 0) + _data_instances("B", "A", "S", 1) + (
    Instance("s_a0b1", {"A": 0, "B": 1, "S": 0}, (Event("S", 1, True), Event("S", 0, True)),
             (Measure(0, "S", (("Y", True), ("Y_N", False))), Measure(1, "S", (("Y", False), ("Y_N", True))))),
    Instance("s_a1b0", {"A": 1, "B": 0, "S": 0}, (Event("S", 1, True), Event("S", 0, True)),
             (Measure(0, "S", (("Y", False), ("Y_N", True))), Measure(1, "S", (("Y", True), ("Y_N", False))))),
)

BUFFER_INSTANCES = (
    Instance("a", {"A": 0}, (Event("A", 1, True), Event("A", 0, True)),
             (Measure(0, "A", (("Y", True), ("Y_N", False))), Measure(1, "A", (("Y", False), ("Y_N", True))))),
)

CELLS = {
    "stv_latch": {
        "instances": LATCH_INSTANCES,
        "arcs": (Arc("Q", "D", "combinational", "positive_unate"), Arc("Q", "CK", "falling_edge", "non_unate"),
                 Arc("Q_N", "D", "combinational", "negative_unate"), Arc("Q_N", "CK", "falling_edge", "non_unate")),
    },
    # S to Y is positive with A low and B high and negative with A high and B low: one arc each, so that a
    # table holds one edge of S for each edge of Y, and OpenSTA's earliest arrival through S is that edge's own
    # (a non_unate table holds the slower of both).
    "stv_mux2": {
        "instances": MUX_INSTANCES,
        "arcs": (Arc("Y", "A", "combinational", "positive_unate"), Arc("Y", "B", "combinational", "positive_unate"),
                 Arc("Y", "S", "combinational", "positive_unate", "!A & B", ("s_a0b1",)),
                 Arc("Y", "S", "combinational", "negative_unate", "A & !B", ("s_a1b0",)),
                 Arc("Y_N", "A", "combinational", "negative_unate"), Arc("Y_N", "B", "combinational", "negative_unate"),
                 Arc("Y_N", "S", "combinational", "negative_unate", "!A & B", ("s_a0b1",)),
                 Arc("Y_N", "S", "combinational", "positive_unate", "A & !B", ("s_a1b0",))),
    },
    "stv_buf_t1": {
        "instances": BUFFER_INSTANCES,
        "arcs": (Arc("Y", "A", "combinational", "positive_unate"), Arc("Y_N", "A", "combinational", "negative_unate")),
    },
}


def cell_plan(name):
    if name not in CELLS:
        raise CharError(f"no characterisation plan for {name!r}; there is one for {', '.join(CELLS)}")
    return CELLS[name]


def pin_levels(data, cell_name, vdd):
    """{pin: (low, high)} in volts at this supply, from the spec's pin types."""
    cell = spec.cell(data, cell_name)
    found = {}
    for pin, pin_type in cell["pin_types"].items():
        if pin_type in ("type1", "type2"):
            levels = data["levels"][pin_type]
            found[pin] = (vdd - levels["low_below_vcc_v"], vdd - levels["high_below_vcc_v"])
    return found


def ramp_s(slew):
    """A straight ramp whose 20 % to 80 % time is slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


# Thresholds as shares of a pin's swing, counted from its low level: rise and fall for inputs, out_rise and out_fall
# for outputs. Each pin of a pair crosses its own edge's input threshold at the event's time, as signoff's arcs
# check drives a pair, so with thresholds off the middle the two ramps are skewed.
MIDDLE = {"rise": INPUT_MID, "fall": INPUT_MID, "out_rise": INPUT_MID, "out_fall": INPUT_MID}


def ramp_start(rises, slew, shares):
    """How long before its threshold crossing a ramp of this edge starts."""
    return ramp_s(slew) * (shares["rise"] if rises else 1 - shares["fall"])


def lead_s(slew, shares):
    """How long before an event the first of its pair's ramps starts."""
    return max(ramp_start(True, slew, shares), ramp_start(False, slew, shares))


def event_time(at):
    return FIRST_S + at * EVENT_S


def event_at(instance, at):
    """When event at of the instance crosses its threshold; one past the last event is the end of its run."""
    if at < len(instance.events) and instance.events[at].at_s is not None:
        return instance.events[at].at_s
    if at == len(instance.events) and instance.events and instance.events[-1].at_s is not None:
        return max(event.at_s for event in instance.events) + EVENT_S
    return event_time(at)


# ngspice 45 stopped with "Timestep too small" on the last step where tstop was a whole number of maximum steps
# (7 ns with 2 ps): the run ends a fraction of a step past the round figure.
STOP_OFFSET_S = 0.7e-12


def stop_time(instances):
    return max(event_at(instance, len(instance.events)) for instance in instances) + STOP_OFFSET_S


def pwl(start_level, edges, levels, shares=MIDDLE):
    """PWL points of one pin: edges are (time at which it crosses its edge's threshold, new level, slew)."""
    low, high = levels
    volts = (low, high)
    level = start_level
    points = [(0.0, volts[level])]
    for time, new, slew in edges:
        if new == level:
            raise CharError(f"an event sets a pin to {new}, where it already is")
        start = time - ramp_start(new == 1, slew, shares)
        if start <= points[-1][0]:
            raise CharError(f"edges at {time * 1e9:.4g} ns overlap the one before")
        points += [(start, volts[level]), (start + ramp_s(slew), volts[new])]
        level = new
    return points


def sources(instance, levels, slew, shares=MIDDLE):
    """{pin: PWL points} for every input pin, complements included."""
    found = {}
    for pin, level in instance.start.items():
        edges = sorted((event_at(instance, at), event.level, slew if event.measured else QUICK_S)
                       for at, event in enumerate(instance.events) if event.pin == pin)
        found[pin] = pwl(level, edges, levels[pin], shares)
        found[complement(pin)] = pwl(1 - level, [(time, 1 - new, s) for time, new, s in edges],
                                     levels[complement(pin)], shares)
    return found
