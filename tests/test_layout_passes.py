"""Routing passes of one layout"""

import pytest

from exvalo import cli, layout
from exvalo.layout.cell import LayoutError


class Recorder:
    """Stand-in for build and build_tap that records its call and stops the layout."""

    def __init__(self):
        self.calls = []

    def __call__(self, *arguments, **options):
        self.calls.append((arguments, options))
        raise LayoutError("stopped by the test after drawing")


@pytest.fixture
def builders(monkeypatch):
    """Replace build and build_tap in the layout package; return both recorders."""
    cell, tap = Recorder(), Recorder()
    monkeypatch.setattr(layout, "build", cell)
    monkeypatch.setattr(layout, "build_tap", tap)
    return cell, tap


@pytest.mark.parametrize("name, passes, builder, options", [
    ("exvalo_inv_1", 3, "cell", {"passes": 3}),
    ("exvalo_inv_1", None, "cell", {"passes": None}),
    ("exvalo_tap", 1, "tap", {}),
])
def test_passes_reach_the_builder(name, passes, builder, options, builders, work_tree, tmp_path):
    cell, tap = builders
    called, idle = (cell, tap) if builder == "cell" else (tap, cell)

    # leave passes out where None, as a caller without the option does
    extra = {} if passes is None else {"passes": passes}
    print(f"lay_out {name} with {extra or 'no passes'}", flush=True)
    with pytest.raises(LayoutError):
        layout.lay_out(name, root=work_tree, build_dir=tmp_path / "build", **extra)
    assert len(called.calls) == 1 and not idle.calls
    arguments, recorded = called.calls[0]
    assert recorded == options
    if builder == "cell":
        assert arguments[2] == ["Y = !A"]


def test_command_passes_its_option_on(monkeypatch):
    recorded = {}
    monkeypatch.setattr(layout, "lay_out", lambda name, **options: recorded.update(options, name=name))

    print("exvalo layout exvalo_xor2_1 --passes 2", flush=True)
    assert cli.main(["layout", "exvalo_xor2_1", "--passes", "2"]) == 0
    assert recorded["name"] == "exvalo_xor2_1"
    assert recorded["passes"] == 2

    print("exvalo layout exvalo_xor2_1 without --passes", flush=True)
    assert cli.main(["layout", "exvalo_xor2_1"]) == 0
    assert recorded["passes"] is None


@pytest.mark.parametrize("text", ["0", "-1", "two"])
def test_command_refuses_a_bad_count(text, capsys):
    print(f"exvalo layout exvalo_inv_1 --passes {text}", flush=True)
    with pytest.raises(SystemExit) as stop:
        cli.main(["layout", "exvalo_inv_1", "--passes", text])
    assert stop.value.code != 0
    assert "--passes" in capsys.readouterr().err
