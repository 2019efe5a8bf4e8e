"""Write every primitive's GDS and netlist: python3 -m akis.build OUTDIR [CELL ...]."""

import pathlib
import sys

from akis.primitives import BUILDERS


def main(argv):
    if not argv:
        print("usage: python3 -m akis.build OUTDIR [CELL ...]", file=sys.stderr)
        return 2
    out = pathlib.Path(argv[0])
    names = argv[1:] or list(BUILDERS)
    unknown = [name for name in names if name not in BUILDERS]
    if unknown:
        print(f"unknown cells: {' '.join(unknown)}", file=sys.stderr)
        return 2
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = BUILDERS[name]()
        cell.write(out / "gds" / f"{name}.gds", out / "spice" / f"{name}.spice")
        print(f"wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
