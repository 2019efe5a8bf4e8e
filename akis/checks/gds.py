"""Reading one cell of a GDS for the layout checks."""

import pathlib

import klayout.db as kdb

GDS_HEADER = b"\x00\x06\x00\x02"       # first record of every GDSII stream


class InputError(Exception):
    """A file or cell name that a check cannot use."""


def read(gds_path, cell_name):
    """The layout and the named cell; InputError when the file is missing, garbled or lacks the cell."""
    path = pathlib.Path(gds_path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise InputError(f"{path}: not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        raise InputError(f"{path}: unreadable GDS ({reason})") from None
    if not layout.has_cell(cell_name):
        raise InputError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)
