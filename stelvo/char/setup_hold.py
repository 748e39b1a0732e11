"""Setup and hold of stv_latch, D against the closing (rising) edge of CK, by a bisection of fixed count.

The latch is transparent while CK is low and stores D when CK rises. Both edges take QUICK_S (signoff's arcs
check simulates constraints at its quick slew) and both outputs carry the grid's lightest load. A gap runs
between the events, where each pin crosses its input threshold.

  setup (D rises or falls, then CK rises after gap): the least gap at which the latch stores the new D and
        its D to Q delay (the last crossing of the middle of the output levels, from D's event) exceeds that
        with the gap FAR_S by at most PUSH_OUT of its size, and at least PUSH_OUT_LEAST_S (the delay can be
        near zero or negative: the output moves while the input ramps).
  hold  (CK rises, then D moves after gap): the least gap at which the latch keeps the old value and neither
        output moves more than GLITCH of the swing towards the other level.

Each search starts on [LOW_S, HIGH_S], checks that the two ends fail and pass, and halves it STEPS times. One
ngspice run evaluates the four searches (setup and hold, D rising and falling) at their current gaps, as four
instances; the first run also holds the two instances at FAR_S and the ends. Runs: 1 + STEPS.
"""
import dataclasses

from . import CharError, decks, plan, waves as wv

T0_S = 0.5e-9
FAR_S = 1.0e-9
LOW_S, HIGH_S = -150e-12, 250e-12
STEPS = 10
PUSH_OUT = 0.10
PUSH_OUT_LEAST_S = 2e-12
GLITCH = 0.25
SEARCHES = (("setup", True), ("setup", False), ("hold", True), ("hold", False))


def instance(kind, rises, gap, tag):
    """The latch starts transparent with D at the old level; events at T0_S and T0_S + gap."""
    old = 0 if rises else 1
    data, clock = (T0_S, T0_S + gap) if kind == "setup" else (T0_S + gap, T0_S)
    events = (plan.Event("D", 1 - old, False, data), plan.Event("CK", 1, False, clock))
    return plan.Instance(f"{kind}_{'r' if rises else 'f'}_{tag}", {"D": old, "CK": 0}, events, ())


def pushed_out(far_delay):
    """The largest setup delay that still counts as not pushed out."""
    return far_delay + max(PUSH_OUT * abs(far_delay), PUSH_OUT_LEAST_S)


def judge(waves, inst, kind, rises, mid, swing, far_delay=None, shares=plan.MIDDLE):
    """(whether the latch meets the definition at this gap, the figure: delay in s for setup, glitch share for
    hold)."""
    data_time = inst.events[0].at_s
    first = min(event.at_s for event in inst.events) - plan.lead_s(plan.QUICK_S, shares) - 20e-12
    end = plan.stop_time([inst]) - 1e-12
    q, q_n = (waves[f"v({pin}_{inst.name})"] for pin in ("q", "q_n"))
    stored = 1 if waves.at(f"v(q_{inst.name})", end) > waves.at(f"v(q_n_{inst.name})", end) else 0
    wanted = (1 if rises else 0) if kind == "setup" else (0 if rises else 1)
    if kind == "setup":
        found = wv.crossings(waves.time, q, mid, rises)
        found = [time for time in found if time > first]
        if stored != wanted or not found:
            return False, float("inf")
        delay = found[-1] - data_time
        return far_delay is None or delay <= pushed_out(far_delay), delay
    # hold: Q stays at the old level; the larger move of Q and Q_N toward the other level
    moved = max(wv.excursion(waves, f"v(q_{inst.name})", first, end, towards_high=(wanted == 0)),
                wv.excursion(waves, f"v(q_n_{inst.name})", first, end, towards_high=(wanted == 1)))
    share = moved / swing
    return stored == wanted and share <= GLITCH, share


@dataclasses.dataclass
class Search:
    kind: str
    rises: bool
    low: float = LOW_S    # fails
    high: float = HIGH_S  # passes
    trace: list = dataclasses.field(default_factory=list)

    @property
    def gap(self):
        return (self.low + self.high) / 2


def run(pool, cell, corner, netlists, data, load, name, port, shares=plan.MIDDLE):
    """{"setup_rise_s": ..., "setup_fall_s": ..., "hold_rise_s": ..., "hold_fall_s": ..., "trace": ...}."""
    levels = plan.pin_levels(data, cell, corner.vdd)
    low, high = levels["Q"]
    mid, swing = (low + high) / 2, high - low
    searches = [Search(kind, rises) for kind, rises in SEARCHES]

    def simulate(instances, stem):
        deck = lambda wrdata: decks.tran(cell, corner, instances, plan.QUICK_S, load, netlists, data, wrdata,
                                         title=f"{cell} at {corner.name}: setup and hold, {stem}", bias_port=port,
                                         shares=shares)
        path, _ = pool.run(f"{name}.{stem}", deck, (cell, corner.name))
        return wv.read(path, until=plan.stop_time(instances))

    far = {rises: instance("setup", rises, FAR_S, "far") for rises in (True, False)}
    ends = [(search, instance(search.kind, search.rises, gap, tag)) for search in searches
            for gap, tag in ((search.low, "low"), (search.high, "high"))]
    waves = simulate(list(far.values()) + [inst for _, inst in ends], "ends")
    far_delay = {}
    for rises, inst in far.items():
        ok, delay = judge(waves, inst, "setup", rises, mid, swing, shares=shares)
        if not ok:
            raise CharError(f"{cell} at {corner.name}: the latch does not store D {'rising' if rises else 'falling'} "
                            f"with CK {FAR_S * 1e12:.0f} ps after it")
        far_delay[rises] = float(delay)
    for search, inst in ends:
        ok, figure = judge(waves, inst, search.kind, search.rises, mid, swing, far_delay[search.rises], shares)
        at_end = inst.name.endswith("high")
        if ok != at_end:
            raise CharError(f"{cell} at {corner.name}: {search.kind} with D {'rising' if search.rises else 'falling'} "
                            f"{'fails' if at_end else 'passes'} at {'HIGH_S' if at_end else 'LOW_S'} "
                            f"({(search.high if at_end else search.low) * 1e12:.0f} ps): widen the search")
    for step in range(STEPS):
        instances = [instance(search.kind, search.rises, search.gap, f"s{step}") for search in searches]
        waves = simulate(instances, f"step{step}")
        for search, inst in zip(searches, instances):
            ok, figure = judge(waves, inst, search.kind, search.rises, mid, swing, far_delay[search.rises], shares)
            search.trace.append((float(search.gap), bool(ok), float(figure)))
            if ok:
                search.high = search.gap
            else:
                search.low = search.gap
    result = {f"{search.kind}_{'rise' if search.rises else 'fall'}_s": float(search.high) for search in searches}
    result["far_delay_s"] = {"rise": far_delay[True], "fall": far_delay[False]}
    result["trace"] = {f"{search.kind}_{'rise' if search.rises else 'fall'}": search.trace for search in searches}
    result["runs"] = 1 + STEPS
    return result
