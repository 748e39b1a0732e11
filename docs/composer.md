# The block composer

A block generator (the first is stv_ser2) makes a `Block`, adds cell instances, joins pins into nets and takes
the `.subckt` text. Pin names, types and port order come from the cells in spec/electrical.toml.

    block = Block("stv_clocked", spec.load())
    block.add("xbias", "stv_bias")
    block.add("xbuf", "stv_buf_t1")
    block.add("xlatch_a", "stv_latch")
    block.connect_pair("clk", ("xbuf", "A"))
    block.connect_pair("ck", ("xbuf", "Y"), ("xlatch_a", "CK"))     # nets ck and ck_N
    for rail in ("VCC", "VEE", "VBIAS"):
        block.connect(rail, ("xbias", rail), ("xbuf", rail), ("xlatch_a", rail))
    text = block.spice(["clk", "clk_N", "VCC", "VEE"])

Each instance (its name begins with x) becomes one X line with its nets in the cell's port order. An open signal
pin gets a net of its own in lower case (`xlatch_a_d`). An open supply or bias pin is refused.

## The pin-type rule

Every pin on a net must have the same type. A type II output on a type I input (stv_latch CK/CK_N, stv_mux2
S/S_N) sits 0.20 V too low, so the clock pair splits the tail with the data pair and the latch follows D while
it should hold. A type I output on a type II data pin (stv_latch D, stv_mux2 A/B) makes the latch lose its
held bit. stv_buf_t1 (type II in, type I out) is placed between a Stelvo output and a clock or select input.

`check_connection(data, ("stv_mux2", "Y"), ("stv_latch", "CK"))` applies the rule to two pins by cell alone.
`Block.connect` applies it to every pin pair of a net before it changes anything, and names the instances:

    xmux.Y (stv_mux2, type2) and xlatch_a.CK (stv_latch, type1) have unequal pin types; put stv_buf_t1 between

Every refusal raises `ComposerError` with a message that names the pins, instances or nets involved. Besides
the rule, the composer refuses the following:

| refused | example |
|---|---|
| unknown cell, instance or pin | `add("xa", "stv_nokit")`, `("xnone", "D")`, `("xmux", "Z")` |
| duplicate instance, or net names equal but for case | `xbuf` twice, nets `ck` and `CK` |
| one pin on two nets, two signal outputs on one net | `xlatch_a.D` on `d` and `d2`, `xmux.Y` with `xlatch_a.Q` |
| supply or bias with signal pins, supply with bias, VCC with VEE | `VBIAS` on the net of a `D` |

Two stv_bias outputs may share VBIAS. Abutted slices join their VBIAS lines, so a row with two stv_bias, or rows
whose VBIAS lines are joined, put them in parallel.
