"""Characterisation of what was laid out"""

import pytest

from exvalo import char, cli

# cells of the library that have a function, in cells/library.toml order
DEFAULT_CELLS = ["exvalo_inv_1", "exvalo_and2_1", "exvalo_xor2_1"]
MISSING = "exvalo_xor2_1"


def lay_out_all_but(build, missing):
    """Put a stand-in GDS for every default cell except the missing ones."""
    (build / "gds").mkdir(parents=True)
    for name in DEFAULT_CELLS:
        if name not in missing:
            (build / "gds" / f"{name}.gds").write_bytes(b"stand-in GDS")


def refuse_extraction(*arguments, **options):
    """Fail the test when signoff extract would start."""
    pytest.fail("signoff extract was started for a cell without a layout")


@pytest.fixture
def work_tree_run(monkeypatch, work_tree):
    """Run from the work tree, as make does."""
    monkeypatch.chdir(work_tree)


def test_default_cells_are_the_library_cells_with_a_function(work_tree_run):
    assert char.default_cells() == DEFAULT_CELLS


def test_missing_layout_fails_after_the_others(work_tree_run, tmp_path, monkeypatch):
    build = tmp_path / "build"
    lay_out_all_but(build, [MISSING])

    # record what would be characterised instead of running it
    characterised = []

    def record(names, *rest):
        characterised.extend(names)
        return [], {}

    monkeypatch.setattr(char, "characterise_built", record)
    lines = []

    print(f"exvalo char on the default cells without {MISSING}'s GDS", flush=True)
    with pytest.raises(char.LayoutMissing) as error:
        char.characterise(build=build, echo=lines.append)
    print("\n".join(lines), flush=True)
    assert characterised == [name for name in DEFAULT_CELLS if name != MISSING]
    assert error.value.names == [MISSING]
    assert any(line.startswith(f"exvalo char: {MISSING}: no layout") for line in lines), lines


def test_named_cell_without_layout_fails(work_tree_run, tmp_path, monkeypatch):
    monkeypatch.setattr(char, "extract", refuse_extraction)

    print(f"exvalo char {MISSING} with no GDS", flush=True)
    with pytest.raises(char.LayoutMissing, match=f"no layout for {MISSING}"):
        char.characterise([MISSING], build=tmp_path / "build")


def test_missing_layout_deletes_old_views(work_tree_run, tmp_path, monkeypatch):
    build = tmp_path / "build"
    monkeypatch.setattr(char, "extract", refuse_extraction)

    # leave views of an earlier run, the missing cell's among them
    old_views = [build / "lib" / "typ" / f"{MISSING}.lib", build / "verilog" / f"{MISSING}.v",
                 build / "extracted" / f"{MISSING}.spice"]
    for path in old_views:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("view of an earlier run\n")
    merged = build / "lib" / "exvalo_typ.lib"
    merged.write_text(f"library (exvalo_typ) {{ cell ({MISSING}) {{ }} }}\n")

    print(f"exvalo char {MISSING} at typ over the views of an earlier run", flush=True)
    with pytest.raises(char.LayoutMissing):
        char.characterise([MISSING], ["typ"], build=build)
    for path in old_views:
        assert not path.exists(), f"{path} of an earlier run is still in place"
    assert not merged.exists() or MISSING not in merged.read_text()


def test_command_exits_non_zero_and_names_the_cell(work_tree_run, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(char, "extract", refuse_extraction)

    print(f"exvalo char {MISSING} --build with no GDS", flush=True)
    status = cli.main(["char", MISSING, "--build", str(tmp_path / "build")])
    message = capsys.readouterr().err
    assert status != 0
    assert f"no layout for {MISSING}" in message
