# Characterisation decks

`make char` (stelvo/char) characterises each logic cell on its extracted netlist at tt and ss, and `make
char-cold` at ss_cold and ff_cold. A grid point (one input slew and one load of the 4 x 3 grid: 5, 20, 50 and
150 ps, 2, 10 and 30 fF) is one ngspice transient that holds every side state of the cell as an instance of its
own: three for stv_latch, six for stv_mux2, one for stv_buf_t1. Each instance walks a short list of input events
1 ns apart and is measured on each edge. The latch's setup and hold searches add 22 runs a corner, and the
threshold fit (below) 13. Every figure that lands in the Liberty is later simulated again by signoff's arcs
check, within 5 % or 2 ps. The 5 ps point is there because a Stelvo output's falling pin moves in 6 to 20 ps;
OpenSTA extrapolates below a table's first index.

## Thresholds and input edges

A Stelvo output pair is not a pair of equal and opposite ramps. When a data input switches a cell, the input's
common mode lifts the tail node as the pair crosses, and the output pair crosses about two thirds of the way up its
swing (65 % at tt on a chain of stv_mux2). Its rising pin is the slow one: it passes 50 % about 7 ps before the
pair crosses at tt, and its falling pin about 3 ps after. The receiver in turn switches about 2.6 ps later than it
would on equal ramps of the same differential slope, because its own tail must follow the lifted common mode. These
figures come from scratch decks at tt run during this repair (a chain of stv_mux2, and one stv_mux2 replaying a
chain stage's input pair with and without its common mode), not kept. A table measured from equal ramps at 50 %
therefore read 2 to 5 ps for a rising A to Y arc of stv_mux2 (the Liberty of a994c14), where a stv_mux2 driven by a
stv_mux2 takes 13.5 ps at tt (the threshold fit's chain), and the clock path came out 33 to 43 % early in OpenSTA
(path_timing on a994c14's Liberty at the four corners).

signoff's arcs check drives each pin of a pair so that it crosses its own edge's input threshold at the same
instant, and the characteriser drives its pins the same way (stelvo/char/plan.py). We keep the two input
thresholds at 50 % - k and 50 % + k. The pair then still crosses at the middle of its swing, k ramps after the
event, on both edges. The middle matters for the clock: a stv_buf_t1 output pair crosses at 49 %, and a
stv_latch whose clock pair crosses at 55 % or more shows a glitch of a quarter of the swing or more on its held
output as it closes (at 65 %, half the swing; scratch runs of the hold search at tt and ss_cold, not kept), so
signoff could not hold its hold time. The output threshold is
one level for both edges.

stelvo/char/thresholds.py fits k and the output threshold at each corner, before the characterisation. It runs a
chain of six stv_mux2 driving one another, measures the stage delay of the last three (50 % to 50 %; in a chain
the level does not matter, it is the same on both sides of a stage), and characterises stv_mux2's A to Y arc on
equal ramps over the whole grid, reading the output at every level from 40 to 75 %. A long chain in OpenSTA
settles at the slew that the transition table maps onto itself, with the A pin's capacitance as load. For each
output level, k follows from the rising edge, since moving the event by k ramps moves every delay by exactly
that; the level is the one at which the falling edge then fits too. Above 75 % a rising output slows into its RC
tail, so the delay read there jumps with small changes of load, and the search stops below it.

| corner | input rise | input fall | output | stage delay, rise / fall |
|---|---|---|---|---|
| tt | 39.6 % | 60.4 % | 61.0 % | 13.50 / 12.92 ps |
| ss | 35.6 % | 64.4 % | 64.0 % | 18.53 / 17.72 ps |
| ss_cold | 32.4 % | 67.6 % | 70.0 % | 17.48 / 16.20 ps |
| ff_cold | 39.4 % | 60.6 % | 61.0 % | 10.81 / 10.22 ps |

These come from the threshold fits of `make char` and `make char-cold` on the tree of 38a436d. An arrival in the
Liberty is therefore not a pin's 50 % point. stelvo/path_timing.py reads both ends of a path where their pins cross
the output threshold, as OpenSTA takes an arrival on a net that a cell drives.

The fit is on one arc of one cell, so every other arc takes the same thresholds. A type I input (S of stv_mux2, CK
of stv_latch) is driven by stv_buf_t1, whose pair crosses near the middle without the lift, and an output that S
switched crosses near 52 % (scratch runs of the clock path at tt, not kept). Those arcs come out slower in OpenSTA
than on the transistors: the retimer's clock path reads 7 to 16 ps late on a rising clock (path_timing in `make
signoff` and `make cold` on 38a436d). A falling clock and the chains of data arcs agree within 6 %. The select arcs
of stv_mux2 are split by the data pins (positive with A low and B high, negative with A high and B low), so that
OpenSTA's earliest arrival through S takes the edge it names.

## Setup and hold

The latch's setup and hold are searched twice at each corner. The characteriser's own search
(stelvo/char/setup_hold.py) drives D and CK with the fixture's ramps at 50 ps, as signoff's arcs check does.
stelvo/latch_in_use.py searches again with a stv_mux2 driving D and a stv_mux2 and stv_buf_t1 driving CK, the
buffer loaded as in the retimer, and states each result between the crossings of D and CK at the Liberty's output
thresholds, where OpenSTA takes their arrivals. The Liberty states the larger of the two. With the thresholds
above, the latch driven by Stelvo cells needs more setup for D rising at tt, ss and ss_cold (34.1, 40.8 and 46.6 ps
against the fixture's 32.0, 29.7 and 32.8 ps) and for D falling at ss and ss_cold (54.4 and 61.7 ps against 49.2
and 47.7 ps); its hold is always less than the fixture's (figures from `make char` and `make char-cold` on the
tree of 38a436d; build/char/stv_latch/CORNER.json keeps both). The search with Stelvo drivers takes
11 runs a corner of about 25 s each, one at a time.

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
