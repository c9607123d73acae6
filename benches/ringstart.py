import re
from dataclasses import dataclass

from loopdeck import SimulationFailed, instance

# RING START STATE

RING_NODES = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]


def plates(core):
    """{plate net: (ring node, band bit)} for the band capacitors inside the ring."""
    ports, body = core.cells["ring"]
    caps, switches = {}, {}
    for line in body:
        name, nodes, cell = instance(line)
        if "cap_mim" in cell:
            caps[nodes[1]] = nodes[0]
        elif "nfet" in cell and nodes[1] in ports and re.fullmatch(r"b\d", nodes[1]):
            switches[nodes[0]] = int(nodes[1][1:])
    return {plate: (node, switches[plate]) for plate, node in caps.items() if plate in switches and node in RING_NODES}


@dataclass
class Plates:
    ratio: float = 0.93                       # plate swing over ring-node swing
    offset: float = 0.0                       # plate less ratio x node, settled


def ring_start_ic(core, band, vreg, plate_fit, ring_path, ring_instance):
    """The ring held just before n0 rises, with every open band plate where the running ring leaves
    it. A plate starts where ratio x node + offset puts it, because an open plate that starts away
    from that level creeps back through its switch junction over microseconds."""
    ring = core.nets("ring") if ring_path else {node: node for node in RING_NODES}
    values = {f"v({ring_path}{ring[node]})": (0.0 if node.startswith("p") else vreg) for node in RING_NODES}
    for plate, (node, bit) in plates(core).items():
        if not (band >> bit) & 1:
            level = 0.0 if node.startswith("p") else vreg
            values[f"v({ring_path}{ring_instance}.{plate})"] = plate_fit.ratio * level + plate_fit.offset
    terms = [f"{name}={value:.5f}" for name, value in values.items()]
    return [".ic " + " ".join(terms[index:index + 8]) for index in range(0, len(terms), 8)]


def output_buffers(core):
    """{ring node: (outbuf instance, output net)} of the top."""
    ring = {net: node for node, net in core.nets("ring").items()}
    ports = core.cell_ports["outbuf"]
    found = {}
    for name, (nodes, cell) in core.instances.items():
        if cell == "outbuf":
            pins = dict(zip(ports, nodes))
            if pins["in"] not in ring:
                raise SimulationFailed(f"{name} does not buffer a ring node")
            found[ring[pins["in"]]] = (name, pins["out"])
    return found


@dataclass
class Snapshot:
    """Every ring, output buffer and regulator node at the end of a settled oscillator run, when
    that was and at which vctrl."""
    time: float
    values: dict
    vctrl: float

    def shift(self, step):
        """Move the nodes that `step` names by its volts."""
        for key, volts in step.items():
            if key in self.values:
                self.values[key] += volts

    def ic(self, core, path):
        ring = core.nets("ring")
        ldo = core.nets("ldo")
        ring_instance, ldo_instance = core.find("ring"), core.find("ldo")
        buffers = output_buffers(core)
        terms = []
        for (kind, node), value in self.values.items():
            if kind == "ring_port":
                name = f"{path}{ring[node]}"
            elif kind == "ring":
                name = f"{path}{ring_instance}.{node}"
            elif kind == "ldo":
                name = f"{path}{ldo_instance}.{node}"
            elif kind in ("outbuf", "outbuf_out"):
                ring_node, _, inner = node.partition(".")
                if ring_node not in buffers:
                    raise SimulationFailed(f"the top has no output buffer on {ring_node}")
                instance_name, output = buffers[ring_node]
                name = f"{path}{instance_name}.{inner}" if kind == "outbuf" else f"{path}{output}"
            else:
                name = f"{path}{ldo['vreg']}"
            terms.append(f"v({name})={value:.6f}")
        return [".ic " + " ".join(terms[index:index + 6]) for index in range(0, len(terms), 6)]
