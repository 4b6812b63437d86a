"""Icarus runs of the OR-plane output head's model, and of broken copies that the same checks catch."""

import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from feral.char import liberty, tables, verilog

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "models"
MODEL = MODELS / "fe_oterm.v"
CASES = Path(__file__).parent / "cases"
STEPS_BENCH = CASES / "oterm_model_steps.v"
VECTORS_BENCH = CASES / "oterm_model_vectors.v"
# Inputs in port order, L included, as signoff's logic check drives them; Y is the last port
INPUTS = ("REQ", "L")
SECONDS_ALLOWED = 60

# Each step: REQ, the crosspoint's literal A and the strong source on L (z: off), then the L and Y
# wanted one nanosecond later. The crosspoint's bit is set.
STEPS = [
    # The line is unknown before the first precharge, unless a pull-down sets it
    ("start_evaluate", "1", "0", "z", "x", "x"),
    ("start_evaluate_pulled", "1", "1", "z", "0", "1"),
    ("start_evaluate_released", "1", "0", "z", "0", "1"),
    # Precharge, and an evaluate that the keeper holds high
    ("precharge", "0", "0", "z", "1", "0"),
    ("evaluate_high", "1", "0", "z", "1", "0"),
    # A pull-down discharges L, which stays low until REQ falls
    ("evaluate_pulled", "1", "1", "z", "0", "1"),
    ("evaluate_released", "1", "0", "z", "0", "1"),
    ("precharge_after_discharge", "0", "0", "z", "1", "0"),
    ("evaluate_recharged", "1", "0", "z", "1", "0"),
    # A pull-down wins against the precharge, and Y stays 0 while REQ is 0
    ("precharge_pulled", "0", "1", "z", "0", "0"),
    ("evaluate_still_pulled", "1", "1", "z", "0", "1"),
    ("evaluate_released_after_precharge_pull", "1", "0", "z", "0", "1"),
    # A pull-down that lets go as REQ rises leaves the precharged line
    ("precharge_pulled_again", "0", "1", "z", "0", "0"),
    ("evaluate_as_literal_falls", "1", "0", "z", "1", "0"),
    # A strong source wins over the head's drive in both phases and at either kept level
    ("source_low_precharge", "0", "0", "0", "0", "0"),
    ("source_high_precharge", "0", "0", "1", "1", "0"),
    ("source_low_evaluate", "1", "0", "0", "0", "1"),
    ("source_off_after_low", "1", "0", "z", "0", "1"),
    ("source_high_evaluate", "1", "0", "1", "1", "0"),
    ("source_off_after_high", "1", "0", "z", "1", "0"),
    # An unknown REQ gives an unknown L, and an unknown Y unless L is driven high
    ("precharge_before_unknown", "0", "0", "z", "1", "0"),
    ("request_unknown", "x", "0", "z", "x", "x"),
    ("request_unknown_pulled", "x", "1", "z", "0", "x"),
    ("request_unknown_source_high", "x", "0", "1", "1", "0"),
    ("evaluate_after_unknown", "1", "0", "z", "x", "x"),
    ("evaluate_after_unknown_pulled", "1", "1", "z", "0", "1"),
    ("evaluate_after_unknown_released", "1", "0", "z", "0", "1"),
    ("precharge_after_unknown", "0", "0", "z", "1", "0"),
    ("evaluate_after_recovery", "1", "0", "z", "1", "0"),
]
STEP_LINE = re.compile(r"STEP (\d+) L=([01xz]) Y=([01xz])")
FLOAT_LINE = re.compile(r"FLOAT (\d+)")
VECTOR_LINE = re.compile(r"VECTOR ([01xz]+) ([01xz])")
VECTOR_WAIT_NS = 10


class BenchError(Exception):
    """Output of a bench that cannot be judged."""


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH: these tests need Icarus Verilog")
    return found


def simulate(folder, bench, model, include, lines, flags=()):
    """vvp's output for one bench on the model text, with the lines in the bench's include."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fe_oterm.v").write_text(model)
    (folder / include).write_text("\n".join(lines) + "\n")
    compiled = folder / "bench.vvp"
    command = [tool("iverilog"), *flags, "-I", str(folder), "-o", str(compiled), str(bench),
               str(MODELS / "fe_xpt.v"), str(folder / "fe_oterm.v")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS_ALLOWED,
                            check=False)
    if result.returncode != 0:
        pytest.fail(f"iverilog rejects {bench.name}:\n{result.stdout}{result.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True,
                            timeout=SECONDS_ALLOWED, check=False)
    if result.returncode != 0:
        pytest.fail(f"vvp fails on {bench.name}:\n{result.stdout}{result.stderr}")
    return result.stdout


# The step bench
def step_lines():
    return [f"step({number}, 1'b{req}, 1'b{a}, 1'b{source});"
            for number, (_, req, a, source, _, _) in enumerate(STEPS, 1)]


def step_problems(output):
    """What the step bench's output breaks of STEPS; a line it cannot read fails."""
    found, problems = {}, []
    for line in output.splitlines():
        if match := STEP_LINE.fullmatch(line):
            number = int(match.group(1))
            if number != len(found) + 1 or number > len(STEPS):
                raise BenchError(f"step {number} out of order: {line!r}")
            found[number] = match.group(2, 3)
        elif match := FLOAT_LINE.fullmatch(line):
            problems.append(f"L floats at {match.group(1)} ps")
        else:
            raise BenchError(f"unread line {line!r}")
    if len(found) != len(STEPS):
        raise BenchError(f"{len(found)} of {len(STEPS)} steps reported")
    for number, (name, *_, l_wanted, y_wanted) in enumerate(STEPS, 1):
        l_found, y_found = found[number]
        if l_found != l_wanted:
            problems.append(f"{name}: L is {l_found}, not {l_wanted}")
        if y_found != y_wanted:
            problems.append(f"{name}: Y is {y_found}, not {y_wanted}")
    return problems


# The vector bench: every ordered pair of input vectors, so that each follows every other and
# meets the keeper in each state that the one before leaves
def vectors():
    every = ["".join(bits) for bits in itertools.product("01", repeat=len(INPUTS))]
    return [vector for first, second in itertools.product(every, repeat=2)
            for vector in (first, second)]


def vector_lines():
    return [f"vector = {len(INPUTS)}'b{vector}; #{VECTOR_WAIT_NS} "
            f"$display(\"VECTOR %b %b\", in, Y);" for vector in vectors()]


def vector_problems(output):
    """Where L differs from its source or Y from REQ & !L; a line it cannot read fails."""
    applied, found = vectors(), []
    for line in output.splitlines():
        match = VECTOR_LINE.fullmatch(line)
        if not match or len(match.group(1)) != len(INPUTS):
            raise BenchError(f"unread line {line!r}")
        found.append(match.group(1, 2))
    if len(found) != len(applied):
        raise BenchError(f"{len(found)} of {len(applied)} vectors reported")
    problems = []
    for number, (vector, (resolved, y_found)) in enumerate(zip(applied, found), 1):
        levels = dict(zip(INPUTS, map(int, vector)))
        y_wanted = str(levels["REQ"] & (1 - levels["L"]))
        if resolved != vector:
            problems.append(f"vector {number} ({vector}): the inputs resolve to {resolved}")
        if y_found != y_wanted:
            problems.append(f"vector {number} ({vector}): Y is {y_found}, not {y_wanted}")
    return problems


def problems(folder, model, flags=()):
    steps = simulate(folder / "steps", STEPS_BENCH, model, "steps.vh", step_lines(), flags)
    # signoff's logic check compiles with -g2012
    found = simulate(folder / "vectors", VECTORS_BENCH, model, "vectors.vh", vector_lines(),
                     ("-g2012", *flags))
    return step_problems(steps) + vector_problems(found)


def test_model_passes_every_step_and_vector(tmp_path):
    assert problems(tmp_path, MODEL.read_text()) == []


def test_ports_come_in_the_schematic_order():
    text = MODEL.read_text()
    assert "module fe_oterm (REQ, L, Y);" in text
    # L is an input in every view; the model's own weak drive makes Icarus coerce it to inout
    assert re.search(r"^\s*input REQ, L;$", text, re.MULTILINE)


# Broken copies: the replacements, each found once in the model, and a problem that the checks
# must report
BROKEN = {
    "never_drives_l": ([("  assign (pull0, pull1) L = kept;\n", "")], "L floats at"),
    "drives_l_as_strongly_as_a_crosspoint": (
        [("(pull0, pull1)", "(strong0, strong1)")], "evaluate_pulled: L is x, not 0"),
    "l_floats_in_precharge": ([("      kept = 1'b1;\n", "      kept = 1'bz;\n")], "L floats at"),
    "keeper_holds_only_high": (
        [("      kept = L;\n", "      kept = 1'b1;\n")], "evaluate_released: L is 1, not 0"),
    "not_precharged": (
        [("      kept = 1'b1;\n", "      kept = kept;\n")],
        "precharge_after_discharge: L is 0, not 1"),
    "keeper_starts_known": (
        [("initial kept = 1'bx;", "initial kept = 1'b1;")], "start_evaluate: L is 1, not x"),
    "unknown_request_precharges": (
        [("if (REQ === 1'b0)", "if (REQ !== 1'b1)")], "request_unknown: L is 1, not x"),
    "unknown_request_evaluates": (
        [("    else if (REQ !== 1'b1)\n      kept = 1'bx;\n", "")],
        "request_unknown: L is 1, not x"),
    "y_reads_the_keeper": (
        [("REQ & ~L", "REQ & ~kept")], "request_unknown_source_high: Y is x, not 0"),
    "y_ignores_request": ([("REQ & ~L", "~L")], "precharge_pulled: Y is 1, not 0"),
    "pull_down_at_request_missed": (
        [("@(REQ or L);", "@(negedge REQ or L);")],
        "evaluate_released_after_precharge_pull: L is 1, not 0"),
    "no_settling_wait": ([("    #0;\n", "")], "evaluate_as_literal_falls: L is 0, not 1"),
}


def broken(name):
    text = MODEL.read_text()
    for old, new in BROKEN[name][0]:
        if text.count(old) != 1:
            pytest.fail(f"broken copy {name}: {old!r} is {text.count(old)} times in fe_oterm.v")
        text = text.replace(old, new)
    return text


@pytest.mark.parametrize("name", BROKEN)
def test_broken_copy_is_caught(tmp_path, name):
    found = problems(tmp_path, broken(name))
    assert any(problem.startswith(BROKEN[name][1]) for problem in found), found


# The parsers on output they cannot judge
@pytest.mark.parametrize("case", ["oterm_model_steps_cut_short.txt",
                                  "oterm_model_steps_garbled.txt",
                                  "oterm_model_steps_out_of_order.txt", "oterm_model_empty.txt"])
def test_step_output_that_cannot_be_judged_fails(case):
    with pytest.raises(BenchError):
        step_problems((CASES / case).read_text())


@pytest.mark.parametrize("case", ["oterm_model_vectors_cut_short.txt",
                                  "oterm_model_vectors_garbled.txt", "oterm_model_empty.txt"])
def test_vector_output_that_cannot_be_judged_fails(case):
    with pytest.raises(BenchError):
        vector_problems((CASES / case).read_text())


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        problems(tmp_path, MODEL.read_text())


def test_model_that_icarus_rejects_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="iverilog rejects oterm_model_steps.v"):
        problems(tmp_path, MODEL.read_text() + "garbled")


def test_floating_l_is_a_problem():
    lines = [f"STEP {number} L={l} Y={y}" for number, (*_, l, y) in enumerate(STEPS, 1)]
    assert step_problems("\n".join(lines)) == []
    assert step_problems("\n".join(lines[:3] + ["FLOAT 2000"] + lines[3:])) == [
        "L floats at 2000 ps"]


@pytest.mark.parametrize("wanted, found", [("0", "1"), ("1", "0"), ("x", "0"), ("0", "x")])
def test_wrong_level_is_a_problem(wanted, found):
    lines = [f"STEP {number} L={l} Y={y}" for number, (*_, l, y) in enumerate(STEPS, 1)]
    at = next(number for number, step in enumerate(STEPS) if step[-1] == wanted)
    lines[at] = lines[at][:-1] + found
    assert step_problems("\n".join(lines)) == [f"{STEPS[at][0]}: Y is {found}, not {wanted}"]


def test_vector_that_resolves_otherwise_is_a_problem():
    lines = [f"VECTOR {vector} {int(vector == '10')}" for vector in vectors()]
    assert vector_problems("\n".join(lines)) == []
    lines[5] = f"VECTOR {vectors()[5][0]}x {lines[5][-1]}"
    assert vector_problems("\n".join(lines)) == [
        f"vector 6 ({vectors()[5]}): the inputs resolve to {vectors()[5][0]}x"]


# make char's copy with specify delays, L an input of the Liberty cell
def liberty_cell():
    slews, loads = tables.SLEWS[:3], tables.loads(0.5)[:3]

    def table(name, value):
        return liberty.Table(name, slews, loads, [[value] * 3] * 3)

    timings = [liberty.Timing(pin, sense, cell_rise=table("cell_rise", 0.04),
                              cell_fall=table("cell_fall", 0.03))
               for pin, sense in (("REQ", "positive_unate"), ("L", "negative_unate"))]
    inputs = [liberty.Input(pin, 0.002, 0.002, (0.002, 0.002), (0.002, 0.002)) for pin in INPUTS]
    output = liberty.Output("Y", "REQ & !L", 0.5, 0.001, timings)
    return liberty.Cell("fe_oterm", 10.0, inputs=inputs, outputs=[output])


def test_copy_with_specify_delays_passes(tmp_path):
    text = verilog.with_delays(MODEL.read_text(), liberty_cell(), "models/fe_oterm.v",
                               "lib/x.lib")
    assert "(L => Y) = (0.04, 0.03);" in text
    assert problems(tmp_path, text, ("-gspecify",)) == []
