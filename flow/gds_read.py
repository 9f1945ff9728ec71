# gds_read.py -- the layout of a GDS file and its top cell, for the KLayout Python checks of flow/
# (guardring.py, gap.py; each imports it from its own folder).
import sys

import klayout.db as db


def load_top(path, top=None):
    """(layout, top cell) of the GDS at PATH (TOP: that cell, else the file's top cell); None after
    one 'error:' line on stderr when the file cannot be read or has no such cell."""
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # noqa: BLE001
        print(f"error: cannot read {path}: {e}", file=sys.stderr)
        return None
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        print(f"error: no top cell {top} in {path}", file=sys.stderr)
        return None
    return ly, cell
