"""Keep-going build and sign-off"""

import inspect
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib

import pytest

from exvalo.layout import cell

# cells of the run: the inverter finishes in one routing pass, the XOR does not
FINISHED = "exvalo_inv_1"
UNFINISHED = "exvalo_xor2_1"
TAP = "exvalo_tap"
CELLS = [FINISHED, UNFINISHED, TAP]

# Steps of make check that the run takes. char takes its cells from
# cells/library.toml, so it names exvalo_and2_1 as having no layout too.
STEPS = "layout char signoff"

# Cut-down sign-off. signoff prints the items that pass only with -v.
CONFIG = "signoff/keep_going.toml"
SIGNOFF_OPTIONS = "--only drc,lvs -v"

# seconds that the whole run may take
TIMEOUT = 900


def copy_project(work_tree, target):
    """Copy the work tree's files that git knows of, and none of build/.

    Files that are new and not ignored are copied too, so that the copy
    holds the work tree as it stands.
    """
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "-z"],
                            cwd=work_tree, capture_output=True, text=True, check=True).stdout
    count = 0
    for name in filter(None, listed.split("\0")):
        source = work_tree / name
        if name.startswith("build/") or not os.path.lexists(source):
            continue
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target / name, follow_symlinks=False)
        count += 1
    return count


def cut_down_config(work_tree):
    """Return signoff/exvalo.toml with only the run's cells and no rebuilt or fault entries."""
    text = (work_tree / "signoff" / "exvalo.toml").read_text()

    # drop the blocks of views and faults, which name other cells
    blocks = [block for block in text.split("\n\n")
              if not re.search(r"^\[\[(rebuilt|fault)\]\]", block, re.MULTILINE)]
    text = "\n\n".join(blocks).rstrip() + "\n"

    # list the run's cells
    cells = ", ".join(f'"{name}"' for name in CELLS)
    text, count = re.subn(r"^cells = \[.*\]$", f"cells = [{cells}]", text, count=1, flags=re.MULTILINE)
    assert count == 1, "signoff/exvalo.toml has no cells line to cut down"
    text = text.replace("# exvalo library sign-off configuration",
                        "# keep-going test: two cells and the tap, written by tests/test_keep_going.py", 1)

    # keep the same include of the locked limits
    config = tomllib.loads(text)
    original = tomllib.loads((work_tree / "signoff" / "exvalo.toml").read_text())
    assert config["include"] == original["include"]
    assert config["library"]["cells"] == CELLS
    return text


def run_make(project, arguments):
    """Run make in the copy, print its output as it comes and return the status and output."""
    command = ["make", "--no-print-directory"] + arguments
    print("running " + " ".join(command), flush=True)
    process = subprocess.Popen(command, cwd=project, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, stdin=subprocess.DEVNULL, start_new_session=True)

    # Stop make and its tools when the run takes too long, even while it
    # prints nothing. make runs in a session of its own, so that its whole
    # process group can be stopped.
    stopped = threading.Event()

    def stop():
        stopped.set()
        os.killpg(process.pid, signal.SIGKILL)

    watchdog = threading.Timer(TIMEOUT, stop)
    watchdog.start()
    lines = []
    try:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line.rstrip("\n"))
        status = process.wait()
    finally:
        watchdog.cancel()
    if stopped.is_set():
        pytest.fail(f"make did not finish within {TIMEOUT} s and was stopped")
    return status, lines


def check_block(lines, check):
    """Return the lines that signoff printed under one check's verdict line."""
    for index, line in enumerate(lines):
        if re.match(rf"^[A-Z]+ +{check} ", line):
            block = []
            for item in lines[index + 1:]:
                if not item.startswith(" "):
                    break
                block.append(item.strip())
            return line, block
    pytest.fail(f"signoff printed no verdict line for {check}")


@pytest.fixture(scope="module")
def keep_going_run(work_tree, tmp_path_factory):
    """Run the layout, char and signoff steps in a copy of the project; return the status and output."""

    # The run needs build to take the passes. Fail at once with the reason
    # rather than after a run in which every layout fails.
    if "passes" not in inspect.signature(cell.build).parameters:
        pytest.fail("exvalo.layout.cell.build takes no passes keyword yet, so exvalo layout --passes "
                    "cannot run")

    # copy the project and write the cut-down sign-off
    project = tmp_path_factory.mktemp("keep_going") / "exvalo"
    project.mkdir()
    count = copy_project(work_tree, project)
    (project / CONFIG).write_text(cut_down_config(work_tree))
    print(f"copied {count} files into {project} and wrote {CONFIG}", flush=True)

    # run the steps with one routing pass
    started = time.monotonic()
    status, lines = run_make(project, [
        "check-steps", f"STEPS={STEPS}", f"CELLS={' '.join(CELLS)}", "PASSES=1",
        f"SIGNOFF_CONFIG={CONFIG}", f"SIGNOFF_OPTIONS={SIGNOFF_OPTIONS}", f"PYTHON={sys.executable}"])
    print(f"make exited {status} after {time.monotonic() - started:.0f} s", flush=True)
    return project, status, lines


def test_run_fails(keep_going_run):
    _, status, lines = keep_going_run
    assert status != 0
    assert any(line.startswith("== make check: failed steps:") and "layout" in line for line in lines)


def test_unfinished_cell_writes_no_gds(keep_going_run):
    project, _, lines = keep_going_run
    assert (project / "build" / "gds" / f"{FINISHED}.gds").is_file()
    assert (project / "build" / "gds" / f"{TAP}.gds").is_file()
    assert not (project / "build" / "gds" / f"{UNFINISHED}.gds").exists(), \
        f"{UNFINISHED} finished in one pass; the test needs a cell that does not"
    assert any(line.startswith(f"exvalo layout: {UNFINISHED}: ") for line in lines), \
        f"exvalo layout printed no reason why {UNFINISHED} stopped"


def test_every_step_ran_and_was_timed(keep_going_run):
    _, _, lines = keep_going_run
    for step in STEPS.split():
        assert any(re.match(rf"^== {step} (passed|failed) in \d+ s$", line) for line in lines), \
            f"no time line for step {step}"


def test_finished_cell_is_characterised(keep_going_run):
    project, _, lines = keep_going_run
    assert (project / "build" / "lib" / "typ" / f"{FINISHED}.lib").is_file()
    assert not (project / "build" / "lib" / "typ" / f"{UNFINISHED}.lib").exists()
    assert any(line.startswith(f"exvalo char: {UNFINISHED}: no layout") for line in lines)


def test_signoff_judges_what_was_built(keep_going_run):
    _, _, lines = keep_going_run

    # drc passes the finished cell and fails the missing GDS
    verdict, items = check_block(lines, "drc")
    print(f"drc: {verdict}", flush=True)
    assert f"pass {FINISHED}: no violation" in items, items
    missing = [item for item in items if item.startswith(f"error {UNFINISHED}:")
               or item.startswith(f"fail {UNFINISHED}:")]
    assert missing and f"build/gds/{UNFINISHED}.gds" in missing[0], items

    # lvs judges both as well
    _, items = check_block(lines, "lvs")
    assert any(item.startswith(f"pass {FINISHED}:") for item in items), items
    assert any(f"build/gds/{UNFINISHED}.gds" in item for item in items), items

    # signoff's verdict fails the run
    assert any(line.startswith("SIGNOFF FAIL keep_going") for line in lines)


def test_pending_list_is_printed(keep_going_run):
    _, _, lines = keep_going_run
    assert "== signoff/pending" in lines
    after = lines[lines.index("== signoff/pending") + 1:]
    assert after and re.match(r"^\S+:\S+\s+\S", after[0]), f"no pending row after the header: {after[:1]}"


def test_passes_reach_every_layout_call(work_tree):
    print("make -n of a cell's layout and the cases, with PASSES=3 and without", flush=True)
    targets = [f"build/gds/{FINISHED}.gds", "cases"]
    capped = subprocess.run(["make", "-n", "-B", *targets, "PASSES=3"], cwd=work_tree,
                            capture_output=True, text=True)
    plain = subprocess.run(["make", "-n", "-B", *targets], cwd=work_tree, capture_output=True, text=True)
    assert f"layout {FINISHED} --passes 3" in capped.stdout, capped.stdout + capped.stderr
    assert "--build build/cases --passes 3" in capped.stdout, capped.stdout + capped.stderr
    assert "--passes" not in plain.stdout
