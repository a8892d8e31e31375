"""Sizing study plot"""

import argparse
import csv
import io
import sys
import tomllib
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]

# one panel per stack type and output edge
PANELS = [("nmos", "fall", "nMOS, output falls"), ("pmos", "rise", "pMOS, output rises"),
          ("tg", "fall", "transmission gate, falls"), ("tg", "rise", "transmission gate, rises")]


class PlotError(Exception):
    """A sweep or table that cannot be drawn."""


def read_sweep(path):
    """Read the sweep's rows, keyed by corner, kind, edge and depth."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"sweep missing: {path}")
    curves = {}
    with open(path) as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for number, row in enumerate(rows, 2):
            try:
                key = (row["corner"], row["kind"], row["edge"], int(row["depth"]))
                width = float(row["width_nmos"] if row["kind"] in ("nmos", "tg") else row["width_pmos"])
                point = (float(row["ratio"]), width, float(row["delay_ps"]))
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: row {number} does not read: {row}") from None
            curves.setdefault(key, []).append(point)
    if not curves:
        raise PlotError(f"{path}: no rows")
    return curves


def draw(curves, ratios, out):
    """Draw delay against width, one line per depth, and the reference delay."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker
    from PIL import Image, PngImagePlugin

    # one row of panels per corner
    corners = list(ratios["corner"])
    figure, axes = pyplot.subplots(len(corners), len(PANELS), figsize=(11, 2.6 * len(corners)),
                                   sharex="col", squeeze=False)
    for row, corner in enumerate(corners):
        for column, (kind, edge, title) in enumerate(PANELS):
            axis = axes[row][column]
            reference = None
            for depth in ratios["inputs"]["depths"]:
                points = sorted(curves.get((corner, kind, edge, depth), []))
                if not points:
                    raise PlotError(f"no sweep for {kind} {edge} n = {depth} at {corner}")
                axis.plot([p[1] for p in points], [p[2] for p in points], marker="o", markersize=3,
                          label=f"n = {depth}")
                if depth == 1:
                    reference = next(p[2] for p in points if p[0] == 1.0)

            # reference delay and the widths found
            axis.axhline(reference, color="grey", linestyle="--", linewidth=0.8)
            w0 = ratios["inputs"]["w0_pmos" if kind == "pmos" else "w0_nmos"]
            found = ratios["ratio"][corner][kind]
            axis.plot([w0 * found[str(depth)] for depth in ratios["inputs"]["depths"] if str(depth) in found],
                      [reference for depth in ratios["inputs"]["depths"] if str(depth) in found],
                      linestyle="none", marker="x", color="black")
            axis.set_xscale("log")
            axis.set_yscale("log")
            for scale in (axis.xaxis, axis.yaxis):
                scale.set_major_formatter(ticker.FormatStrFormatter("%g"))
                scale.set_minor_formatter(ticker.NullFormatter())
            axis.set_xticks([0.25, 0.5, 1, 2, 4])
            axis.set_yticks([20, 50, 100, 200, 500])
            axis.grid(True, which="both", linewidth=0.3)
            if row == 0:
                axis.set_title(title, fontsize=9)
            if row == len(corners) - 1:
                axis.set_xlabel("nMOS width (um)" if kind != "pmos" else "pMOS width (um)", fontsize=8)
            if column == 0:
                axis.set_ylabel(f"{corner}: delay (ps)", fontsize=8)
            axis.tick_params(labelsize=7)
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()

    # reduce to 64 colours, which keeps the committed file near 30 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=72)
    pyplot.close(figure)
    buffer.seek(0)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "studies/sizing/plot.py")
    Image.open(buffer).convert("RGB").quantize(64).save(out, optimize=True, pnginfo=text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the sizing study's delays against width.")
    parser.add_argument("--sweep", default=STUDY / "sweep.csv")
    parser.add_argument("--ratios", default=STUDY / "ratios.toml")
    parser.add_argument("--out", default=ROOT / "doc" / "sizing_delay.png")
    arguments = parser.parse_args(argv)

    # read both tables and draw
    try:
        curves = read_sweep(arguments.sweep)
        if not Path(arguments.ratios).is_file():
            raise PlotError(f"ratio table missing: {arguments.ratios}")
        with open(arguments.ratios, "rb") as handle:
            ratios = tomllib.load(handle)
        draw(curves, ratios, arguments.out)
    except (PlotError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"plot: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"plot: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
