"""benches/term.sp on the schematics at typ: its D1 margin against a second deck, and a Y that REQ does not gate."""

import importlib.util
import re
from pathlib import Path

import pytest
from test_kitcmp import figures, kit_root, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "term.sp"
PARTS = ROOT / "tests" / "cases" / "term_d1_parts.sp"
SCHEMATICS = ROOT / "cells"
CELLS = ("fe_pterm", "fe_xpt", "fe_oterm", "fe_dly")
VDD = 1.2
COARSE_PASS = "* Coarse pass"
# The second deck has no OR plane and no fe_oterm, and steps at most 2 ps against the slice's 5 ps
AGREEMENT_PS = 15.0

spec = importlib.util.spec_from_file_location("term_judge", ROOT / "benches" / "term.py")
term = importlib.util.module_from_spec(spec)
spec.loader.exec_module(term)


def header(cells):
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    includes = "".join(f".include {path}\n" for path in cells.values())
    return f".lib {models} mos_tt\n.temp 25\n.param vdd={VDD}\n{includes}"


def schematics(**replaced):
    cells = {cell: SCHEMATICS / f"{cell}.spice" for cell in CELLS}
    cells.update(replaced)
    for path in cells.values():
        if not path.is_file():
            pytest.fail(f"{path} is missing")
    return cells


def bench_text(configurations=None):
    """benches/term.sp, with its coarse pass cut down to some configurations or left out."""
    title, body = BENCH.read_text().split("\n", 1)
    head, coarse = body.split(COARSE_PASS, 1)
    if configurations is None:
        return title, head + ".endc\n.end\n"
    coarse, count = re.subn(r"^foreach index .*$", "foreach index " + " ".join(configurations),
                            coarse, flags=re.MULTILINE)
    if count != 1:
        pytest.fail(f"{BENCH}: no foreach line in its coarse pass")
    return title, head + COARSE_PASS + coarse


@pytest.fixture(scope="module")
def fine_run(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("term_fine")
    title, body = bench_text()
    ngspice(f"{title}\n{header(schematics())}{body}", folder)
    return folder


def test_d1_margin_matches_its_parts_in_a_second_deck(fine_run, tmp_path):
    margins = term.judge_margins(term.read_waves(fine_run / term.FINE, term.FINE_COLUMNS),
                                 term.read_switching(fine_run))
    title, body = PARTS.read_text().split("\n", 1)
    parts = figures(ngspice(f"{title}\n{header(schematics())}{body}", tmp_path),
                    ("first_ps", "discharge_ps"))
    assert margins.d1_ps == pytest.approx(parts["first_ps"] - parts["discharge_ps"], abs=AGREEMENT_PS)


def test_share_margin_uses_the_printed_switching_point(fine_run):
    switching = term.read_switching(fine_run)
    assert 0.3 * VDD < switching < 0.6 * VDD


def test_output_that_req_does_not_gate_fails_in_the_precharge(kit, tmp_path):
    text = (SCHEMATICS / "fe_oterm.spice").read_text()
    text, count = re.subn(r"^(XMNN \S+) REQN", r"\1 VSS", text, flags=re.MULTILINE)
    text, more = re.subn(r"^(XMPN \S+) REQN", r"\1 VSS", text, flags=re.MULTILINE)
    if count != 1 or more != 1:
        pytest.fail("cells/fe_oterm.spice: no NOR devices XMNN and XMPN on REQN")
    ungated = tmp_path / "fe_oterm.spice"
    ungated.write_text(text)
    run = tmp_path / "run"
    run.mkdir()
    title, body = bench_text(["0"])
    ngspice(f"{title}\n{header(schematics(fe_oterm=ungated))}{body}", run)
    errors = term.judge_function(term.read_waves(run / term.COARSE.format(0), term.COARSE_COLUMNS)).errors
    assert len(errors) == 8 and all("falls" in error for error in errors)
