"""Device sizes from the sizing study"""

import tomllib
from pathlib import Path

from ..layout import template as cell_template
from ..layout.fold import finger_count

RATIOS = Path("studies/sizing/ratios.toml")

# output inverter of drive 1, as exvalo_inv_1
OUTPUT_INVERTER = {"n": 0.74, "p": 1.12}

# gate length of every device
LENGTH = 0.13


class SizingError(Exception):
    """A ratio table that cannot be read or lacks an entry."""


class Sizes:
    """The synthesiser's ratio table, W0 and the layout's folding limits."""

    def __init__(self, path=None, root="."):
        path = Path(root) / (path or RATIOS)
        if not path.is_file():
            raise SizingError(f"ratio table missing: {path}; run make study")
        try:
            with path.open("rb") as handle:
                data = tomllib.load(handle)
            self.w0 = {"n": float(data["inputs"]["w0_nmos"]), "p": float(data["inputs"]["w0_pmos"])}
            self.table = {kind: {int(n): float(value) for n, value in ratios.items()}
                          for kind, ratios in data["synthesis"].items() if kind in ("nmos", "pmos", "tg")}
        except (KeyError, ValueError, TypeError, tomllib.TOMLDecodeError) as error:
            raise SizingError(f"{path}: cannot read the [inputs] W0 and [synthesis] ratios: {error}") from None
        for kind in ("nmos", "pmos", "tg"):
            if kind not in self.table:
                raise SizingError(f"{path}: [synthesis] has no {kind} ratios")
        self.path = path

        # folding limits of the cell template
        values = cell_template.load()
        self.step = values["grid"]["step"]
        self.widest = {kind: cell_template.widest_finger(values, kind) for kind in ("n", "p")}

    def snap(self, width):
        """Round a width to the layout grid."""
        return round(round(width / self.step) * self.step, 6)

    def branch_width(self, kind, ratio, series):
        """Return the width of a device in a branch of the given series count."""
        ratios = self.table[ratio]
        if series not in ratios:
            raise SizingError(f"{self.path}: no {ratio} ratio for {series} devices in series "
                              f"(the table holds {', '.join(str(n) for n in sorted(ratios))})")
        return self.snap(self.w0[kind] * ratios[series])

    def internal_inverter(self, kind):
        """Return the width of an internal inverter's device, W0 of its type."""
        return self.snap(self.w0[kind])

    def fingers(self, kind, width):
        """Return the finger count that the layout generator folds a device into."""
        return finger_count(width, self.widest[kind], step=self.step)
