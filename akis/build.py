"""Write every primitive's GDS and netlist: python3 -m akis.build OUTDIR [CELL ...]; --list names the cells."""

import pathlib
import sys

from akis.primitives import CELLS, build


def main(argv):
    if not argv:
        print("usage: python3 -m akis.build OUTDIR [CELL ...] | --list", file=sys.stderr)
        return 2
    if argv == ["--list"]:
        print("\n".join(CELLS))
        return 0
    out = pathlib.Path(argv[0])
    names = argv[1:] or CELLS
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"unknown cells: {' '.join(unknown)}", file=sys.stderr)
        return 2
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = build(name)
        cell.write(out / "gds" / f"{name}.gds", out / "spice" / f"{name}.spice")
        print(f"wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
