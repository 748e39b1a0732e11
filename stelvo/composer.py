"""Compose Stelvo cells into a block and write its schematic netlist, refusing nets of unequal pin types."""
import re

from stelvo import spec

SIGNAL_TYPES = ("type1", "type2")
NAME = re.compile(r"[A-Za-z_]\w*$")


class ComposerError(Exception):
    pass


# Pins of the spec

def pin_type(data, cell_name, pin):
    try:
        cell = spec.cell(data, cell_name)
    except spec.SpecError as error:
        raise ComposerError(str(error)) from None
    if pin not in cell["pin_types"]:
        raise ComposerError(f"{cell_name} has no pin {pin!r}; its pins are {', '.join(cell['ports'])}")
    return cell["pin_types"][pin]


def is_output(data, cell_name, pin):
    return pin in spec.cell(data, cell_name)["outputs"]


def converter(data, from_type, to_type):
    """The first cell whose signal inputs are all of from_type and whose outputs are all of to_type, or None."""
    for name, cell in sorted(data["cells"].items()):
        types = cell["pin_types"]
        inputs = [types[pin] for pin in cell["inputs"]]
        outputs = [types[pin] for pin in cell["outputs"]]
        if inputs and outputs and set(inputs) == {from_type} and set(outputs) == {to_type}:
            return name
    return None


def describe(end, end_type):
    """'xmux.Y (stv_mux2, type2)' for an (instance, cell, pin) end, 'stv_mux2.Y (type2)' for a (cell, pin) end."""
    *instance, cell_name, pin = end
    if instance:
        return f"{instance[0]}.{pin} ({cell_name}, {end_type})"
    return f"{cell_name}.{pin} ({end_type})"


# The connection rule

def check_connection(data, first, second):
    """Refuse two pins that must not share a net. Each end is (cell, pin) or (instance, cell, pin)."""
    *_, first_cell, first_pin = first
    *_, second_cell, second_pin = second
    first_type = pin_type(data, first_cell, first_pin)
    second_type = pin_type(data, second_cell, second_pin)
    both = f"{describe(first, first_type)} and {describe(second, second_type)}"

    # signal against supply or bias
    first_signal = first_type in SIGNAL_TYPES
    second_signal = second_type in SIGNAL_TYPES
    if first_signal != second_signal:
        raise ComposerError(f"{both}: a supply or bias pin cannot share a net with a signal pin")

    # supply and bias nets
    if not first_signal:
        if first_type != second_type:
            raise ComposerError(f"{both}: a supply pin cannot share a net with a bias pin")
        if first_type == "supply" and first_pin != second_pin:
            raise ComposerError(f"{both} would short {first_pin} to {second_pin}")

    # signal levels
    if first_type != second_type:
        message = f"{both} have unequal pin types"
        first_drives = is_output(data, first_cell, first_pin)
        second_drives = is_output(data, second_cell, second_pin)
        if first_drives != second_drives:
            driver_type, load_type = (first_type, second_type) if first_drives else (second_type, first_type)
            between = converter(data, driver_type, load_type)
            if between:
                message += f"; put {between} between"
        raise ComposerError(message)

    # Two stv_bias may share VBIAS, since every row's VBIAS line joins its neighbours' by abutment.
    if first_signal and is_output(data, first_cell, first_pin) and is_output(data, second_cell, second_pin):
        raise ComposerError(f"{both} are two outputs on one net")


# Blocks

def check_name(kind, name):
    if not isinstance(name, str) or not NAME.match(name):
        raise ComposerError(f"{kind} name {name!r} is not a SPICE word (a letter or _, then letters, digits, _)")


class Block:
    def __init__(self, name, data=None):
        check_name("block", name)
        self.name = name
        self.data = spec.load() if data is None else data
        self.instances = {}
        self.nets = {}
        self.pin_nets = {}

    def add(self, instance, cell_name):
        check_name("instance", instance)
        if not instance.lower().startswith("x"):
            raise ComposerError(f"instance {instance!r} must begin with x, as a SPICE subcircuit instance does")
        for known in self.instances:
            if known.lower() == instance.lower():
                raise ComposerError(f"{self.name}: instance {instance!r} already exists "
                                    f"({known}, {self.instances[known]})")
        try:
            spec.cell(self.data, cell_name)
        except spec.SpecError as error:
            raise ComposerError(f"{self.name}: instance {instance!r}: {error}") from None
        self.instances[instance] = cell_name

    def end(self, pin_ref):
        """(instance, cell, pin) of an (instance, pin) reference, refusing an unknown instance or pin."""
        instance, pin = pin_ref
        if instance not in self.instances:
            raise ComposerError(f"{self.name}: unknown instance {instance!r}")
        cell_name = self.instances[instance]
        pin_type(self.data, cell_name, pin)
        return instance, cell_name, pin

    def check_net_name(self, net):
        check_name("net", net)
        for known in self.nets:
            if known != net and known.lower() == net.lower():
                raise ComposerError(f"{self.name}: nets {known!r} and {net!r} would be one net in SPICE")

    def connect(self, net, *pin_refs):
        """Put every (instance, pin) on net. Nothing is changed when any pin is refused."""
        self.check_net_name(net)
        if not pin_refs:
            raise ComposerError(f"{self.name}: net {net!r} is given no pin")
        held = [self.end(ref) for ref in self.nets.get(net, [])]
        added = []

        # the new pins, each against the net and the pins before it
        for ref in pin_refs:
            end = self.end(ref)
            key = (end[0], end[2])
            if key in self.pin_nets and self.pin_nets[key] != net:
                raise ComposerError(f"{self.name}: {end[0]}.{end[2]} is already on net {self.pin_nets[key]!r}, "
                                    f"so it cannot go on net {net!r}")
            if key in self.pin_nets or end in added:
                continue
            for other in held + added:
                check_connection(self.data, other, end)
            added.append(end)

        self.nets.setdefault(net, [])
        for instance, _, pin in added:
            self.nets[net].append((instance, pin))
            self.pin_nets[(instance, pin)] = net

    def connect_pair(self, net, *pin_refs):
        """Connect X on net and X_N on net_N for every (instance, X)."""
        self.connect(net, *pin_refs)
        self.connect(f"{net}_N", *[(instance, f"{pin}_N") for instance, pin in pin_refs])

    def net_of(self, instance, pin):
        if (instance, pin) in self.pin_nets:
            return self.pin_nets[(instance, pin)]
        if pin_type(self.data, self.instances[instance], pin) not in SIGNAL_TYPES:
            raise ComposerError(f"{self.name}: supply or bias pin {instance}.{pin} is not connected")
        own = f"{instance}_{pin}".lower()
        for known in self.nets:
            if known.lower() == own:
                raise ComposerError(f"{self.name}: unconnected pin {instance}.{pin} would take net {own!r}, "
                                    f"which is already the net {known!r}")
        return own

    def spice(self, ports):
        """The block as `.subckt NAME ports`, one X line per instance with its nets in the cell's port order."""
        for port in ports:
            if port not in self.nets:
                raise ComposerError(f"{self.name}: port {port!r} names no net")
        repeated = sorted({port for port in ports if list(ports).count(port) > 1})
        if repeated:
            raise ComposerError(f"{self.name}: port {', '.join(repeated)} is listed more than once")

        lines = [f".subckt {self.name} {' '.join(ports)}"]
        for instance, cell_name in self.instances.items():
            nets = [self.net_of(instance, pin) for pin in spec.cell(self.data, cell_name)["ports"]]
            lines.append(f"{instance} {' '.join(nets)} {cell_name}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
