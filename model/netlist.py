import re
from dataclasses import dataclass

KIT_PREFIX = "sky130_fd_pr__"


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str          # hierarchical instance name
    model: str
    nets: list         # in the kit subcircuit's pin order
    params: str

    @property
    def kind(self):
        if "fet" in self.model:
            return "pfet" if "pfet" in self.model else "nfet"
        if "__res" in self.model:
            return "res"
        if "__cap" in self.model:
            return "cap"
        return "other"


# READER

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(text):
    """Subcircuit name to (ports, element lines), lower case."""
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None and not words[0].startswith("."):
            subcircuits[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subcircuits


def _split_instance(line):
    # Parameters may hold spaces inside braces or quotes, so split at the first name=value word.
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise NetlistError(f"instance with no model: {line}")
    return words[0], words[1:first - 1], words[first - 1], " ".join(words[first:])


def flatten(subcircuits, cell):
    """Kit devices of a cell with every level below it expanded, nets named in the cell."""
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell}")
    devices = []

    def expand(name, mapping, prefix):
        ports, lines = subcircuits[name]
        for line in lines:
            if not line.startswith("x"):
                continue
            instance, nets, model, params = _split_instance(line)
            mapped = [mapping.get(net, net if net in ("0", "gnd") else prefix + net) for net in nets]
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(mapped):
                    raise NetlistError(f"{prefix}{instance}: {len(mapped)} nets on {model}'s {len(inner_ports)} ports")
                expand(model, dict(zip(inner_ports, mapped)), f"{prefix}{instance}.")
            elif model.startswith(KIT_PREFIX):
                devices.append(Device(prefix + instance, model, mapped, params))
            else:
                raise NetlistError(f"{prefix}{instance}: {model} is neither a cell nor a kit device")

    ports = subcircuits[cell][0]
    expand(cell, {port: port for port in ports}, "")
    return devices


# GROUPS OF MATCHED PARTS

def _single_net(values, what):
    values = set(values)
    if len(values) != 1:
        raise NetlistError(f"{what}: expected one net, found {sorted(values)}")
    return values.pop()


def _two_terminal(devices, kind, a, b):
    return [device for device in devices if device.kind == kind and set(device.nets[:2]) == {a, b}]


def _need(group, what):
    if not group:
        raise NetlistError(f"no {what} found")
    return group


def core_groups(devices):
    """Main and bias devices, their passives and the switch pairs of lunmix_core, by connection."""
    nfets = [device for device in devices if device.kind == "nfet"]
    groups = {}
    for side, source in (("p", "sp"), ("n", "sn")):
        main = _need([device for device in nfets if source in (device.nets[0], device.nets[2])],
                     f"main device with source {source}")
        drain = _single_net([device.nets[2] if device.nets[0] == source else device.nets[0] for device in main],
                            f"drain of the main device on {source}")
        gate = _single_net([device.nets[1] for device in main], f"gate of the main device on {source}")
        groups[f"main_{side}"] = (main, {"drain": drain, "gate": gate, "source": source})
    for side in ("p", "n"):
        gate = groups[f"main_{side}"][1]["gate"]
        other = groups["main_n" if side == "p" else "main_p"][1]["gate"]
        bias = []
        for device in nfets:
            if "nb" not in (device.nets[0], device.nets[2]):
                continue
            coupled = [cap for cap in devices if cap.kind == "cap" and device.nets[1] in cap.nets[:2]]
            faces = {net for cap in coupled for net in cap.nets[:2]} - {device.nets[1]}
            if gate in faces and other not in faces:
                bias.append(device)
        bias = _need(bias, f"bias device coupled to {gate}")
        bias_gate = _single_net([device.nets[1] for device in bias], f"gate of the bias device on side {side}")
        rf = "rfp" if side == "p" else "rfn"
        groups[f"bias_{side}"] = (bias, {"gate": bias_gate})
        groups[f"cin_{side}"] = (_need(_two_terminal(devices, "cap", rf, gate), f"Cin on {rf}"), {})
        groups[f"cb_{side}"] = (_need(_two_terminal(devices, "cap", gate, bias_gate), f"Cb on {gate}"), {})
        groups[f"re_{side}"] = (_need(_two_terminal(devices, "res", "nr", gate), f"R_E on {gate}"), {})
        groups[f"rb_{side}"] = (_need(_two_terminal(devices, "res", "nr", bias_gate), f"R_B on {bias_gate}"), {})
    for side in ("p", "n"):
        tail = groups[f"main_{side}"][1]["drain"]
        pair = {}
        for device in nfets:
            if device.nets[1] not in ("lop", "lon") or tail not in (device.nets[0], device.nets[2]):
                continue
            pair.setdefault(device.nets[1], []).append(device)
        if set(pair) != {"lop", "lon"}:
            raise NetlistError(f"switch pair on {tail} lacks a phase: {sorted(pair)}")
        groups[f"switch_{side}_lop"] = (pair["lop"], {"tail": tail})
        groups[f"switch_{side}_lon"] = (pair["lon"], {"tail": tail})
    return groups


def load_groups(devices):
    """R_L and the bleed of each side."""
    groups = {}
    for side, out in (("p", "ifp"), ("n", "ifn")):
        groups[f"rl_{side}"] = (_need(_two_terminal(devices, "res", "vdd", out), f"R_L on {out}"), {})
        bleed = [device for device in devices if device.kind == "pfet" and device.nets[0] == out
                 and device.nets[2] == "vdd"]
        groups[f"bleed_{side}"] = (_need(bleed, f"bleed on {out}"), {})
    return groups


def lobuf_groups(devices):
    """The replica inverter (gate on drain) and the input inverter behind each coupling capacitor."""
    mos = [device for device in devices if device.kind in ("nfet", "pfet")]
    groups = {"replica": (_need([device for device in mos if device.nets[0] == device.nets[1]], "replica"), {})}
    for side, pin in (("p", "loinp"), ("n", "loinn")):
        coupled = [cap for cap in devices if cap.kind == "cap" and pin in cap.nets[:2]]
        gates = {net for cap in coupled for net in cap.nets[:2]} - {pin}
        gate = _single_net(gates, f"coupled side of the capacitor on {pin}")
        inverter = _need([device for device in mos if device.nets[1] == gate], f"input inverter on {gate}")
        kinds = sorted({device.kind for device in inverter})
        if kinds != ["nfet", "pfet"]:
            raise NetlistError(f"input inverter on {gate} is not complementary: {kinds}")
        output = _single_net([device.nets[0] for device in inverter], f"output of the input inverter on {gate}")
        groups[f"inverter_{side}"] = (inverter, {"gate": gate, "output": output})
    return groups


def drawn_width(devices):
    """Total drawn width (um) of a group of MOS fingers, from each instance's w."""
    total = 0.0
    for device in devices:
        match = re.search(r"\bw=([0-9.eE+-]+)", device.params)
        if not match:
            raise NetlistError(f"{device.name}: no w in {device.params!r}")
        total += float(match.group(1))
    return total


def bias_ratio(groups):
    """Main device width over its bias device's, the same on both sides."""
    ratios = [drawn_width(groups[f"main_{side}"][0]) / drawn_width(groups[f"bias_{side}"][0]) for side in ("p", "n")]
    if abs(ratios[0] / ratios[1] - 1) > 1e-6:
        raise NetlistError(f"main to bias width ratio differs between sides: {ratios[0]:.4f} and {ratios[1]:.4f}")
    return ratios[0]



# GATE OFFSET

def offset_gates(text, cell, devices, name, volts):
    """The netlist with each device's gate behind a series source, so the device sees its gate net
    less volts. devices come from flatten(read_subcircuits(text), cell) and share one gate net."""
    subcircuits = read_subcircuits(text)
    gate = _single_net([device.nets[1] for device in devices], "gate of the offset devices")
    targets = {}
    for device in devices:
        *path, instance = device.name.split(".")
        owner = cell
        for step in path:
            line = next((line for line in subcircuits[owner][1] if line.split()[0] == step), None)
            if line is None:
                raise NetlistError(f"{device.name}: no instance {step} in {owner}")
            owner = _split_instance(line)[2]
        targets.setdefault(owner, set()).add(instance)

    # the gate net as the owning subcircuit names it
    lines, owner, found, placed = [], None, 0, set()
    for line in _logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            owner = words[1]
        elif words[0] == ".ends":
            owner = None
        if owner in targets and words[0] in targets[owner]:
            instance, nets, model, params = _split_instance(line)
            local = nets[1]
            nets[1] = f"{local}_{name}"
            line = " ".join([instance, *nets, model, params])
            found += 1
            if owner not in placed:
                lines.append(f"v{name} {local} {local}_{name} dc {float(volts):.9g}")
                placed.add(owner)
        lines.append(line)
    if found != len(devices):
        raise NetlistError(f"offset on {gate}: {found} of {len(devices)} device lines found")
    return "\n".join(lines) + "\n"
