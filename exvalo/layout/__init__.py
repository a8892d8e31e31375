"""Cell layout generator"""

import time
from pathlib import Path

from .. import library
from . import lef, magic, psd, template
from .cell import build, build_tap


def lay_out(name, root=".", folder="cells", build_dir="build", passes=None):
    """Lay out one cell from FOLDER/NAME/NAME.spice into build/.

    Writes build/NAME.tcl, build/mag/NAME.mag, build/gds/NAME.gds,
    build/lef/NAME.lef and build/lef/SITE.lef. Magic runs in
    build/run/NAME/. passes caps the router's passes, and None leaves the
    router's own count. The tap has no routing and ignores it.
    """
    root = Path(root)
    build_path = root / build_dir
    values = template.load()
    cells = library.read(root)
    entry = cells.get(name, {})
    netlist = root / folder / name / f"{name}.spice"
    script = build_path / f"{name}.tcl"
    outputs = (build_path / "mag" / f"{name}.mag", build_path / "gds" / f"{name}.gds",
               build_path / "lef" / f"{name}.lef")

    # delete the old outputs first, so that a failed layout leaves none behind
    for stale in (script, *outputs):
        stale.unlink(missing_ok=True)

    # draw
    tap = entry.get("role") == "tap"
    limit = "" if passes is None or tap else f", routing passes capped at {passes}"
    print(f"exvalo layout: {name} from {netlist}{limit}", flush=True)
    started = time.process_time()
    if tap:
        layout = build_tap(netlist, values)
    else:
        layout = build(netlist, values, entry.get("functions"), passes=passes)
    print(f"exvalo layout: {name} is {layout.width} um wide, "
          f"{round(layout.width / values['site']['width'])} sites", flush=True)
    if layout.graph:
        print(f"exvalo layout: {name} routed in {layout.passes} passes on a graph of {layout.graph}, "
              f"{time.process_time() - started:.1f} s of this process's processor time to draw and route",
              flush=True)

    # Delete the .mag, GDS and LEF again when a later step fails or the run
    # is stopped, so that a GDS without its pSD band or LEF is never left.
    try:
        # paint in Magic, then add the pSD band
        for sub in ("mag", "gds", "lef"):
            (build_path / sub).mkdir(parents=True, exist_ok=True)
        magic.write_tcl(layout, script)
        gds = magic.run(name, build_path)
        psd.add_band(gds, values, layout.width)

        # abstracts
        lef.write_macro(layout, build_path / "lef" / f"{name}.lef", values["site"]["name"])
        lef.write_site(values, build_path / "lef" / f"{values['site']['name']}.lef")
    except BaseException:
        for output in outputs:
            output.unlink(missing_ok=True)
        raise
    print(f"exvalo layout: {name} written to {gds}", flush=True)
    return layout
