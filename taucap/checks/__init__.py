"""Own layout checks for what the sign-off command does not judge."""
from pathlib import Path

import klayout.db as db


class CheckError(RuntimeError):
    """The check could not judge its input."""


def read_layout(path):
    """The layout of one GDS file and its only top cell; raises CheckError when it cannot."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]
