from pathlib import Path

import klayout.db as db


def read_cell(path, cell_name, error):
    """Layout and named cell of a GDS file; a missing file, an unreadable one or a missing cell raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path}: unreadable GDS ({reason})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(f"{path}: no cell {cell_name}")
    return layout, cell
