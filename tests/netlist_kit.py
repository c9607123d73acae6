"""What each block netlist in spice/ is built from.

The specification asks that no ideal element stands in or between the IP's analog blocks and that
their resistors and capacitors are the kit's where it has them. A block may therefore hold only:
instances of a kit device (a sky130_fd_pr subcircuit of the combined model library), of a kit
standard cell (sky130_fd_sc_hd) or of a subcircuit of the project, each with as many nodes as that
subcircuit has ports, and capacitors named cw*, the estimated wire loads of a schematic.
"""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from loopdeck import instance, spice_lines, subcircuits  # noqa: E402

KIT_DEVICES = "sky130A/libs.tech/combined"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WIRE_LOAD = re.compile(r"(?i)^cw\S*$")
VALUE = re.compile(r"(?i)^[0-9.]+(e[-+]?[0-9]+)?(f|p|n|u|m)?$")


def kit_subcircuits(pdk_root=None):
    """{name: port count} of the kit's devices and standard cells, names lowercased."""
    root = pathlib.Path(pdk_root or os.environ["PDK_ROOT"])
    found = {}
    files = sorted(path for path in (root / KIT_DEVICES).rglob("*") if path.is_file())
    for path in files:
        text = path.read_text(errors="replace")
        if ".subckt" not in text.lower():
            continue
        for name, (ports, _) in subcircuits(text).items():
            if name.lower().startswith("sky130_fd_pr__"):
                found[name.lower()] = len(ports)
    devices = len(found)
    for name, (ports, _) in subcircuits((root / KIT_CELLS).read_text()).items():
        found[name.lower()] = len(ports)
    if devices == 0 or len(found) == devices:
        raise FileNotFoundError(f"no kit devices or standard cells under {root}")
    return found


def project_subcircuits(folder=ROOT / "spice"):
    """{name: port count} of every subcircuit in the project's block netlists, names lowercased."""
    found = {}
    for path in sorted(folder.glob("*.sp")):
        for name, (ports, _) in subcircuits(path.read_text()).items():
            found[name.lower()] = len(ports)
    return found


def foreign_elements(text, known):
    """Statements of a netlist that are not a kit device, a kit cell, a project subcircuit or a
    wire load, each as 'statement: reason'. `known` maps subcircuit names to port counts."""
    found = []
    inside = False
    for line in spice_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if head.startswith("."):
            found.append(f"{line}: a control line in a block netlist")
            continue
        if not inside:
            found.append(f"{line}: outside any subcircuit")
            continue
        if head.startswith("x"):
            _, nodes, cell = instance(line)
            ports = known.get(cell.lower())
            if ports is None:
                found.append(f"{line}: {cell} is neither the kit's nor the project's")
            elif ports != len(nodes):
                found.append(f"{line}: {len(nodes)} nodes where {cell} has {ports} ports")
            continue
        if head.startswith("c") and WIRE_LOAD.match(words[0]):
            if len(words) == 4 and VALUE.match(words[3]):
                continue
            found.append(f"{line}: a wire load is two nodes and a value")
            continue
        found.append(f"{line}: an ideal element, not a kit device")
    return found
