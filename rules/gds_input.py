# GDS input of the own checks

import klayout.db as db


class CheckError(Exception):
    """An input that a check cannot read, which fails the check"""


def read_gds(path, missing="no such file"):
    """Read one GDS file, or raise CheckError with one line that says why not"""
    if not path.is_file():
        raise CheckError(f"{path}: {missing}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].replace(f": {path}", "").removesuffix(" in Layout.read") or "unknown reason"
        raise CheckError(f"{path}: not a readable GDS ({reason})")
    return layout
