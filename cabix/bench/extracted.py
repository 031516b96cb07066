import re
from dataclasses import dataclass, field

from cabix import netlist
from cabix.pdk import sky130

XHIGH_PO = re.compile(r"sky130_fd_pr__res_xhigh_po(_[0-9]p[0-9]{2})?", re.I)
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)

# The kit's model takes the body as l - 0.0592 um long and adds two heads of fixed value
BODY_CUT = 0.0592


class NetlistError(ValueError):
    pass


@dataclass
class Cell:
    """One .subckt of a netlist as logical lines, with the lines around it kept as they are."""

    name: str
    ports: list
    body: list
    before: list = field(default_factory=list)
    after: list = field(default_factory=list)

    def devices(self):
        return [netlist.instance(line, number) for number, line in enumerate(self.body, 1)
                if line[0].lower() == "x"]

    def text(self):
        lines = [*self.before, f".subckt {self.name} {' '.join(self.ports)}", *self.body, f".ends {self.name}", *self.after]
        return "\n".join(lines) + "\n"


def read(text, name):
    statements = [line for _, line in netlist.statements(text)]
    start = next((index for index, line in enumerate(statements)
                  if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)), None)
    if start is None:
        found = [line.split()[1] for line in statements if re.match(r"\.subckt\s+\S", line, re.I)]
        raise NetlistError(f"the netlist has no .subckt {name} (it has {', '.join(found) or 'none'})")
    end = next((index for index in range(start + 1, len(statements))
                if re.match(r"\.ends\b", statements[index], re.I)), None)
    if end is None:
        raise NetlistError(f".subckt {name} has no .ends")
    ports = [word for word in statements[start].split()[2:] if "=" not in word]
    return Cell(name, ports, statements[start + 1:end], statements[:start], statements[end + 1:])


# DEVICES BY NETS
def _same(a, b):
    return a.lower() == b.lower()


def _model(device, model):
    return _same(device.model, f"sky130_fd_pr__{model}")


def _transistors(cell):
    for device in cell.devices():
        if MOS.fullmatch(device.model):
            if len(device.nets) != 4:
                raise NetlistError(f"device {device.name} has {len(device.nets)} nets, not the four of a MOS")
            yield device


def between(cell, model, first, second):
    """MOS devices of a model whose drain and source are the two nets, in either order (Magic may swap them)."""
    found = []
    for device in _transistors(cell):
        drain, _, source, _ = device.nets
        if _model(device, model) and {drain.lower(), source.lower()} == {first.lower(), second.lower()}:
            found.append(device)
    return found


def driving(cell, net, gates):
    """MOS devices with drain or source on net and their gate on one of gates."""
    found = []
    for device in _transistors(cell):
        drain, gate, source, _ = device.nets
        if any(_same(gate, name) for name in gates) and (_same(drain, net) or _same(source, net)):
            found.append(device)
    return found


def split(cell, net, devices, new, source):
    """Move the channel end of devices from net to a new net, joined back to net by a 0 V source.

    The source's positive side is net, so v(net) - v(new) is what it injects.
    """
    if any(_same(new, other) for device in cell.devices() for other in device.nets):
        raise NetlistError(f"net {new} already exists in {cell.name}")
    names = {device.name.lower() for device in devices}
    body = []
    moved = 0
    for line in cell.body:
        words = line.split()
        if words[0].lower() in names:
            for position in (1, 3):
                if _same(words[position], net):
                    words[position] = new
                    moved += 1
            line = " ".join(words)
        body.append(line)
    if moved != len(names):
        raise NetlistError(f"{moved} of {len(names)} devices had a channel end on {net}")
    body.append(f"{source} {net} {new} 0")
    return Cell(cell.name, cell.ports, body, cell.before, cell.after)


# XHIGH_PO TEMPERATURE VIEW
def tempco_line(line, res, temp):
    """An xhigh_po instance whose l, with .param tcview=1, gives the kit's tc1 and tc2 at temp (C) and res corner.

    ngspice drops the body's coefficients (its value depends on the voltage across it) but applies
    the heads' own, whose value is a constant. So only the body is scaled: l - 0.0592 um by the body factor.
    """
    device = netlist.instance(line, 0)
    if not XHIGH_PO.fullmatch(device.model):
        raise NetlistError(f"device {device.name} is a {device.model}, not an xhigh_po resistor")
    if not XHIGH_PO.fullmatch(device.model).group(1) and "w" not in device.params:
        raise NetlistError(f"device {device.name} is a {device.model} with no w")
    if "l" not in device.params:
        raise NetlistError(f"device {device.name} has no l")
    try:
        length = netlist.number(device.params["l"], f"device {device.name} l")
    except ValueError as error:
        raise NetlistError(str(error)) from None
    if length <= BODY_CUT:
        raise NetlistError(f"device {device.name}: l = {length:g} um leaves no body")
    body, _ = sky130.xhigh_po_factors(sky130.xhigh_po_sheet(res), temp)
    factor = (BODY_CUT + body * (length - BODY_CUT)) / length
    words = line.split()
    index = next(index for index, word in enumerate(words) if re.match(r"l=", word, re.I))
    words[index] = f"l={{{words[index][2:]}*(1+tcview*({factor - 1:.9g}))}}"
    return " ".join(words)


def tempco(cell, res, temp):
    """The cell with every xhigh_po instance rewritten by tempco_line, and how many there were."""
    body = []
    count = 0
    for number, line in enumerate(cell.body, 1):
        if line[0].lower() == "x" and XHIGH_PO.fullmatch(netlist.instance(line, number).model):
            line = tempco_line(line, res, temp)
            count += 1
        body.append(line)
    return Cell(cell.name, cell.ports, body, cell.before, cell.after), count
