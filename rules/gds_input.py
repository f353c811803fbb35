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


def read_layout(path):
    """Read one GDS file and its one top cell"""
    layout = read_gds(path)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"{path}: holds {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]
