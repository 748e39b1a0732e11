"""What a cell sees of its own stv_bias at VBIAS, so that the cells of one deck can share one.

VBIAS is a DC net, but not at the speed of an edge: a switching tail kicks it through the tail's gate-drain
capacitance, and the kick moves the tail current while the output moves. signoff's decks give each cell a
stv_bias of its own. Above about 0.4 GHz the extracted stv_bias looks from VBIAS like a resistance in parallel
with a capacitance (about 1.5 kOhm and 0.20 pF at tt), and we fit both from one AC run at PORT_HZ. In a
characterisation deck one stv_bias sets VBIAS, an ideal buffer copies it to each instance, and each instance
takes its VBIAS through that R and C. DC is exact (a gate draws no current), the instances do not disturb each
other, and each sees what it would see on its own stv_bias.
"""
import math
import pathlib
import re

from . import CharError, corners, decks

PORT_HZ = 2.5e9
TEMPLATE = "bias_port.sp.j2"
FIGURE = re.compile(r"^\s*(z_real|z_imag)\s*=\s*(\S+)\s*$", re.M)
VBIAS = re.compile(r"^\s*v\(vbias\)\s*=\s*(\S+)\s*$", re.M)


def deck_text(name, header, vdd, bias_netlist, frequency=PORT_HZ):
    """The AC deck of the stv_bias alone under header (models, temperature), on a supply of vdd."""
    return decks.ENV.get_template(TEMPLATE).render(
        title=f"stv_bias at {name}: VBIAS and its output impedance at {frequency / 1e9:g} GHz", header=header,
        vdd=f"{vdd:g}", bias_netlist=pathlib.Path(bias_netlist).resolve(), frequency=frequency)


def deck(corner, bias_netlist, frequency=PORT_HZ):
    return deck_text(corner.name, corners.model_lines(corner) + [f".temp {corner.temp}"], corner.vdd, bias_netlist,
                     frequency)


def operating_point(output):
    """VBIAS in V from the run's `print v(vbias)` at its operating point."""
    found = VBIAS.findall(output)
    if len(found) != 1:
        raise CharError(f"the VBIAS impedance run printed {len(found)} lines v(vbias) = ...")
    try:
        volts = float(found[0])
    except ValueError:
        raise CharError(f"garbled v(vbias) = {found[0]!r} in the VBIAS impedance run") from None
    if not math.isfinite(volts):
        raise CharError(f"VBIAS at its operating point is {volts}")
    return volts


def fit(output, frequency=PORT_HZ):
    """(R in Ohm, C in F) of the parallel pair whose impedance ngspice printed as z_real and z_imag."""
    found = {}
    for name, text in FIGURE.findall(output):
        if name in found:
            raise CharError(f"ngspice printed {name} twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise CharError(f"garbled {name} = {text!r} in the VBIAS impedance run") from None
    missing = {"z_real", "z_imag"} - set(found)
    if missing:
        raise CharError(f"the VBIAS impedance run printed no {', '.join(sorted(missing))}")
    impedance = complex(found["z_real"], found["z_imag"])
    if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)) or impedance == 0:
        raise CharError(f"the VBIAS impedance is {impedance}")
    admittance = 1 / impedance
    resistance, capacitance = 1 / admittance.real if admittance.real else math.inf, admittance.imag / (2 * math.pi * frequency)
    if not (0 < resistance < math.inf and capacitance > 0):
        raise CharError(f"VBIAS at {frequency / 1e9:g} GHz is no resistance in parallel with a capacitance: "
                        f"Z = {impedance.real:.4g} {impedance.imag:+.4g}j Ohm")
    return resistance, capacitance


def measure(pool, corner, bias_netlist):
    """{"frequency_hz", "resistance_ohm", "capacitance_f", "vbias_v"} of the stv_bias at this corner, from one
    ngspice run."""
    _, output = pool.run(f"stv_bias.{corner.name}.port", lambda wrdata: deck(corner, bias_netlist), ("stv_bias", corner.name))
    resistance, capacitance = fit(output)
    return {"frequency_hz": PORT_HZ, "resistance_ohm": resistance, "capacitance_f": capacitance,
            "vbias_v": operating_point(output)}
