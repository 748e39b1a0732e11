"""The block composer: the pin-type rule, the other refusals, and the netlist of a small block."""
import re

import pytest

from stelvo import composer, spec
from stelvo.composer import Block, ComposerError, check_connection

DATA = spec.load()

# (driver, load) pairs of unequal pin types
UNEQUAL = [
    (("stv_mux2", "Y"), ("stv_latch", "CK")),
    (("stv_mux2", "Y_N"), ("stv_latch", "CK_N")),
    (("stv_mux2", "Y"), ("stv_mux2", "S")),
    (("stv_latch", "Q"), ("stv_latch", "CK")),
    (("stv_latch", "Q"), ("stv_mux2", "S")),
    (("stv_latch", "Q_N"), ("stv_mux2", "S_N")),
    (("stv_buf_t1", "Y"), ("stv_latch", "D")),
    (("stv_buf_t1", "Y"), ("stv_mux2", "A")),
    (("stv_buf_t1", "Y"), ("stv_mux2", "B")),
    (("stv_buf_t1", "Y_N"), ("stv_mux2", "B_N")),
]

EQUAL = [
    (("stv_mux2", "Y"), ("stv_latch", "D")),
    (("stv_latch", "Q"), ("stv_mux2", "A")),
    (("stv_latch", "Q"), ("stv_buf_t1", "A")),
    (("stv_buf_t1", "Y"), ("stv_latch", "CK")),
    (("stv_buf_t1", "Y"), ("stv_mux2", "S")),
    (("stv_buf_t1", "Y_N"), ("stv_mux2", "S_N")),
    (("stv_bias", "VBIAS"), ("stv_latch", "VBIAS")),
    (("stv_bias", "VBIAS"), ("stv_bias", "VBIAS")),
    (("stv_latch", "VCC"), ("stv_bias", "VCC")),
    (("stv_latch", "D"), ("stv_mux2", "A")),
]


def pair_id(pair):
    return "-".join(".".join(end) for end in pair)


def both_orders(pairs):
    return [pytest.param(a, b, id=pair_id((a, b))) for a, b in pairs] + \
           [pytest.param(b, a, id=pair_id((b, a))) for a, b in pairs]


def named(cell, pin):
    return re.escape(f"{cell}.{pin} ({spec.cell(DATA, cell)['pin_types'][pin]})")


# The rule on cells and pins alone

@pytest.mark.parametrize("first, second", both_orders(UNEQUAL))
def test_unequal_types_fail_naming_both_pins(first, second):
    with pytest.raises(ComposerError, match="unequal pin types") as refused:
        check_connection(DATA, first, second)
    message = str(refused.value)
    assert re.search(named(*first), message), message
    assert re.search(named(*second), message), message


@pytest.mark.parametrize("first, second", both_orders(UNEQUAL[:6]))
def test_type2_into_clock_or_select_names_the_buffer(first, second):
    with pytest.raises(ComposerError, match="put stv_buf_t1 between"):
        check_connection(DATA, first, second)


@pytest.mark.parametrize("first, second", both_orders(UNEQUAL[6:]))
def test_type1_into_data_names_no_buffer(first, second):
    with pytest.raises(ComposerError) as refused:
        check_connection(DATA, first, second)
    assert "stv_buf_t1 between" not in str(refused.value)


@pytest.mark.parametrize("first, second", both_orders(EQUAL))
def test_equal_types_pass(first, second):
    check_connection(DATA, first, second)


@pytest.mark.parametrize("first, second, reason", [
    (("stv_nokit", "Y"), ("stv_latch", "D"), "unknown cell 'stv_nokit'"),
    (("stv_latch", "D"), ("stv_nokit", "Y"), "unknown cell 'stv_nokit'"),
    (("stv_mux2", "Z"), ("stv_latch", "D"), "stv_mux2 has no pin 'Z'"),
    (("stv_latch", "D"), ("stv_mux2", "Z"), "stv_mux2 has no pin 'Z'"),
    (("stv_mux2", "Y"), ("stv_latch", "Q"), "two outputs on one net"),
    (("stv_latch", "VCC"), ("stv_bias", "VEE"), "would short VCC to VEE"),
    (("stv_latch", "VBIAS"), ("stv_latch", "D"), "supply or bias pin cannot share a net with a signal pin"),
    (("stv_mux2", "Y"), ("stv_latch", "VCC"), "supply or bias pin cannot share a net with a signal pin"),
    (("stv_latch", "VEE"), ("stv_bias", "VBIAS"), "supply pin cannot share a net with a bias pin"),
])
def test_other_refusals(first, second, reason):
    with pytest.raises(ComposerError, match=re.escape(reason)):
        check_connection(DATA, first, second)


# Blocks

def latch_block():
    block = Block("stv_test", DATA)
    block.add("xbias", "stv_bias")
    block.add("xbuf", "stv_buf_t1")
    block.add("xlatch_a", "stv_latch")
    block.add("xmux", "stv_mux2")
    return block


def test_block_names_instances_in_the_type_error():
    block = latch_block()
    with pytest.raises(ComposerError) as refused:
        block.connect("ck", ("xmux", "Y"), ("xlatch_a", "CK"))
    assert str(refused.value) == ("xmux.Y (stv_mux2, type2) and xlatch_a.CK (stv_latch, type1) have unequal pin "
                                  "types; put stv_buf_t1 between")


@pytest.mark.parametrize("load_first", [False, True])
def test_block_refuses_type2_on_clock_in_either_order(load_first):
    block = latch_block()
    pins = [("xmux", "Y"), ("xlatch_a", "CK")]
    if load_first:
        block.connect("ck", pins[1])
        pins = pins[:1]
    with pytest.raises(ComposerError, match=r"xmux\.Y .* xlatch_a\.CK|xlatch_a\.CK .* xmux\.Y"):
        block.connect("ck", *pins)


def test_block_refuses_type1_on_data():
    block = latch_block()
    block.connect("d", ("xlatch_a", "D"))
    with pytest.raises(ComposerError, match=r"xlatch_a\.D \(stv_latch, type2\) and xbuf\.Y \(stv_buf_t1, type1\)"):
        block.connect("d", ("xbuf", "Y"))


def test_refused_connect_changes_nothing():
    block = latch_block()
    with pytest.raises(ComposerError):
        block.connect("ck", ("xlatch_a", "CK"), ("xmux", "Y"))
    assert block.nets == {} and block.pin_nets == {}
    block.connect("ck", ("xbuf", "Y"), ("xlatch_a", "CK"))


@pytest.mark.parametrize("action, reason", [
    (lambda block: block.add("xbuf", "stv_latch"), "instance 'xbuf' already exists"),
    (lambda block: block.add("XBUF", "stv_latch"), "instance 'XBUF' already exists"),
    (lambda block: block.add("xnew", "stv_nokit"), "unknown cell 'stv_nokit'"),
    (lambda block: block.add("latch_b", "stv_latch"), "must begin with x"),
    (lambda block: block.add("x latch", "stv_latch"), "is not a SPICE word"),
    (lambda block: block.connect("d", ("xnone", "D")), "unknown instance 'xnone'"),
    (lambda block: block.connect("d", ("xlatch_a", "Z")), "stv_latch has no pin 'Z'"),
    (lambda block: block.connect("d"), "net 'd' is given no pin"),
    (lambda block: block.connect("VCC", ("xlatch_a", "VCC"), ("xbias", "VEE")), "would short VCC to VEE"),
    (lambda block: block.connect("q", ("xlatch_a", "Q"), ("xmux", "Y")), "two outputs on one net"),
    (lambda block: block.connect("VBIAS", ("xbias", "VBIAS"), ("xlatch_a", "D")),
     "supply or bias pin cannot share a net with a signal pin"),
    (lambda block: block.connect("VCC", ("xbias", "VCC"), ("xbuf", "A")),
     "supply or bias pin cannot share a net with a signal pin"),
])
def test_block_refusals(action, reason):
    with pytest.raises(ComposerError, match=re.escape(reason)):
        action(latch_block())


def test_pin_on_two_nets_fails():
    block = latch_block()
    block.connect("d", ("xmux", "Y"), ("xlatch_a", "D"))
    block.connect("d", ("xlatch_a", "D"))
    with pytest.raises(ComposerError, match=r"xlatch_a\.D is already on net 'd', so it cannot go on net 'd2'"):
        block.connect("d2", ("xlatch_a", "D"))


def test_net_names_equal_but_for_case_fail():
    block = latch_block()
    block.connect("ck", ("xbuf", "Y"), ("xlatch_a", "CK"))
    with pytest.raises(ComposerError, match="nets 'ck' and 'CK' would be one net"):
        block.connect("CK", ("xmux", "S"))


def test_connect_pair_joins_true_and_complement():
    block = latch_block()
    block.connect_pair("ck", ("xbuf", "Y"), ("xlatch_a", "CK"))
    assert block.nets == {"ck": [("xbuf", "Y"), ("xlatch_a", "CK")],
                          "ck_N": [("xbuf", "Y_N"), ("xlatch_a", "CK_N")]}


def test_connect_pair_refuses_type2_on_clock():
    block = latch_block()
    with pytest.raises(ComposerError, match="unequal pin types; put stv_buf_t1 between"):
        block.connect_pair("ck", ("xmux", "Y"), ("xlatch_a", "CK"))


# Netlist

def clocked_latch():
    """stv_buf_t1 drives the clock of a stv_latch; one stv_bias; Q_N left open."""
    block = Block("stv_clocked", DATA)
    block.add("xbias", "stv_bias")
    block.add("xbuf", "stv_buf_t1")
    block.add("xlatch", "stv_latch")
    block.connect_pair("clk", ("xbuf", "A"))
    block.connect_pair("ck", ("xbuf", "Y"), ("xlatch", "CK"))
    block.connect_pair("d", ("xlatch", "D"))
    block.connect("q", ("xlatch", "Q"))
    for rail in ("VCC", "VEE", "VBIAS"):
        block.connect(rail, *[(instance, rail) for instance in ("xbias", "xbuf", "xlatch")])
    return block


def test_spice_of_a_small_block():
    text = clocked_latch().spice(["clk", "clk_N", "d", "d_N", "q", "VCC", "VEE"])
    assert text.splitlines() == [
        ".subckt stv_clocked clk clk_N d d_N q VCC VEE",
        "xbias VCC VEE VBIAS stv_bias",
        "xbuf clk clk_N ck ck_N VCC VEE VBIAS stv_buf_t1",
        "xlatch d d_N ck ck_N q xlatch_q_n VCC VEE VBIAS stv_latch",
        ".ends",
    ]


def test_instance_nets_follow_the_spec_port_order():
    text = clocked_latch().spice(["VCC", "VEE"])
    words = next(line for line in text.splitlines() if line.startswith("xlatch ")).split()
    assert len(words) == len(spec.cell(DATA, "stv_latch")["ports"]) + 2
    assert words[3:5] == ["ck", "ck_N"] and words[5:7] == ["q", "xlatch_q_n"]


@pytest.mark.parametrize("ports, reason", [
    (["clk", "sel", "VCC"], "port 'sel' names no net"),
    (["clk", "VCC", "clk"], "port clk is listed more than once"),
])
def test_bad_ports_fail(ports, reason):
    with pytest.raises(ComposerError, match=re.escape(reason)):
        clocked_latch().spice(ports)


def test_open_supply_pin_fails():
    block = clocked_latch()
    block.add("xmux", "stv_mux2")
    with pytest.raises(ComposerError, match=r"supply or bias pin xmux\.VCC is not connected"):
        block.spice(["VCC", "VEE"])


def test_open_pin_net_taken_by_a_named_net_fails():
    block = clocked_latch()
    block.add("xmux", "stv_mux2")
    for rail in ("VCC", "VEE", "VBIAS"):
        block.connect(rail, ("xmux", rail))
    block.connect("xlatch_q_n", ("xmux", "A"))
    with pytest.raises(ComposerError, match=r"unconnected pin xlatch\.Q_N would take net 'xlatch_q_n'"):
        block.spice(["VCC"])


def test_converter_is_the_buffer():
    assert composer.converter(DATA, "type2", "type1") == "stv_buf_t1"
    assert composer.converter(DATA, "type1", "type2") is None
