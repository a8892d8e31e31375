"""Sizing study tests"""

import importlib.util
import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "studies" / "sizing"


def load(name):
    """Import one of the study's scripts as a module."""
    spec = importlib.util.spec_from_file_location(f"sizing_{name}", STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


study = load("study")
plot = load("plot")
StudyError = study.StudyError
SpiceError = study.SpiceError


# measure lines

def test_measure_lines_parse():
    text = ("d_nmos_fall_2       =  5.409866e-11 targ=  9.409866e-11 trig=  4.000000e-11\n"
            "ngspice 7 -> echo\n"
            "c_known = 1.00000e-14\n")
    found = study.parse_measures(text, ["d_nmos_fall_2", "c_known"], "corner typ")
    assert found == {"d_nmos_fall_2": 5.409866e-11, "c_known": 1e-14}


def test_garbled_measure_line_fails():
    text = "d_nmos_fall_2       =  5.40x866e-11 targ=  9.409866e-11\n"
    with pytest.raises(StudyError, match="corner slow: d_nmos_fall_2: unparsed measure line"):
        study.parse_measures(text, ["d_nmos_fall_2"], "corner slow")


def test_missing_measure_line_fails_with_its_stack():
    text = "d_nmos_fall_2 = 5.4e-11\n"
    with pytest.raises(StudyError, match="corner typ: no measure line for d_tg_rise_3"):
        study.parse_measures(text, ["d_nmos_fall_2", "d_tg_rise_3"], "corner typ")


def test_measure_given_twice_fails():
    text = "d_nmos_fall_2 = 5.4e-11\nd_nmos_fall_2 = 5.5e-11\n"
    with pytest.raises(StudyError, match="measured twice"):
        study.parse_measures(text, ["d_nmos_fall_2"], "corner typ")


def test_measure_that_is_not_finite_fails():
    with pytest.raises(StudyError, match="measure is nan"):
        study.parse_measures("d_pmos_rise_4 = nan\n", ["d_pmos_rise_4"], "corner typ")


@pytest.mark.parametrize("line", [
    "Error: measure  d_nmos_fall_4  tran : out of interval",
    "meas tran d_tg_rise_4 failed!",
    "doAnalyses: TRAN:  Timestep too small; fatal",
])
def test_ngspice_error_lines_fail(line):
    with pytest.raises(StudyError, match="corner slow: ngspice"):
        study.scan_errors(f"Circuit: sizing\n{line}\n", "corner slow")


# missing inputs and outputs

def test_missing_ratio_table_fails(tmp_path):
    with pytest.raises(StudyError, match="ratio table missing"):
        study.read_ratios(tmp_path / "ratios.toml")


def test_garbled_ratio_table_fails(tmp_path):
    path = tmp_path / "ratios.toml"
    path.write_text("[ratio.typ]\nnmos = { 1 = 1.0, 2 = }\n")
    with pytest.raises(StudyError, match="ratios.toml"):
        study.read_ratios(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(StudyError, match="inputs missing"):
        study.read_inputs(tmp_path / "inputs.toml")


def test_missing_corner_in_specification_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(SpiceError, match="corner slow missing"):
        study.read_corners(path)


def test_unknown_process_fails():
    corner = study.Corner("odd", "nokit_tt", 1.2, 25)
    with pytest.raises(SpiceError, match="unknown process"):
        corner.section


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        study.spice_environment(tmp_path)


def test_kit_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match=r"\.spiceinit is missing"):
        study.spice_environment(tmp_path)


# worst picks

@pytest.mark.parametrize("values, corner", [
    ({"typ": 2.2, "slow": 2.1}, "typ"),
    ({"typ": 2.1, "slow": 2.2}, "slow"),
])
def test_worst_corner_takes_the_greater_ratio(values, corner):
    assert study.worst_corner(values, ["typ", "slow"]) == (corner, values[corner])


def test_worst_corner_fails_on_a_missing_corner():
    with pytest.raises(StudyError, match="corner slow missing"):
        study.worst_corner({"typ": 2.2}, ["typ", "slow"])


@pytest.mark.parametrize("rise, fall, edge", [(120.0, 100.0, "rise"), (100.0, 120.0, "fall")])
def test_transmission_gate_takes_its_slower_edge(rise, fall, edge):
    delays = {"tg_rise_2": rise, "tg_fall_2": fall, "tg_rise_ref": 50.0, "tg_fall_ref": 50.0}
    chosen, value = study.slower_edge(study.edge_delays(delays, "tg", 2))
    assert chosen == edge
    assert value == pytest.approx(max(rise, fall) / 50.0)


def test_synthesis_table_takes_each_entry_from_its_slower_corner():
    typ = study.CornerResult(study.Corner("typ", "tt", 1.2, 25),
                             ratios={"nmos": {1: 1.0, 2: 2.2}, "pmos": {1: 1.0, 2: 2.3}, "tg": {1: 1.0, 2: 2.5}})
    slow = study.CornerResult(study.Corner("slow", "ss", 1.08, 125),
                              ratios={"nmos": {1: 1.0, 2: 2.1}, "pmos": {1: 1.0, 2: 2.4}, "tg": {1: 1.0}})
    table, chosen = study.synthesis_table([typ, slow], ["typ", "slow"])
    assert table["nmos"][2] == 2.2 and chosen["nmos"][2] == "typ"
    assert table["pmos"][2] == 2.4 and chosen["pmos"][2] == "slow"

    # a depth without a ratio at one corner gets no entry
    assert 2 not in table["tg"]


# bisection

def test_bisection_finds_a_known_crossing():
    crossings = {("nmos", 2): 2.2, ("pmos", 4): 8.5}
    calls = []

    # relative delay falls as 1 over the ratio and crosses 1 at the crossing
    def evaluate(ratios):
        calls.append(dict(ratios))
        return {key: crossings[key] / ratio for key, ratio in ratios.items()}

    found, missing = study.bisect(evaluate, list(crossings), 1.0, 16.0, 14, "corner typ")
    assert missing == {}
    for key, crossing in crossings.items():
        assert found[key] == pytest.approx(crossing, rel=5e-4)
    assert len(calls) == 16


@pytest.mark.parametrize("crossing, text", [(0.8, "already as fast"), (20.0, "still 1.250 times")])
def test_bisection_outside_its_bracket_gives_no_ratio(crossing, text):
    found, missing = study.bisect(lambda ratios: {key: crossing / r for key, r in ratios.items()},
                                  [("tg", 4)], 1.0, 16.0, 14, "corner slow")
    assert found == {}
    assert text in missing[("tg", 4)]


def test_bisection_bracket_must_increase():
    with pytest.raises(StudyError, match="not increasing"):
        study.bisect(lambda ratios: {}, [("nmos", 2)], 4.0, 2.0, 14, "corner typ")


# hand checks

def test_elmore_estimate_by_hand():
    # two devices, load 10, reference output 1, nodes 2 and 1 at ratio 2:
    # own capacitance 1 * 2 / 2 + 2 * 1 / 2 = 2, so 2 * 10 / (10 + 1 - 2)
    assert study.elmore_ratio(2, 10.0, 1.0, [2.0, 1.0], 2.0) == pytest.approx(20.0 / 9.0)


def test_elmore_estimate_exceeds_n_with_internal_capacitance():
    assert study.elmore_ratio(3, 10.0, 0.5, [1.0, 1.0, 0.5], 3.0) > 3.0


def test_elmore_estimate_fails_when_the_stack_loads_itself_too_much():
    with pytest.raises(StudyError, match="no ratio matches"):
        study.elmore_ratio(4, 10.0, 0.5, [4.0, 4.0, 4.0, 2.0], 1.0)


def test_elmore_estimate_needs_every_node():
    with pytest.raises(StudyError, match="needs 3 node capacitances"):
        study.elmore_ratio(3, 10.0, 0.5, [1.0, 1.0], 3.0)


@pytest.mark.parametrize("quotient, passes", [
    (1.99, True), (2.01, False), (2.0, False),
    (1 / 1.99, True), (1 / 2.01, False), (0.5, False),
])
def test_hand_check_tolerance_on_each_side(quotient, passes):
    estimate = 3.0
    if passes:
        assert study.hand_check(quotient * estimate, estimate, 2.0, "tg_rise_3") == pytest.approx(quotient)
    else:
        with pytest.raises(StudyError, match="outside a factor of 2"):
            study.hand_check(quotient * estimate, estimate, 2.0, "tg_rise_3")


def test_ramp_rc_delay_by_hand():
    # The output crosses half after the 40 ps ramp, where
    # t = tau ln(2 tau (exp(T / tau) - 1) / T) = 90.0 ps, so 70.0 ps after the ramp's midpoint.
    assert study.ramp_rc_delay(100.0, 40.0) == pytest.approx(100 * math.log(200 * (math.exp(0.4) - 1) / 40) - 20)
    assert study.ramp_rc_delay(100.0, 40.0) == pytest.approx(70.0, abs=0.05)


def test_ramp_rc_delay_tends_to_tau_ln_2_for_a_step():
    assert study.ramp_rc_delay(100.0, 0.01) == pytest.approx(100 * math.log(2), rel=1e-3)


@pytest.mark.parametrize("measured, passes", [(71.3, True), (71.5, False), (68.7, True), (68.5, False),
                                              (35.0, False), (140.0, False)])
def test_measure_check_tolerance(measured, passes):
    if passes:
        study.check_measure(measured, 70.0, 0.02, "RC stage")
    else:
        with pytest.raises(StudyError, match="RC stage"):
            study.check_measure(measured, 70.0, 0.02, "RC stage")


# folding and benches

def test_devices_fold_as_the_layout_folds_them():
    inputs = {"w0": {"nmos": 0.24, "pmos": 0.36}}
    widest = {"nmos": 0.74, "pmos": 1.19, "step": 0.005}

    # 0.24 um times 3 is one finger, times 3.2 is 0.768 um and two
    assert study.device_parameters("nmos", 3, 3.0, inputs, widest)["ng_nmos_3"] == "1"
    assert study.device_parameters("nmos", 3, 3.2, inputs, widest)["ng_nmos_3"] == "2"

    # a transmission gate folds its nMOS and pMOS each in its own band
    parameters = study.device_parameters("tg", 2, 4.0, inputs, widest)
    assert parameters["ngn_tg_2"] == "2"
    assert parameters["ngp_tg_2"] == "2"
    assert parameters["wp_tg_2"] == "1.440000u"


def test_merged_device_counts_fingers_on_the_grid():
    assert study.merged_first_level(0.24, 3.08, 0.74, 0.005) == (1.48, 2)
    assert study.merged_first_level(0.24, 3.11, 0.74, 0.005) == (1.49, 3)


def test_delay_bench_measures_each_stack_on_its_edge():
    inputs = study.read_inputs()
    corner = study.Corner("slow", "ss", 1.08, 125)
    text = study.delay_deck(corner, inputs, {}, [1, 2])
    lines = text.splitlines()

    # title, corner and measures
    assert lines[0] == "Sizing study delay bench, corner slow"
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".meas tran d_pmos_rise_2 trig v(swp) val=0.54 fall=1 targ v(out_pmos_rise_2) val=0.54 rise=1" in lines
    assert ".meas tran d_nmos_fall_ref trig v(swn) val=0.54 rise=1 targ v(out_nmos_fall_ref) val=0.54 fall=1" in lines
    assert ".ic v(out_tg_rise_2)=0" in lines
    assert sum(line.startswith(".meas") for line in lines) == 4 * 3 + 2


def test_capacitance_bench_excites_one_node_per_copy():
    text = study.capacitance_deck(study.Corner("typ", "tt", 1.2, 25), {}, [2], 10.0)
    lines = text.splitlines()
    excited = [line for line in lines if line.endswith(" ac 1")]

    # two nodes of nmos and pmos, three of the transmission gate's two chains, per edge
    assert len(excited) == 2 + 2 + 3 + 3 + 1
    assert "vh_tg_rise_2_ip1_ip1 c_tg_rise_2_ip1_ip1 0 dc {vdd} ac 1" in lines


# comparison with the committed table

def table(nmos_two=2.2, w0_nmos=0.24):
    """Return a small ratio table."""
    ratios = {"nmos": {"1": 1.0, "2": nmos_two}, "pmos": {"1": 1.0, "2": 2.4}, "tg": {"1": 1.0, "2": 2.5}}
    return {"inputs": {"w0_nmos": w0_nmos, "w0_pmos": 0.36, "load_ff": 11.5, "ramp_ps": 40.0, "depths": [1, 2]},
            "ratio": {"typ": ratios}, "synthesis": ratios}


@pytest.mark.parametrize("scale, passes", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_compare_tolerance_both_ways(scale, passes):
    differences = study.compare(table(), table(nmos_two=2.2 * scale), 0.01)
    assert (differences == []) == passes
    if not passes:
        assert any("ratio.typ.nmos.2" in line for line in differences)


def test_compare_finds_a_missing_entry():
    rederived = table()
    del rederived["ratio"]["typ"]["tg"]["2"]
    assert any("ratio.typ.tg.2" in line for line in study.compare(table(), rederived, 0.01))


def test_compare_finds_other_inputs():
    assert any("inputs.w0_nmos" in line for line in study.compare(table(), table(w0_nmos=0.26), 0.01))


def test_compare_finds_a_missing_corner():
    rederived = table()
    del rederived["ratio"]["typ"]
    assert any("ratio.typ" in line for line in study.compare(table(), rederived, 0.01))


# listed misses

def test_stack_without_ratio_must_be_listed():
    result = study.CornerResult(study.Corner("typ", "tt", 1.2, 25), missing={"tg_4": "no ratio"})
    problems = study.check_misses([result], set())
    assert problems and "release1:sizing:tg_4" in problems[0]
    assert study.check_misses([result], {"tg_4"}) == []


def test_listed_stack_that_finds_a_ratio_must_lose_its_row():
    result = study.CornerResult(study.Corner("typ", "tt", 1.2, 25))
    problems = study.check_misses([result], {"tg_4"})
    assert problems and "remove row" in problems[0]


def test_garbled_pending_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("release1:sizing:nokit_4     no ratio\n")
    with pytest.raises(StudyError, match="names no stack"):
        study.listed_misses(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(StudyError, match="pending list missing"):
        study.listed_misses(tmp_path / "pending")


# the committed table

def test_committed_table_names_its_generator_and_run():
    first = (STUDY / "ratios.toml").read_text().splitlines()[0]
    assert first.startswith("# generated by studies/sizing/study.py, run ")


def test_committed_synthesis_table_is_the_greater_of_the_corners():
    with open(STUDY / "ratios.toml", "rb") as handle:
        committed = tomllib.load(handle)
    for kind, values in committed["synthesis"].items():
        if kind == "corner":
            continue
        for depth, value in values.items():
            corners = {name: committed["ratio"][name][kind][depth] for name in committed["ratio"]}
            assert value == max(corners.values())
            assert committed["ratio"][committed["synthesis"]["corner"][kind][depth]][kind][depth] == value


def test_committed_merged_devices_fit_two_fingers():
    with open(STUDY / "ratios.toml", "rb") as handle:
        merged = tomllib.load(handle)["merged"]
    assert merged["nmos_fingers"] <= 2
    assert merged["pmos_fingers"] <= 2


# plot

def test_plot_reads_and_draws_the_committed_sweep(tmp_path):
    curves = plot.read_sweep(STUDY / "sweep.csv")
    with open(STUDY / "ratios.toml", "rb") as handle:
        ratios = tomllib.load(handle)
    out = tmp_path / "delay.png"
    plot.draw(curves, ratios, out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_fails_on_a_garbled_sweep_row(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("# test sweep\ncorner,kind,edge,depth,ratio,width_nmos,width_pmos,delay_ps\n"
                    "typ,nmos,fall,two,1,0.24,0,89.9\n")
    with pytest.raises(plot.PlotError, match="row 2 does not read"):
        plot.read_sweep(path)


def test_plot_fails_on_a_missing_sweep(tmp_path):
    with pytest.raises(plot.PlotError, match="sweep missing"):
        plot.read_sweep(tmp_path / "sweep.csv")


# the document

def document_rows(text, title):
    """Return the rows of one list-table of the document, by their first cell."""
    lines = text[text.index(title):].splitlines()
    rows, current = {}, None
    for line in lines[1:]:
        stripped = line.strip()
        if line.startswith(".. ") or (stripped and not line.startswith(" ")):
            break
        if stripped.startswith("* - "):
            current = stripped[4:]
            rows[current] = []
        elif stripped.startswith("- ") and current is not None:
            rows[current].append(stripped[2:])
    return rows


def test_document_ratios_match_the_committed_table():
    text = (ROOT / "doc" / "sizing.rst").read_text()
    with open(STUDY / "ratios.toml", "rb") as handle:
        committed = tomllib.load(handle)
    names = {"nmos": "nMOS", "pmos": "pMOS", "tg": "Transmission gate"}

    # the ratio table and the hand-check table
    ratios = document_rows(text, "Width ratio by number of series devices")
    quotients = document_rows(text, "Ratio over its Elmore estimate, committed run")
    for corner in committed["ratio"]:
        for kind, name in names.items():
            row = f"{name}, {corner}"
            values = committed["ratio"][corner][kind]
            estimates = committed["elmore"][corner][kind]
            assert ratios[row] == [f"{values[str(n)]:.2f}" for n in range(1, 5)]
            assert quotients[row] == [f"{values[str(n)] / estimates[str(n)]:.2f}" for n in range(2, 5)]


def test_document_names_the_committed_run():
    header = (STUDY / "ratios.toml").read_text().splitlines()[0]
    stamp = header.split(", run ")[1].split(",")[0]
    assert f"committed run of {stamp}" in (ROOT / "doc" / "sizing.rst").read_text()
