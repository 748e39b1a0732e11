"""Figures of one grid point, from the waves of its transient.

For each measured event of each instance:
  delay   last crossing of the output's threshold (between its settled values before and after the event) less
          the time at which the inputs cross theirs
  slew    20 % to 80 % of the output's own edge
  energy  VCC times the charge that the cell's VCC source delivers beyond its standing current,
          less C_load * VCC^2 / 2 for each switching output. This is signoff's definition (arcs, energy): a
          timing tool adds C * VDD^2 / 2 for an output edge, which a current-mode cell never draws, so its
          internal energy is negative and the two together give what the supply delivers.
  capacitance  the charge that an input's source delivers over its edge, over the pin's swing
and over the settled states: leakage, the cell's own VCC current times VCC (stv_bias apart).
"""
import numpy as np

from . import CharError, plan, waves as wv

SETTLE_BEFORE_S = 20e-12  # before an edge's ramp starts, where the value before it is read


def event_window(instance, at, slew, shares=plan.MIDDLE):
    """[start, end] around event at: from just before its ramps to just before the next event's ramps."""
    event = instance.events[at]
    start = plan.event_at(instance, at) - plan.lead_s(slew if event.measured else plan.QUICK_S, shares) - SETTLE_BEFORE_S
    if at + 1 < len(instance.events):
        nxt = instance.events[at + 1]
        end = (plan.event_at(instance, at + 1) - plan.lead_s(slew if nxt.measured else plan.QUICK_S, shares)
               - SETTLE_BEFORE_S)
    else:
        end = plan.stop_time([instance]) - 1e-12
    return start, end


def output_shares(rises, shares):
    """(lower, arrival, upper) of an output edge as shares of its own move: 20 % and 80 %, and the output
    threshold of its edge (a level counted from the low one, so a falling edge passes it at 1 - share)."""
    middle = shares["out_rise"] if rises else 1 - shares["out_fall"]
    return plan.SLEW_LOWER, middle, plan.SLEW_UPPER


def point(waves, instances, cell_spec, levels, vdd, slew, load, shares=plan.MIDDLE):
    """{"arcs": {(pin, related, rises): [(instance, delay, slew)]}, "energy": {(pin, related, rises): [J]},
    "capacitance": {pin: [F]}, "leakage_w": [W]}. Delays run from the event (each input pin at its threshold)
    to the output's threshold of its edge."""
    swing = min(high - low for low, high in levels.values())
    found = {"arcs": {}, "energy": {}, "capacitance": {}, "leakage_w": []}
    for inst in instances:
        for measure in inst.measures:
            start, end = event_window(inst, measure.event, slew, shares)
            t_input = plan.event_at(inst, measure.event)
            event = inst.events[measure.event]
            for pin, rises in measure.outputs:
                crossing, edge_slew = wv.edge(waves, f"v({pin.lower()}_{inst.name})", start, end, rises, swing / 2,
                                              output_shares(rises, shares))
                found["arcs"].setdefault((pin, measure.related, rises), []).append((inst.name, crossing - t_input, edge_slew))
            drawn = vdd * wv.charge(waves, f"i(vcc_{inst.name})", start, end)
            loads = len(measure.outputs) * load * vdd ** 2 / 2
            true_out, true_rises = measure.outputs[0]
            found["energy"].setdefault((true_out, measure.related, true_rises), []).append(drawn - loads)
            for pin in (event.pin, plan.complement(event.pin)):
                low, high = levels[pin]
                farads = abs(wv.charge(waves, f"i(v{pin.lower()}_{inst.name})", start, end)) / (high - low)
                found["capacitance"].setdefault(pin, []).append(farads)
        for at in range(len(inst.events) + 1):
            # Settled states: before each event, and at the end.
            time = (event_window(inst, at, slew, shares)[0] if at < len(inst.events) else plan.stop_time([inst]) - 1e-12)
            amperes = -waves.at(f"i(vcc_{inst.name})", time)
            if amperes <= 0:
                raise CharError(f"instance {inst.name}: VCC delivers {amperes * 1e6:.3g} uA at {time * 1e9:.3g} ns")
            found["leakage_w"].append(vdd * amperes)
    return found


def slowest(entries):
    """(instance, delay, slew) of the side state with the largest delay."""
    if not entries:
        raise CharError("no side state was measured")
    return max(entries, key=lambda entry: entry[1])
