"""Kit simulation set-up"""

import os
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

# process names of the specification, as sections of the kit's MOS corner library
PROCESS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class SpiceError(Exception):
    """A corner or simulator set-up that cannot be used, with the reason."""


@dataclass(frozen=True)
class Corner:
    """One corner of the specification."""
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        """Return the section of the kit's MOS corner library."""
        try:
            return PROCESS_SECTIONS[self.process]
        except KeyError:
            raise SpiceError(f"corner {self.name}: unknown process {self.process!r}") from None


def read_corners(path, names):
    """Read the named corners from the specification's limits file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"specification missing: {path}")
    with path.open("rb") as handle:
        entries = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    corners = []
    for name in names:
        if name not in entries:
            raise SpiceError(f"corner {name} missing from {path}")
        entry = entries[name]
        try:
            corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as missing:
            raise SpiceError(f"corner {name} of {path} has no {missing.args[0]}") from None
    return corners


def spice_folder(folder):
    """Put the kit's .spiceinit into a run folder and return ngspice's environment."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"the kit's .spiceinit is missing: {spiceinit}")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")

    # find the models and OSDI libraries through PDK
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")

    # ngspice keeps its command history in HOME, so it gets the run folder
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
