"""Cell layout generator"""

from pathlib import Path

from .. import library
from . import lef, magic, psd, template
from .cell import build, build_tap


def lay_out(name, root=".", folder="cells", build_dir="build"):
    """Lay out one cell from FOLDER/NAME/NAME.spice into build/.

    Writes build/NAME.tcl, build/mag/NAME.mag, build/gds/NAME.gds,
    build/lef/NAME.lef and build/lef/SITE.lef.
    """
    root = Path(root)
    build_path = root / build_dir
    values = template.load()
    cells = library.read(root)
    entry = cells.get(name, {})
    netlist = root / folder / name / f"{name}.spice"

    # delete the old outputs first, so that a failed layout leaves none behind
    for stale in (build_path / f"{name}.tcl", build_path / "mag" / f"{name}.mag",
                  build_path / "gds" / f"{name}.gds", build_path / "lef" / f"{name}.lef"):
        stale.unlink(missing_ok=True)

    # draw
    print(f"exvalo layout: {name} from {netlist}", flush=True)
    if entry.get("role") == "tap":
        layout = build_tap(netlist, values)
    else:
        layout = build(netlist, values, entry.get("functions"))
    print(f"exvalo layout: {name} is {layout.width} um wide, "
          f"{round(layout.width / values['site']['width'])} sites", flush=True)

    # paint in Magic, then add the pSD band
    for sub in ("mag", "gds", "lef"):
        (build_path / sub).mkdir(parents=True, exist_ok=True)
    magic.write_tcl(layout, build_path / f"{name}.tcl")
    gds = magic.run(name, build_path)
    psd.add_band(gds, values, layout.width)

    # abstracts
    lef.write_macro(layout, build_path / "lef" / f"{name}.lef", values["site"]["name"])
    lef.write_site(values, build_path / "lef" / f"{values['site']['name']}.lef")
    print(f"exvalo layout: {name} written to {gds}", flush=True)
    return layout
