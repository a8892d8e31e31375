"""Cell list"""

import tomllib
from pathlib import Path

LIBRARY = "cells/library.toml"
ROLES = ("logic", "tap", "fill", "tie")


class LibraryError(Exception):
    """A cell list that cannot be read."""


def read(root="."):
    """Read cells/library.toml and return its cells by name."""
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise LibraryError(f"cell list missing: {path}")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    cells = {}
    for entry in data.get("cell", []):
        name = entry.get("name")
        if not name:
            raise LibraryError(f"{path}: a cell entry has no name")
        if name in cells:
            raise LibraryError(f"{path}: cell {name} is listed twice")
        if entry.get("role", "logic") not in ROLES:
            raise LibraryError(f"{path}: cell {name} has an unknown role {entry.get('role')!r}")
        cells[name] = entry
    return cells
