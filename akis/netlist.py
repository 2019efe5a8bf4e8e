"""Check of a netlist that xschem wrote from xschem/: every drawn device present, only kit devices."""

import re
import sys
from pathlib import Path

KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}
NOT_DEVICES = {"lab_pin.sym", "lab_wire.sym", "ipin.sym", "opin.sym", "iopin.sym", "noconn.sym", "title.sym"}


class NetlistError(Exception):
    pass


def drawn(folder, cell):
    """Devices and subcircuit instances drawn in one schematic, by instance name."""
    path = Path(folder) / f"{cell}.sch"
    if not path.exists():
        raise NetlistError(f"no schematic {path}")
    names = {}
    for line in path.read_text().splitlines():
        match = re.match(r"C \{([^}]+)\} \S+ \S+ \S+ \S+ \{(.*)", line)
        if not match or Path(match.group(1)).name in NOT_DEVICES:
            continue
        name = re.search(r"\bname=([^\s}]+)", match.group(2))
        if not name:
            raise NetlistError(f"{path}: an instance of {match.group(1)} has no name")
        names[name.group(1).upper()] = Path(match.group(1)).stem
    return names


def subcircuits(text):
    """Instance lines of each subcircuit in a netlist, by subcircuit name."""
    blocks, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"line {number}: a .subckt inside another or without a name")
            current = words[1]
            blocks[current] = []
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"line {number}: an element outside any subcircuit: {line}")
        else:
            blocks[current].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return blocks


def check(netlist, top, folder="xschem"):
    path = Path(netlist)
    if not path.exists():
        raise NetlistError(f"no netlist {path}")
    blocks = subcircuits(path.read_text())
    if top not in blocks:
        raise NetlistError(f"{path} holds no .subckt {top}")
    for cell, lines in blocks.items():
        expected = drawn(folder, cell)
        found = {}
        for words in lines:
            name = words[0].upper()
            if name[0] != "X":
                raise NetlistError(f"{cell}: {words[0]} is an ideal element")
            model = next((word for word in words[1:] if "=" not in word and (word in KIT_DEVICES or word in blocks)), None)
            if model is None:
                raise NetlistError(f"{cell}: {words[0]} is neither a kit device nor a subcircuit of ours")
            found[name] = model
        missing = sorted(set("X" + name if name[0] != "X" else name for name in expected) - set(found))
        if missing or len(found) != len(expected):
            raise NetlistError(f"{cell}: drawn {len(expected)} devices, netlisted {len(found)}; missing {missing}")
    return blocks


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m akis.netlist NETLIST TOP", file=sys.stderr)
        return 2
    try:
        blocks = check(argv[0], argv[1])
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    print(f"netlist {argv[0]}: " + ", ".join(f"{cell} {len(lines)} devices" for cell, lines in blocks.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
