"""Write xschem schematics and symbols from the SPICE subcircuits in xschem/source/.

The source of each block is one .subckt in the form that xschem writes: kit devices as X lines
(sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim) and instances of our own blocks. This script draws
it as an xschem schematic (every device on a grid, a net label on every terminal) and, for a
block that others instantiate, a box symbol. xschem then netlists the drawn schematic in the
build, and akis.netlist checks it device by device against the drawing.

    python3 -m akis.schematic xschem          rewrite every .sch and .sym from xschem/source
    python3 -m akis.schematic xschem --check  fail if a committed file differs from its source
"""

import re
import sys
from pathlib import Path

VERSION = "v {xschem version=3.4.7 file_version=1.2}"
MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
KIT = MOS | {"rppd", "cap_cmim"}
# terminal offsets of the kit symbols, in the order of the netlist line
PINS = {
    "sg13_hv_nmos": [(20, -30), (-20, 0), (20, 30), (20, 0)],    # d g s b
    "sg13_hv_pmos": [(20, 30), (-20, 0), (20, -30), (20, 0)],    # d g s b
    "rppd": [(0, -30), (0, 30)],                                 # 1 2, the body is an attribute
    "cap_cmim": [(0, -30), (0, 30)],                             # top plate first
}
DIRECTIONS = {"I": "ipin", "O": "opin", "B": "iopin"}
COLUMNS = 8
PITCH_X = 260
PITCH_Y = 280


class SchematicError(Exception):
    pass


class Block:
    def __init__(self, name, ports, directions, devices, notes):
        self.name = name
        self.ports = ports            # in .subckt order
        self.directions = directions  # port -> I, O or B
        self.devices = devices        # (instance, nets, model, parameters)
        self.notes = notes


def parse(path):
    """One block from a source file."""
    path = Path(path)
    if not path.exists():
        raise SchematicError(f"no source {path}")
    name = ports = None
    directions, devices, notes, ended = {}, [], [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path.name} line {number}"
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if name is not None or len(words) < 3:
                raise SchematicError(f"{where}: one .subckt with ports is expected")
            name, ports = words[1], words[2:]
        elif words[0] == "*.PININFO":
            for item in words[1:]:
                port, _, kind = item.partition(":")
                if kind not in DIRECTIONS:
                    raise SchematicError(f"{where}: direction of {port} is not I, O or B")
                directions[port] = kind
        elif line.startswith("*"):
            if not ended:
                notes.append(line.lstrip("* ").rstrip())
        elif words[0].lower() == ".ends":
            ended = True
        elif name is None or ended:
            raise SchematicError(f"{where}: a line outside the .subckt")
        elif words[0][0] not in "Xx":
            raise SchematicError(f"{where}: {words[0]} is not a subcircuit instance")
        else:
            nets = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            if not nets:
                raise SchematicError(f"{where}: {words[0]} has no model")
            model, nets = nets[-1], nets[:-1]
            if model in KIT:
                wanted = 3 if model in {"rppd"} else len(PINS[model])
                if len(nets) != wanted:
                    raise SchematicError(f"{where}: {model} takes {wanted} nets, {words[0]} has {len(nets)}")
            elif parameters:
                raise SchematicError(f"{where}: {words[0]} gives parameters to a block of ours")
            devices.append((words[0], nets, model, parameters))
    if name is None or not ended:
        raise SchematicError(f"{path.name}: no complete .subckt")
    missing = [port for port in ports if port not in directions]
    if missing or set(directions) - set(ports):
        raise SchematicError(f"{path.name}: *.PININFO must give each port once; missing {missing}")
    names = [device[0].upper() for device in devices]
    if len(set(names)) != len(names):
        raise SchematicError(f"{path.name}: an instance name is used twice")
    return Block(name, ports, directions, devices, notes)


def label(x, y, net, count, right):
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{count} lab={net}}}"


def instance_text(device, x, y, count, blocks):
    """The component line and its labels; count numbers the labels."""
    name, nets, model, parameters = device
    lines = []
    if model in MOS:
        values = dict(word.split("=", 1) for word in parameters)
        attributes = " ".join(f"{key}={values[key]}" for key in ("l", "w", "ng", "m") if key in values)
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name[1:]} {attributes} "
                     f"model={model} spiceprefix=X}}")
        pins = PINS[model]
    elif model == "rppd":
        values = dict(word.split("=", 1) for word in parameters)
        lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name[1:]} w={values['w']} l={values['l']} "
                     f"model=rppd body={nets[2]} spiceprefix=X b={values.get('b', '0')} m={values.get('m', '1')}}}")
        pins, nets = PINS["rppd"], nets[:2]
    elif model == "cap_cmim":
        values = dict(word.split("=", 1) for word in parameters)
        lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name[1:]} model=cap_cmim "
                     f"w={values['w']} l={values['l']} m={values.get('m', '1')} spiceprefix=X}}")
        pins = PINS["cap_cmim"]
    else:
        if model not in blocks:
            raise SchematicError(f"{name}: no source for block {model}")
        block = blocks[model]
        if len(nets) != len(block.ports):
            raise SchematicError(f"{name}: {model} has {len(block.ports)} ports, the instance {len(nets)} nets")
        lines.append(f"C {{{model}.sym}} {x} {y} 0 0 {{name={name}}}")
        pins = symbol_pins(block)
    for (dx, dy), net in zip(pins, nets):
        count += 1
        lines.append(label(x + dx, y + dy, net, count, dx >= 0))
    return lines, count


def symbol_pins(block):
    """Pin offsets of a block's symbol: inputs and supplies on the left, outputs on the right."""
    left = [port for port in block.ports if block.directions[port] != "O"]
    right = [port for port in block.ports if block.directions[port] == "O"]
    offsets = {}
    for index, port in enumerate(left):
        offsets[port] = (-100, index * 20)
    for index, port in enumerate(right):
        offsets[port] = (100, index * 20)
    return [offsets[port] for port in block.ports]


def schematic(block, blocks, source_name):
    lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    note = f"Generated by python3 -m akis.schematic from xschem/source/{source_name}; edit the source."
    lines.append(f"T {{{note}}} -200 -320 0 0 0.3 0.3 {{}}")
    if block.notes:
        text = "\n".join(block.notes).replace("{", "(").replace("}", ")")
        lines.append(f"T {{{text}}} 0 -280 0 0 0.2 0.2 {{}}")
    count = 0
    for index, device in enumerate(block.devices):
        x = (index % COLUMNS) * PITCH_X
        y = 200 + (index // COLUMNS) * PITCH_Y
        text, count = instance_text(device, x, y, count, blocks)
        lines += text
    for index, port in enumerate(block.ports):
        kind = DIRECTIONS[block.directions[port]]
        lines.append(f"C {{{kind}.sym}} -200 {-100 + index * 30} 0 0 {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


def symbol(block, source_name):
    pins = symbol_pins(block)
    rows = max(1, max(dy for _, dy in pins) // 20 + 1)
    height = rows * 20 + 20
    lines = [VERSION, "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"T {{generated by python3 -m akis.schematic from xschem/source/{source_name}}} -80 {height} 0 0 0.15 0.15 {{}}",
             f"L 4 -80 -20 80 -20 {{}}", f"L 4 80 -20 80 {height - 20} {{}}",
             f"L 4 80 {height - 20} -80 {height - 20} {{}}", f"L 4 -80 {height - 20} -80 -20 {{}}"]
    for port, (dx, dy) in zip(block.ports, pins):
        edge = -80 if dx < 0 else 80
        lines.append(f"L 4 {edge} {dy} {dx} {dy} {{}}")
        kind = {"I": "in", "O": "out", "B": "inout"}[block.directions[port]]
        lines.append(f"B 5 {dx - 2.5} {dy - 2.5} {dx + 2.5} {dy + 2.5} {{name={port} dir={kind}}}")
        anchor = (edge + 5, 0) if dx < 0 else (edge - 5, 1)
        lines.append(f"T {{{port}}} {anchor[0]} {dy - 6} 0 {anchor[1]} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -40 {height - 12} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} 40 -36 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def build(folder):
    """Every schematic and symbol text, by file name."""
    folder = Path(folder)
    sources = sorted((folder / "source").glob("*.cir"))
    if not sources:
        raise SchematicError(f"no sources in {folder / 'source'}")
    blocks, files = {}, {}
    for path in sources:
        block = parse(path)
        if block.name != path.stem:
            raise SchematicError(f"{path.name} holds .subckt {block.name}")
        blocks[block.name] = block
    used = {device[2] for block in blocks.values() for device in block.devices if device[2] not in KIT}
    for name, block in blocks.items():
        files[f"{name}.sch"] = schematic(block, blocks, f"{name}.cir")
        if name in used:
            files[f"{name}.sym"] = symbol(block, f"{name}.cir")
    return files


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0].startswith("-") or len(argv) > 2 or (len(argv) == 2 and argv[1] != "--check"):
        print("usage: python3 -m akis.schematic FOLDER [--check]", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        files = build(folder)
    except SchematicError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    stale = [name for name, text in files.items()
             if not (folder / name).exists() or (folder / name).read_text() != text]
    if len(argv) == 2:
        if stale:
            print("schematic: differs from its source: " + " ".join(stale), file=sys.stderr)
            return 1
        print(f"schematic: {len(files)} files match their sources")
        return 0
    for name in stale:
        (folder / name).write_text(files[name])
    print(f"schematic: wrote {len(stale)} of {len(files)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
