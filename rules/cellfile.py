# GDS reading for the rule scripts

import os


class CheckError(Exception):
    pass


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def load_cell(db, path, cell_name):
    if not os.path.exists(path):
        raise CheckError(f"GDS file {path} does not exist")
    if not os.path.isfile(path):
        raise CheckError(f"GDS file {path} is not a regular file")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read GDS file {path} ({first_line(error)})")

    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"cell {cell_name} is not in GDS file {path}")
    return layout, cell
