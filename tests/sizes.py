#!/usr/bin/env python3
"""View size check: every built view is under 50 KB and holds one top cell."""

import re
import sys
from pathlib import Path

import klayout.db as db

LIMIT_BYTES = 50_000


def top_cells(path):
    """Return the names of the top cells of one view."""
    if path.suffix == ".gds":
        layout = db.Layout()
        layout.read(str(path))
        return [cell.name for cell in layout.top_cells()]
    text = path.read_text()
    if path.suffix == ".spice":
        return re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if path.suffix == ".lef":
        return re.findall(r"^MACRO\s+(\S+)", text, re.MULTILINE)
    raise ValueError(f"unknown view type {path.suffix}")


def check(folders):
    """Check every file of each folder and return the failures."""
    failures = []
    for folder in map(Path, folders):
        files = sorted(p for p in folder.glob("*") if p.is_file()) if folder.is_dir() else []
        if not files:
            failures.append(f"{folder}: no views")
            continue
        for path in files:
            size = path.stat().st_size
            try:
                tops = top_cells(path)
            except Exception as error:
                failures.append(f"{path}: unreadable: {str(error).splitlines()[0]}")
                continue
            verdict = []
            if size >= LIMIT_BYTES:
                verdict.append(f"{size} bytes, limit under {LIMIT_BYTES}")
            if len(tops) != 1:
                verdict.append(f"{len(tops)} top cells {tops}")
            print(f"sizes: {path} {size} bytes, top {', '.join(tops) or 'none'}: {'fail' if verdict else 'pass'}")
            if verdict:
                failures.append(f"{path}: {'; '.join(verdict)}")
    return failures


def main():
    if len(sys.argv) < 2:
        print("usage: sizes.py FOLDER...", file=sys.stderr)
        return 2
    failures = check(sys.argv[1:])
    for failure in failures:
        print(f"sizes: FAIL {failure}")
    print(f"sizes: {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
