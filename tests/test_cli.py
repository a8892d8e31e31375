"""Command line tests"""

import pytest

from exvalo import cli

# stand-in for signoff that records its arguments
FAKE_SIGNOFF = """#!/bin/sh
printf '%s\\n' "$@" > "$SIGNOFF_RECORD"
exit "${SIGNOFF_STATUS:-0}"
"""


@pytest.fixture
def fake_signoff(monkeypatch, tmp_path, work_tree):
    """Put a recording signoff first on PATH, run from the work tree, and return the record's path."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "signoff"
    script.write_text(FAKE_SIGNOFF)
    script.chmod(0o755)
    record = tmp_path / "signoff_arguments"
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_RECORD", str(record))
    monkeypatch.chdir(work_tree)
    return record


def test_missing_netlist_fails_before_signoff(fake_signoff, capsys):
    print("exvalo check on a cell with no netlist")
    status = cli.main(["check", "nocell", "--only", "drc"])
    message = capsys.readouterr().err
    assert status != 0
    assert "cells/nocell/nocell.spice" in message
    assert not fake_signoff.exists(), "signoff was started for a cell with no netlist"


def test_missing_netlist_in_other_folder_fails(fake_signoff, capsys):
    print("exvalo check on a name that tests/cases lacks")
    status = cli.main(["check", "exvalo_inv_1", "--folder", "tests/cases", "--build", "build/cases"])
    assert status != 0
    assert "tests/cases/exvalo_inv_1/exvalo_inv_1.spice" in capsys.readouterr().err
    assert not fake_signoff.exists()


def test_cell_with_netlist_runs_signoff(fake_signoff):
    print("exvalo check on exvalo_inv_1 passes its options to signoff")
    status = cli.main(["check", "exvalo_inv_1", "--only", "drc,lvs"])
    arguments = fake_signoff.read_text().split("\n")
    assert status == 0
    assert arguments[:3] == ["run", "signoff/cell.toml", "-D"]
    assert "cell=exvalo_inv_1" in arguments
    assert arguments[-3:] == ["--only", "drc,lvs", ""]


def test_signoff_status_is_returned(fake_signoff, monkeypatch):
    print("exvalo check returns signoff's own exit status")
    monkeypatch.setenv("SIGNOFF_STATUS", "3")
    assert cli.main(["check", "nand2", "--folder", "tests/cases", "--build", "build/cases"]) == 3
    assert "folder=tests/cases" in fake_signoff.read_text()
