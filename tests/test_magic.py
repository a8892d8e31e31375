"""Magic runner tests"""

import multiprocessing

import klayout.db as db
import pytest

from exvalo.layout import magic
from exvalo.layout.geometry import Shape

NAME = "exvalo_inv_1"
OLD_GDS = b"GDS from an earlier run"


def prepare(layout, build):
    """Write a layout's script into build/ and return the GDS path."""
    build.mkdir(parents=True, exist_ok=True)
    magic.write_tcl(layout, build / f"{layout.name}.tcl")
    return build / "gds" / f"{layout.name}.gds"


def leave_old_gds(gds):
    """Put a stand-in GDS where the run writes its own."""
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.write_bytes(OLD_GDS)


def hide_magic(monkeypatch, tmp_path):
    """Leave only an empty folder on PATH."""
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))


def unset_pdk_root(monkeypatch, tmp_path):
    """Remove PDK_ROOT for this test."""
    monkeypatch.delenv("PDK_ROOT", raising=False)


def remove_script(monkeypatch, tmp_path):
    """Delete the script that prepare() wrote."""
    (tmp_path / "build" / f"{NAME}.tcl").unlink()


@pytest.fixture(scope="module")
def good_run(tmp_path_factory, layouts):
    """Run Magic once on the inverter and return the expected and returned GDS paths."""
    build = tmp_path_factory.mktemp("good") / "build"
    gds = prepare(layouts[NAME], build)
    return gds, magic.run(NAME, build)


@pytest.fixture(scope="module")
def failed_run(tmp_path_factory, make_layout):
    """Run Magic once on the inverter with a shape on an unknown layer, over an old GDS."""

    # add a shape on a layer that the kit lacks
    layout = make_layout(NAME)
    layout.shapes.append(Shape("nolayer", 0, 0, 100, 100, ""))

    # write the script and the old GDS
    build = tmp_path_factory.mktemp("failed") / "build"
    gds = prepare(layout, build)
    leave_old_gds(gds)

    # keep the error for the tests to judge; any other exception fails them
    try:
        magic.run(NAME, build)
    except magic.MagicError as error:
        return gds, error
    return gds, None


def test_good_run_writes_gds(good_run):
    expected, gds = good_run

    # check the file
    assert gds == expected
    assert gds.stat().st_size > 0

    # check the top cell
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == [NAME]


def test_missing_magic_fails(tmp_path, monkeypatch, layouts):
    prepare(layouts[NAME], tmp_path / "build")

    # run with an empty PATH
    hide_magic(monkeypatch, tmp_path)
    with pytest.raises(magic.MagicError, match="magic is not on PATH"):
        magic.run(NAME, tmp_path / "build")


def test_unset_pdk_root_fails(tmp_path, monkeypatch, layouts):
    prepare(layouts[NAME], tmp_path / "build")

    # run without PDK_ROOT
    unset_pdk_root(monkeypatch, tmp_path)
    with pytest.raises(magic.MagicError, match="PDK_ROOT is not set"):
        magic.run(NAME, tmp_path / "build")


def test_bad_layer_fails(failed_run):
    _, error = failed_run
    assert isinstance(error, magic.MagicError), "Magic accepted a script that paints an unknown layer"
    assert "nolayer" in str(error)


def test_failed_run_does_not_keep_old_gds(failed_run):
    gds, error = failed_run
    if error is None:
        pytest.fail("the run with an unknown layer passed")
    assert not gds.exists() or gds.read_bytes() != OLD_GDS


def test_failed_run_leaves_no_gds(failed_run):
    gds, error = failed_run

    # fail outright, not as the expected failure, if the run passed
    if error is None:
        pytest.fail("the run with an unknown layer passed")
    assert not gds.exists(), f"a failed run left {gds}"


@pytest.mark.parametrize("cause", [hide_magic, unset_pdk_root, remove_script],
                         ids=["magic-missing", "pdk-root-unset", "script-missing"])
def test_early_failure_deletes_old_gds(tmp_path, monkeypatch, layouts, cause):
    gds = prepare(layouts[NAME], tmp_path / "build")
    leave_old_gds(gds)

    # fail before Magic starts
    cause(monkeypatch, tmp_path)
    with pytest.raises(magic.MagicError):
        magic.run(NAME, tmp_path / "build")

    # check the old GDS is gone
    assert not gds.exists(), "the old GDS is still in place after a failed run"


def test_missing_rcfile_fails(tmp_path, monkeypatch, layouts):
    prepare(layouts[NAME], tmp_path / "build")

    # point PDK_ROOT at a folder without the kit
    empty = tmp_path / "nokit"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(magic.MagicError, match="rcfile is missing"):
        magic.run(NAME, tmp_path / "build")


def run_at_once(name, build, barrier, results):
    """Wait for the other process, run Magic on one cell and report the outcome."""
    barrier.wait()
    try:
        results.put((name, str(magic.run(name, build))))
    except magic.MagicError as error:
        results.put((name, f"MagicError: {error}"))


def test_two_cells_at_once_get_their_own_outputs(tmp_path, layouts):
    names = [NAME, "nand2"]
    build = tmp_path / "build"
    for name in names:
        prepare(layouts[name], build)

    # start both runs together, one process each
    print(f"running Magic on {' and '.join(names)} in two processes at once", flush=True)
    context = multiprocessing.get_context("fork")
    barrier = context.Barrier(len(names))
    results = context.Queue()
    workers = [context.Process(target=run_at_once, args=(name, build, barrier, results)) for name in names]
    for worker in workers:
        worker.start()
    outcomes = dict(results.get(timeout=600) for _ in workers)
    for worker in workers:
        worker.join()

    # check each cell's GDS, .mag, log and run folder
    for name in names:
        gds = build / "gds" / f"{name}.gds"
        assert outcomes[name] == str(gds), f"{name}: {outcomes[name]}"
        layout = db.Layout()
        layout.read(str(gds))
        assert [cell.name for cell in layout.top_cells()] == [name]
        assert (build / "mag" / f"{name}.mag").stat().st_size > 0
        assert magic.MARKER in (build / "mag" / f"{name}.magic.log").read_text()
        assert (build / "run" / name).is_dir()
        print(f"{name}: {gds.stat().st_size} bytes of GDS, top cell {name}", flush=True)

    # nothing of one cell landed in the other's place
    assert sorted(path.name for path in (build / "gds").iterdir()) == sorted(f"{name}.gds" for name in names)
    assert sorted(path.name for path in (build / "mag").glob("*.mag")) == sorted(f"{name}.mag" for name in names)
