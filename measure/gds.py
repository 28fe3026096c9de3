# Layout file access

import klayout.db as db

from .waveform import MeasurementError


def open_cell(path, cell_name):
    """The layout read from a GDS file and its named cell."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: unreadable layout ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasurementError(f"{path}: no cell {cell_name}")
    return layout, cell
