"""Stelvo's characteriser: ngspice 45 decks on the extracted netlists, with stv_bias in the fixture.

corners       the corners of the locked limits files, as model lines
waves         wrdata files, crossings, slews and charges
plan          what each cell's decks drive and measure: arcs, side states, instances, grid
decks         the jinja2 templates of templates/, filled
bias_port     stv_bias's output impedance at VBIAS, which each instance of a deck sees
runner        a pool of workers, one ngspice thread a run, one folder a worker
measure       delay, slew, energy, capacitance and leakage of one grid point
setup_hold    the latch's setup and hold, a bisection of fixed count
cli           `python3 -m stelvo.char`: writes build/char/CELL/CORNER.json, prints the runs per cell and corner
signoff_keys  the levels and legal keys for signoff, from the spec
"""


class CharError(Exception):
    """A characterisation that can't be trusted: it names what failed."""
