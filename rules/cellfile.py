# GDS reading for the rule scripts

import os
import sys

PASS_STATUS = 0
FAIL_STATUS = 1
ERROR_STATUS = 2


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


def run_check(report, path, cell_name, check, *inputs):
    """Run a rule's check on a cell, and return its exit status."""
    try:
        import klayout.db as db
    except ImportError as error:
        report(f"FAIL cannot check {path}: klayout module missing "
               f"from {sys.executable} ({first_line(error)})")
        return ERROR_STATUS

    # Turn every stop into one FAIL line
    try:
        status, message = check(db, path, cell_name, *inputs)
    except CheckError as error:
        report(f"FAIL {error}")
        return ERROR_STATUS
    except Exception as error:
        report(f"FAIL error while checking cell {cell_name} in {path} "
               f"({type(error).__name__}: {first_line(error)})")
        return ERROR_STATUS

    report(f"{'PASS' if status == PASS_STATUS else 'FAIL'} {message}")
    return status
