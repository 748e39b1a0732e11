"""Differential delay of the extracted netlist against the schematic one, side by side in one transient.

    python3 -m stelvo.agreement CELL                      as signoff's command bench (reads $SIGNOFF_*)
    python3 -m stelvo.agreement CELL --corner tt          by hand, on build/extracted and build/netlist

Each side state of the characteriser's plan (stelvo/char/plan.py) is one pair of instances, the extracted cell
and the xschem netlist with its subcircuit renamed, on the same input sources and one stv_bias. The measured
edges take complementary ramps of SLEW_S (20 % to 80 %) and each output carries LOAD_F. A differential delay
runs from the input crossing (X = X_N, the middle of the ramp) to the last crossing of Q = Q_N (Y = Y_N) in the
event's window. The bench prints both delays of every arc and edge, and error_pct, the largest
|extracted - schematic| / schematic over them.

signoff puts its own copy of a cell in place of a deck's, so a plain deck would compare the extracted netlist
with itself; the renamed subcircuit is what keeps the schematic in.
"""
import argparse
import dataclasses
import os
import pathlib
import re
import sys

import jinja2

from stelvo import ngspice, spec
from stelvo.char import CharError, measure, plan, runner, waves as wv

ROOT = spec.ROOT
SLEW_S = 20e-12
LOAD_F = 10e-15
MAX_STEP_S = 1e-12
SIDES = ("extracted", "schematic")
SCHEMATIC_SUFFIX = "_schematic"
TEMPLATE = pathlib.Path(__file__).parent / "templates" / "agreement.sp.j2"


class AgreementError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Delay:
    name: str          # side state, related pin, output and edge: d_d_q_rise
    extracted_s: float
    schematic_s: float

    @property
    def error(self):
        return abs(self.extracted_s - self.schematic_s) / self.schematic_s


# --- the deck ---------------------------------------------------------------------------------------------

def renamed_schematic(text, cell):
    """The xschem netlist with `.subckt CELL` renamed CELL_schematic; it must hold exactly one such line."""
    pattern = re.compile(rf"^(\s*\.subckt\s+){re.escape(cell)}(?=\s)", re.IGNORECASE | re.MULTILINE)
    renamed, count = pattern.subn(rf"\g<1>{cell}{SCHEMATIC_SUFFIX}", text)
    if count != 1:
        raise AgreementError(f"the schematic netlist holds {count} '.subckt {cell}' lines, want 1")
    return renamed


def node(port, instance, side, cell_spec):
    """Inputs are shared by both sides of an instance; outputs and VCC are each side's own."""
    if port == "VEE":
        return "vee"
    if port == "VBIAS":
        return f"vbias_{instance}"
    if port in cell_spec["inputs"]:
        return f"{port.lower()}_{instance}"
    return f"{port.lower()}_{instance}_{side}"


def deck_text(cell, data, header, netlists, vdd, wrdata, max_step=MAX_STEP_S):
    cell_spec = spec.cell(data, cell)
    instances = plan.cell_plan(cell)["instances"]
    levels = plan.pin_levels(data, cell, vdd)
    filled = [{"name": inst.name, "sources": plan.sources(inst, levels, SLEW_S),
               "sides": [(side, cell + ("" if side == "extracted" else SCHEMATIC_SUFFIX),
                          [node(port, inst.name, side, cell_spec) for port in cell_spec["ports"]],
                          [node(pin, inst.name, side, cell_spec) for pin in cell_spec["outputs"]])
                         for side in SIDES]}
              for inst in instances]
    saved = [f"v({pin.lower()}_{inst.name}_{side})" for inst in instances for side in SIDES
             for pin in cell_spec["outputs"]]
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.from_string(TEMPLATE.read_text()).render(
        cell=cell, header=header, netlists=netlists, vdd=f"{vdd:g}", instances=filled, load_f=f"{LOAD_F:.6g}",
        slew_ps=f"{SLEW_S * 1e12:g}", saved=saved, step_s=f"{max_step / 2:.3g}",
        stop_s=f"{plan.stop_time(instances):.12g}", max_step_s=f"{max_step:.3g}", wrdata=wrdata)


# --- the measurement --------------------------------------------------------------------------------------

def output_crossing(time, true, complement, start, end, rises):
    """The last time in [start, end] at which true - complement crosses 0 in the given sense."""
    keep = (time >= start) & (time <= end)
    if keep.sum() < 3:
        raise AgreementError(f"fewer than 3 samples between {start * 1e9:.4g} and {end * 1e9:.4g} ns")
    found = wv.crossings(time[keep], true[keep] - complement[keep], 0.0, rises)
    if not found:
        raise AgreementError(f"the outputs never cross {'rising' if rises else 'falling'} between "
                             f"{start * 1e9:.4g} and {end * 1e9:.4g} ns")
    return found[-1]


def differential_delays(waves, instances, side):
    """{name: delay in s} of one side over every measured edge. The input crossing is the event's time: its
    complementary ramps between equal levels cross at their middle."""
    found = {}
    for inst in instances:
        for entry in inst.measures:
            start, end = measure.event_window(inst, entry.event, SLEW_S)
            true_pin, rises = entry.outputs[0]
            complement = plan.complement(true_pin)
            if (complement, not rises) not in entry.outputs:
                raise AgreementError(f"{inst.name}: event {entry.event} does not move {complement} against {true_pin}")
            where = f"{inst.name}_{side}"
            crossing = output_crossing(waves.time, waves[f"v({true_pin.lower()}_{where})"],
                                       waves[f"v({complement.lower()}_{where})"], start, end, rises)
            name = f"{inst.name}_{entry.related.lower()}_{true_pin.lower()}_{'rise' if rises else 'fall'}"
            found[name] = crossing - plan.event_at(inst, entry.event)
    return found


def compare(extracted, schematic):
    """[Delay] of every arc and edge; both sides must hold the same ones, and every schematic delay must be
    positive."""
    if set(extracted) != set(schematic):
        raise AgreementError(f"measured on one side only: {', '.join(sorted(set(extracted) ^ set(schematic)))}")
    if not extracted:
        raise AgreementError("no arc was measured")
    delays = [Delay(name, extracted[name], schematic[name]) for name in sorted(extracted)]
    for delay in delays:
        if not delay.schematic_s > 0:
            raise AgreementError(f"{delay.name}: schematic delay {delay.schematic_s * 1e12:.3f} ps is not positive")
    return delays


def worst(delays):
    return max(delays, key=lambda delay: delay.error)


def report_lines(delays):
    lines = []
    for delay in delays:
        lines.append(f"{delay.name}_extracted_ps = {delay.extracted_s * 1e12:.3f}")
        lines.append(f"{delay.name}_schematic_ps = {delay.schematic_s * 1e12:.3f}")
    chosen = worst(delays)
    lines.append(f"error_pct = {chosen.error * 100:.3f}")
    return lines


# --- one run -----------------------------------------------------------------------------------------------

@dataclasses.dataclass
class Setting:
    header: list       # lines: models, temperature, vdd
    vdd: float
    extracted: pathlib.Path
    folder: pathlib.Path


def signoff_setting(cell):
    """The corner as signoff hands it to a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise AgreementError(f"not run by signoff: {', '.join(missing)} unset (give --corner to run by hand)")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise AgreementError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}") from None
    return Setting([f".include {os.environ['SIGNOFF_HEADER']}"], vdd, pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                   pathlib.Path(os.environ["SIGNOFF_DIR"]))


def hand_setting(cell, corner_name, vdd=None, folder=None):
    try:
        corner = ngspice.get(corner_name)
        models = ngspice.model_lines(corner)
    except ngspice.NgspiceSetupError as error:
        raise AgreementError(str(error)) from None
    vdd = corner.vdd if vdd is None else vdd
    header = models + [f".temp {corner.temp:g}", f".param vdd={vdd:g}"]
    folder = folder or ROOT / "build" / "agreement" / cell / f"{corner_name}_{vdd:g}"
    return Setting(header, vdd, ROOT / "build" / "extracted" / f"{cell}.spice", pathlib.Path(folder))


def run(cell, setting, schematic, bias, max_step=MAX_STEP_S, data=None):
    """[Delay] of one corner; every failure raises AgreementError."""
    data = data or spec.load()
    for path, what in ((setting.extracted, "extracted netlist"), (schematic, "schematic netlist"),
                       (bias, "stv_bias netlist")):
        if not pathlib.Path(path).is_file():
            raise AgreementError(f"no {what} {path}")
    folder = setting.folder
    folder.mkdir(parents=True, exist_ok=True)
    renamed = folder / f"{cell}{SCHEMATIC_SUFFIX}.spice"
    renamed.write_text(renamed_schematic(pathlib.Path(schematic).read_text(), cell))
    netlists = [pathlib.Path(setting.extracted).resolve(), renamed.resolve(), pathlib.Path(bias).resolve()]
    wrdata = folder / "agreement.txt"
    wrdata.unlink(missing_ok=True)
    (folder / "agreement.sp").write_text(deck_text(cell, data, setting.header, netlists, setting.vdd, wrdata.name,
                                                   max_step))
    try:
        ngspice.prepare_folder(folder)
        output = runner.run_ngspice(folder, "agreement.sp")
        (folder / "agreement.log").write_text(output)
        runner.check_output(output, folder / "agreement.log")
        instances = plan.cell_plan(cell)["instances"]
        waves = wv.read(wrdata, until=plan.stop_time(instances))
    except (CharError, ngspice.NgspiceSetupError) as error:
        raise AgreementError(str(error)) from None
    return compare(differential_delays(waves, instances, "extracted"), differential_delays(waves, instances, "schematic"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.agreement", description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--corner", help="run by hand at this corner of the limits files, not under signoff")
    parser.add_argument("--vdd", type=float, help="with --corner: another supply")
    parser.add_argument("--schematic", help="default build/netlist/CELL.spice")
    parser.add_argument("--bias", default=str(ROOT / "build" / "extracted" / "stv_bias.spice"))
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP_S * 1e12)
    args = parser.parse_args(argv)
    try:
        setting = hand_setting(args.cell, args.corner, args.vdd) if args.corner else signoff_setting(args.cell)
        schematic = args.schematic or ROOT / "build" / "netlist" / f"{args.cell}.spice"
        delays = run(args.cell, setting, schematic, args.bias, args.max_step_ps * 1e-12)
    except (AgreementError, CharError, spec.SpecError) as error:
        print(f"agreement: {args.cell}: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(delays)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
