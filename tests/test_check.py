"""The prediction check: its comparison rules, and the predictions of two records against ngspice at tt."""

import copy
import json
import math
from pathlib import Path

import pytest

from ophel_sizer import check, predict

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "specs" / "biquad.json"
Q2_K2 = ROOT / "tests" / "cases" / "sizing" / "q2_k2.json"
BUILT = ROOT / "build" / "tables"


def figures(scale=1.0, **changes):
    base = {"gm1_1mhz_us": 60.0, "gm2_1mhz_us": 60.0, "gm1_xn_1mhz_us": -60.0, "gm2_xn_1mhz_us": -60.0,
            "gm1_lowest_us": 7.5, "gm2_lowest_us": 7.5,
            "f0_hz": 1e6, "q": 1.0, "noise_na": 20.0, "idd_ua": 170.0, "bw_hz": 1e6}
    base = {k: v * scale for k, v in base.items()}
    base.update(changes)
    return base


# COMPARISON RULES

@pytest.mark.parametrize("figure", list(check.BOUNDS))
@pytest.mark.parametrize("sign", [1, -1])
def test_each_bound_holds_and_just_past_it_fails(figure, sign):
    bound = check.BOUNDS[figure][0]
    measured = figures()
    inside = figures(**{figure: measured[figure] * (1 + sign * bound * 0.999)})
    outside = figures(**{figure: measured[figure] * (1 + sign * bound * 1.001)})
    assert all(row.passed for row in check.compare(inside, measured))
    failed = [row.figure for row in check.compare(outside, measured) if not row.passed]
    assert failed == [figure]


@pytest.mark.parametrize("side", ["predicted", "measured"])
def test_missing_figure_fails(side):
    short = figures()
    del short["noise_na"]
    args = (short, figures()) if side == "predicted" else (figures(), short)
    with pytest.raises(check.CheckError, match=f"the {side} figures have no noise_na"):
        check.compare(*args)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "20", None, True])
def test_garbled_figure_fails(value):
    with pytest.raises(check.CheckError, match="is not a finite number"):
        check.compare(figures(noise_na=value), figures())


def test_zero_measured_figure_fails():
    with pytest.raises(check.CheckError, match="is zero"):
        check.compare(figures(), figures(q=0.0))


def test_report_names_the_figures_outside():
    rows = check.compare(figures(q=1.5), figures())
    text = check.report(rows)
    assert "FAIL" in text and "outside: q" in text and f"{len(check.BOUNDS) - 1} of {len(check.BOUNDS)} figures" in text


def test_bench_without_its_includes_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* a bench that lost its includes\n.end\n")
    with pytest.raises(check.CheckError, match="has no line"):
        check.bench_deck({key: tmp_path / "x" for key in check.INCLUDES}, bench)


def test_record_without_capacitors_fails():
    rec = json.loads(RECORD.read_text())
    del rec["capacitors"]
    with pytest.raises(check.CheckError, match="no capacitors section"):
        check.levels_include(rec)


def test_levels_include_carries_the_record():
    rec = json.loads(RECORD.read_text())
    text = check.levels_include(rec)
    assert f".param c2_value={rec['capacitors']['c2']!r}" in text
    code = rec["transconductor"]["code_1mhz"]
    assert all(f".param is_code{k}={code >> k & 1}" in text for k in range(5))
    assert ".param low_code0=1" in text and ".param low_code1=0" in text


# THE COMMITTED RECORD ON ITS SCHEMATIC NETLISTS

@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    for name in ("cfta1", "cfta2"):
        assert (ROOT / "build" / "xschem" / f"{name}.spice").is_file(), "run make cells first"
    rec = json.loads(RECORD.read_text())
    measured = check.measure(rec, tmp_path_factory.mktemp("committed"), source=str(RECORD))
    return rec, measured


def test_committed_record_predictions_against_ngspice(committed):
    rec, measured = committed
    rows = check.compare(check.predicted(rec, BUILT), measured)
    print(check.report(rows))
    assert [row.figure for row in rows if not row.passed] == []


def test_k_two_times_too_large_fails(committed, monkeypatch):
    rec, measured = committed
    original = predict.pair_unit

    def doubled(*args, **kwargs):
        unit = original(*args, **kwargs)
        unit.k_param *= 2
        return unit

    monkeypatch.setattr(predict, "pair_unit", doubled)
    failed = {row.figure for row in check.compare(check.predicted(rec, BUILT), measured) if not row.passed}
    assert {"gm1_1mhz_us", "gm2_1mhz_us", "gm1_lowest_us", "gm2_lowest_us", "f0_hz"} <= failed


def test_lost_body_effect_fails(committed, monkeypatch):
    rec, measured = committed
    monkeypatch.setattr(predict, "body_gm", lambda *args, **kwargs: 0.0)
    failed = {row.figure for row in check.compare(check.predicted(rec, BUILT), measured) if not row.passed}
    assert {"gm1_1mhz_us", "gm2_1mhz_us"} <= failed


def test_xn_taken_with_the_wrong_sign_fails(committed):
    rec, measured = committed
    flipped = dict(measured, gm1_xn_1mhz_us=-measured["gm1_xn_1mhz_us"])
    failed = {row.figure for row in check.compare(check.predicted(rec, BUILT), flipped) if not row.passed}
    assert failed == {"gm1_xn_1mhz_us"}


# A RECORD AT Q = 2 AND k = 2, FROM ITS OWN CELL NETLISTS

@pytest.fixture(scope="module")
def q2_k2(tmp_path_factory):
    rec = json.loads(Q2_K2.read_text())
    assert rec["targets"]["q"] == 2 and rec["targets"]["k"] == 2
    folder = tmp_path_factory.mktemp("q2_k2")
    netlists = check.cell_netlists(rec, folder / "cells", str(Q2_K2))
    return rec, check.measure(rec, folder / "run", netlists, str(Q2_K2))


def test_q2_k2_record_predictions_against_ngspice(q2_k2):
    rec, measured = q2_k2
    rows = check.compare(check.predicted(rec, BUILT), measured)
    print(check.report(rows))
    assert [row.figure for row in rows if not row.passed] == []
    assert measured["q"] == pytest.approx(2.0, rel=0.15)
    assert measured["gm1_1mhz_us"] == pytest.approx(2 * measured["gm2_1mhz_us"], rel=0.05)


def test_q2_k2_swapped_capacitors_fail(q2_k2):
    rec, measured = q2_k2
    swapped = copy.deepcopy(rec)
    caps = swapped["capacitors"]
    assert not math.isclose(caps["c1"], caps["c2"], rel_tol=0.1)
    caps["c1"], caps["c2"] = caps["c2"], caps["c1"]
    caps["c1_plates"], caps["c2_plates"] = caps["c2_plates"], caps["c1_plates"]
    failed = {row.figure for row in check.compare(check.predicted(swapped, BUILT), measured) if not row.passed}
    assert "q" in failed


def test_q2_k2_swapped_transconductances_fail(q2_k2):
    rec, measured = q2_k2
    swapped = copy.deepcopy(rec)
    cells_ = swapped["cells"]
    assert cells_["cfta1"]["scale"] != cells_["cfta2"]["scale"]
    cells_["cfta1"]["scale"], cells_["cfta2"]["scale"] = cells_["cfta2"]["scale"], cells_["cfta1"]["scale"]
    failed = {row.figure for row in check.compare(check.predicted(swapped, BUILT), measured) if not row.passed}
    assert {"gm1_1mhz_us", "gm2_1mhz_us", "q"} <= failed
