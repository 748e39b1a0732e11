# Characterisation decks

`make char` (stelvo/char) characterises each logic cell on its extracted netlist at tt and ss, and `make
char-cold` at ss_cold and ff_cold. A grid point (one input slew and one load of the 3 x 3 grid) is one ngspice
transient that holds every side state of the cell as an instance of its own: three for stv_latch, six for
stv_mux2, one for stv_buf_t1. Each instance walks a short list of input events 1 ns apart and is measured on
each edge. The latch's setup and hold search adds 11 runs a corner. Every figure that lands in the Liberty is
later simulated again by signoff's arcs check, within 5 % or 2 ps.

## One stv_bias a deck

signoff's decks give each cell a stv_bias of its own (the `fixture` of signoff/stelvo.cells.toml), and the
characteriser used to do the same for each instance. stv_bias has more devices than the cell it feeds, so the
decks cost two to four times what the cells alone would. Now one stv_bias sets VBIAS for the whole deck.

VBIAS is a DC net, but not at the speed of an edge. A switching tail kicks it through the tail's gate-drain
capacitance, and the tail current moves with it while the output moves. When the instances simply shared the
net, each saw the kicks of the others and a stiffer node than its own stv_bias gives. At ss, 150 ps and 30 fF,
the select arcs of stv_mux2 moved by up to 3.3 ps (7 %) and their slews by 8.5 ps. At tt, 20 ps and 2 fF, the
energy of stv_latch's D arc came out 2.6 times what signoff's arcs check simulated, because another instance's
edge fell at the end of its window.

So each instance takes VBIAS through what its own stv_bias would show it. Seen from VBIAS, the extracted
stv_bias alone is a resistance in parallel with a capacitance from about 0.4 to 6 GHz, which covers the edges of
the grid. stelvo/char/bias_port.py fits the pair from one AC run at 2.5 GHz per corner:

| corner | R (Ohm) | C (pF) |
|---|---|---|
| tt | 1595 | 0.195 |
| ss | 2119 | 0.197 |
| ss_cold | 1316 | 0.197 |
| ff_cold | 1238 | 0.199 |

In the deck an ideal buffer (an E source of gain 1) copies the shared VBIAS, and each instance takes it through
that R, with that C from its own VBIAS node to VEE. DC is exact, because a gate draws no current, and the
instances no longer see one another. Below about 100 MHz the real stv_bias differs (its loop peaks near 40 MHz),
which a 1 ns window barely sees.

With 2 ns between events, the decks with the fitted pair gave the same delays and slews as decks with one
stv_bias per instance within 0.03 ps and 0.07 ps, at tt and ss and at the lightest and heaviest grid points
(experiment decks run while the change was made). With the 1 ns now used, the difference grows to at most
0.23 ps in delay and 0.26 ps in slew (stv_mux2, ss, 150 ps, 30 fF), because an edge now comes sooner after the
one before. tests/test_bias_port.py holds the heaviest point at tt to 1 % or 0.3 ps against one stv_bias per
instance for every cell, reading the shared run from build/char.

## Events and stop time

The first event is at 0.5 ns, after the DC operating point, and the events follow 1 ns apart (2 ns before). At
150 ps and 30 fF this moved delays and slews by at most 0.3 ps from the 2 ns spacing. A run stops 1 ns after its
last event. Together with the shared stv_bias, a grid point of stv_latch or stv_mux2 takes 10 to 15 s of CPU,
where it took about 50 s (stv_latch) and 80 to 85 s (stv_mux2) before.

## Energy and leakage

Energy and leakage are the cell's own: the charge that the cell's VCC source delivers, with stv_bias on a source
of its own. signoff's fixture puts its stv_bias on a source of its own for the same reason, so its arcs check
compares the cell's own figures.
