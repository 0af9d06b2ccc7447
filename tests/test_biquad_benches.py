import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from ophel_sizer import equations, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STANDIN = ROOT / "tests" / "cases" / "biquad_standin.spice"
LEVELS = ROOT / "build" / "spice" / "cfta_levels.spice"
SHARED = ["biquad_dut.spice", "biquad_pex_dut.spice", "biquad_rig.spice", "biquad_f0.spice", "biquad_search.spice",
          "biquad_probe.spice", "biquad_reach.spice", "biquad_quiet.spice"]
CELL_INCLUDES = ["build/spice/kit.spice", "build/xschem/cfta1.spice", "build/xschem/cfta2.spice",
                 "build/xschem/biquad.spice"]
PEX_INCLUDES = ["build/spice/kit.spice", "build/spice/biquad_pex.spice"]
RIG = "benches/biquad_rig.spice"
CODES = range(1, 32)
OUTPUTS = ["lp", "bp", "hp", "br", "ap"]
MULTIPLES = {"0p1": 0.1, "0p5": 0.5, "1": 1, "2": 2, "10": 10}
VCM = 0.9


# STAND-IN

def defaults():
    """The parameters of the stand-in, as its .subckt line gives them."""
    text = STANDIN.read_text()
    header = re.search(r"(?m)^\.subckt biquad .*\n((?:\+.*\n)+)", text)
    return {name: equations.number(value) for name, value in re.findall(r"(\w+)=(\S+)", header.group(1))}


def standin(**changes):
    """The stand-in's text with some of its parameters changed."""
    text = STANDIN.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"(?m)^(\+.*\b{name}=)\S+", rf"\g<1>{value!r}", text)
        assert count == 1, f"the stand-in has no parameter {name}"
    return text


def gm(parameters, code):
    return parameters["gm_base"] + parameters["gm_step"] * code


def crossing(f0_first, f0_step, first=1):
    """gm_base and gm_step (S) that put f0 at f0_first at the code `first` and change it by f0_step a code."""
    c = defaults()["c1"]
    step = 2 * math.pi * c * f0_step
    return {"gm_base": 2 * math.pi * c * f0_first - step * first, "gm_step": step}


# EQUATIONS

@pytest.fixture(scope="module")
def ideal():
    return equations.analyse()


def values(parameters, code):
    return {"gm1": gm(parameters, code), "gm2": gm(parameters, code), "c1": parameters["c1"], "c2": parameters["c2"]}


def ideal_number(expression, analysis, parameters, code):
    symbols = analysis.block.symbols
    return float(expression.subs({symbols[name]: value for name, value in values(parameters, code).items()}))


def ideal_f0(analysis, parameters, code):
    return ideal_number(analysis.f0, analysis, parameters, code)


def ideal_db(analysis, parameters, code, output, frequency):
    transfer = analysis.outputs[output].transfer
    return 20 * math.log10(abs(equations.evaluate(transfer, analysis.block, frequency, values(parameters, code))))


def nearest_code(analysis, parameters, target=1e6):
    """The code whose f0 lies nearest the target in log, by trying every code."""
    f0 = {code: ideal_f0(analysis, parameters, code) for code in CODES}
    if not min(f0.values()) <= target <= max(f0.values()):
        return None
    return min(CODES, key=lambda code: (abs(math.log(f0[code] / target)), code))


def lowest_reaching(analysis, parameters, target=2e6):
    return next((code for code in CODES if ideal_f0(analysis, parameters, code) >= target), None)


# RUNS
# Each run lays out the decks' own include tree in its folder, with the stand-in as the biquad
# netlist and empty files for the kit and the two CFTA netlists, so the decks run as written.

def lay_out(folder, text):
    (folder / "benches").mkdir(parents=True)
    for name in SHARED:
        shutil.copy(BENCHES / name, folder / "benches" / name)
    for name in CELL_INCLUDES + PEX_INCLUDES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("* left empty: the stand-in needs no kit models and no CFTA cells\n")
    (folder / "build" / "xschem" / "biquad.spice").write_text(text)
    (folder / "build" / "spice" / "biquad_pex.spice").write_text(as_pex(text))
    assert LEVELS.exists(), f"{LEVELS} is missing: run make first"
    shutil.copy(LEVELS, folder / "build" / "spice" / LEVELS.name)


def as_pex(text):
    """The stand-in under the name that the quiet bench places."""
    text, count = re.subn(r"(?m)^(\.subckt|\.ends) biquad\b", r"\g<1> biquad_pex", text)
    assert count == 2
    return text


def deck(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    title, _, rest = text.partition("\n")
    return title + "\n.param vdd=1.8\n" + rest


def run(folder, bench, figures=(), **changes):
    lay_out(folder, standin(**changes))
    return spice.run(deck(bench), folder, name=bench, values=figures)


def simulated_codes(log):
    return [int(code) for code in re.findall(r"(?m)^f0 at IS code (\d+):", log)]


def judged(bench):
    """The figures of a bench that the locked limits name."""
    rows = tomllib.loads((ROOT / "signoff" / "biquad.limits.toml").read_text())["spec"]
    return [row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith(bench + ".")]


AC_FIGURES = ["code_1mhz", "f0_mhz", "q", "q_lp", "ap_ripple_db"] + [
    f"{output}_db_{label}" for output in OUTPUTS for label in MULTIPLES]
SUPPLY_FIGURES = ["code_1mhz", "idd_ua", "code_2mhz", "idd_2mhz_ua"]


# DECK FORM

def test_decks_take_vdd_and_cells_from_signoff():
    for dut, includes in (("biquad_dut.spice", CELL_INCLUDES), ("biquad_pex_dut.spice", PEX_INCLUDES)):
        assert re.findall(r"(?m)^\.include (\S+)$", (BENCHES / dut).read_text()) == includes + [RIG], dut
    rig = (ROOT / RIG).read_text()
    assert re.findall(r"(?m)^\.include (\S+)$", rig) == ["build/spice/cfta_levels.spice"]
    assert re.search(r"(?m)^\.param vdd_level=\{vdd\}$", rig)
    for bench in ("tune", "ac", "supply", "quiet"):
        text = (BENCHES / f"{bench}.sp").read_text()
        dut = "benches/biquad_pex_dut.spice" if bench == "quiet" else "benches/biquad_dut.spice"
        assert re.findall(r"(?m)^\.include (\S+)$", text)[0] == dut, bench
        assert not re.search(r"(?im)^\s*\.(param vdd\s*=|lib\b)", text), bench
        assert re.search(r"(?m)^set num_threads=1$", text), bench


def test_both_duts_place_the_block_alike():
    plain, = re.findall(r"(?m)^xdut (.*) biquad$", (BENCHES / "biquad_dut.spice").read_text())
    pex, = re.findall(r"(?m)^xdut (.*) biquad_pex$", (BENCHES / "biquad_pex_dut.spice").read_text())
    assert pex == plain


def test_outputs_are_held_at_vcm():
    rig = (ROOT / RIG).read_text()
    for output in OUTPUTS:
        assert re.search(rf"(?m)^v{output} {output} 0 \{{vcm_level\}}$", rig), output
    assert re.search(rf"(?m)^\.param vcm_level={VCM}$", LEVELS.read_text())


def test_search_exists_once():
    for bench in ("ac", "supply"):
        text = (BENCHES / f"{bench}.sp").read_text()
        assert "benches/biquad_search.spice" in text
        assert "while" not in text and "meas ac bp_" not in text, bench
    assert "meas ac bp_" not in (BENCHES / "tune.sp").read_text()


# TUNE

def test_tune_against_the_equations(tmp_path, ideal):
    result = run(tmp_path, "tune", judged("tune"))
    parameters = defaults()
    assert result.values["f0_low_mhz"] * 1e6 == pytest.approx(ideal_f0(ideal, parameters, 1), rel=1e-3)
    assert result.values["f0_high_mhz"] * 1e6 == pytest.approx(ideal_f0(ideal, parameters, 31), rel=1e-3)
    assert simulated_codes(result.log) == [1, 31]


def test_tune_keeps_the_code_order_when_f0_falls(tmp_path, ideal):
    parameters = defaults() | crossing(3e6, -0.09e6)
    result = run(tmp_path, "tune", judged("tune"), **crossing(3e6, -0.09e6))
    assert result.values["f0_low_mhz"] * 1e6 == pytest.approx(ideal_f0(ideal, parameters, 1), rel=1e-3)
    assert result.values["f0_high_mhz"] * 1e6 == pytest.approx(ideal_f0(ideal, parameters, 31), rel=1e-3)
    assert result.values["f0_low_mhz"] > result.values["f0_high_mhz"]


def swinging(amplitude=1e-6):
    """Changes that add a sine of 1 MHz to the low-pass output, its amplitude in proportion to the code."""
    text = standin().replace("Blp vss lp I = V(gm,vss)*V(z1,vss)",
                             f"Blp vss lp I = V(gm,vss)*V(z1,vss) + {amplitude!r}*V(code,vss)/31*sin(6.283185307e6*time)")
    assert "sin(" in text
    return text


def test_tune_reads_no_f0_high_where_code_31_swings(tmp_path):
    lay_out(tmp_path, swinging())
    result = spice.run(deck("tune"), tmp_path, name="tune", values=["f0_low_mhz", "pp_up31_cmax_ua"])
    assert result.values["pp_up31_cmax_ua"] == pytest.approx(2, rel=0.01)
    assert "note: code 31 does not power up quiet" in result.log
    with pytest.raises(spice.SpiceError, match="printed no value for f0_high_mhz"):
        spice.parse_values(result.log, ["f0_high_mhz"])
    assert simulated_codes(result.log) == [1]


def test_band_pass_edges_outside_the_sweep_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="band-pass -3 dB points of IS code 1 lie outside the sweep"):
        run(tmp_path, "tune", judged("tune"), gm_step=0.01e-6)


# 1 MHZ SEARCH
# Each case names f0 at the first code of a crossing and its change per code. In the rising
# and falling cases marked "log", the code nearest in log is not the one nearest in hertz.

SEARCH_CASES = {
    "rising, lower code nearer": {},
    "rising, upper code nearer in log": crossing(0.9e6, 0.205e6, first=4),
    "falling, lower code nearer in log": crossing(1.105e6, -0.205e6, first=27),
    "falling, upper code nearer": crossing(1.06e6, -0.07e6, first=20),
    "rising, top code just reaches": crossing(1.01e6, 0.03e6, first=31),
    "rising, bottom code just reaches": crossing(0.99e6, 0.1e6, first=1),
}


# The search starts at the record's code and its neighbour, steps away in steps that double,
# and bisects the last step: from any start it simulates at most 2 + 5 + 4 codes.
SEARCH_MOST = 11


@pytest.mark.parametrize("case", SEARCH_CASES)
def test_search_picks_the_code_nearest_in_log(tmp_path, ideal, case):
    changes = SEARCH_CASES[case]
    parameters = defaults() | changes
    expected = nearest_code(ideal, parameters)
    assert expected is not None
    if "in log" in case:
        hertz = min(CODES, key=lambda code: abs(ideal_f0(ideal, parameters, code) - 1e6))
        assert hertz != expected, "the case does not tell log from hertz"
    result = run(tmp_path, "ac", AC_FIGURES, **changes)
    assert result.values["code_1mhz"] == expected
    assert result.values["f0_mhz"] * 1e6 == pytest.approx(ideal_f0(ideal, parameters, expected), rel=1e-3)
    assert len(simulated_codes(result.log)) <= SEARCH_MOST + 1   # the ac bench runs its code once more


def test_search_from_a_start_next_to_the_answer_takes_two_codes(tmp_path, ideal):
    # The stand-in's own f0 crosses 1 MHz between codes 8 and 9, and the record's code is 8.
    assert nearest_code(ideal, defaults()) == 8
    result = run(tmp_path, "ac", AC_FIGURES)
    assert simulated_codes(result.log) == [8, 9, 8]


@pytest.mark.parametrize("changes", [crossing(0.99e6, 0.02e6, first=31), crossing(1.01e6, 0.1e6, first=1),
                                     crossing(1.01e6, -0.02e6, first=31)],
                         ids=["rising, top code just short", "rising, bottom code just above",
                              "falling, top code just above"])
@pytest.mark.parametrize("bench", ["ac", "supply"])
def test_no_code_at_1mhz_fails(tmp_path, ideal, changes, bench):
    assert nearest_code(ideal, defaults() | changes) is None
    with pytest.raises(spice.SpiceError, match=r"ngspice reports: Error: no IS code reaches 1 MHz \(f0 is "):
        run(tmp_path, bench, **changes)
    log = (tmp_path / f"{bench}.log").read_text()
    assert re.search(r"(?m)^Error: no IS code reaches 1 MHz", log), "signoff voids a run on a line that starts with Error"
    codes = simulated_codes(log)
    assert codes[-1] in (1, 31) and f"at code {codes[-1]}, the end of the range" in log
    assert len(codes) <= SEARCH_MOST


# Q

def test_q_against_the_equations(tmp_path, ideal):
    # C2 = 4 C1 gives Q = 2, and swapping C1 and C2 would give 0.5
    changes = {"c1": 4.15e-12, "c2": 16.6e-12}
    parameters = defaults() | changes
    result = run(tmp_path, "ac", AC_FIGURES, **changes)
    code = int(result.values["code_1mhz"])
    expected = ideal_number(ideal.q, ideal, parameters, code)
    assert expected == pytest.approx(2)
    assert result.values["q"] == pytest.approx(expected, rel=0.01)
    assert result.values["q_lp"] == pytest.approx(expected, rel=0.01)


def test_no_low_pass_peaking_prints_no_q_lp(tmp_path):
    result = run(tmp_path, "ac", ["q"], c1=16.6e-12, c2=4.15e-12)
    assert result.values["q"] == pytest.approx(0.5, rel=0.01)
    assert "the low-pass response does not peak" in result.log
    with pytest.raises(spice.SpiceError, match="printed no value for q_lp"):
        spice.parse_values(result.log, ["q_lp"])


# OUTPUT SHAPES

@pytest.fixture(scope="module")
def shapes(tmp_path_factory):
    changes = {"c1": 4.15e-12, "c2": 16.6e-12}
    return defaults() | changes, run(tmp_path_factory.mktemp("shapes"), "ac", AC_FIGURES, **changes).values


@pytest.mark.parametrize("output", OUTPUTS)
def test_output_shape_against_the_equations(shapes, ideal, output):
    parameters, figures = shapes
    code = int(figures["code_1mhz"])
    f0 = figures["f0_mhz"] * 1e6
    for label, multiple in MULTIPLES.items():
        if multiple > 2:
            continue
        expected = ideal_db(ideal, parameters, code, output, multiple * f0)
        measured = figures[f"{output}_db_{label}"]
        if expected < -40:
            # A notch has no finite level to match, so both need only lie deep.
            assert measured < -40, (output, label)
        else:
            assert measured == pytest.approx(expected, abs=1.0), (output, label)


def test_band_reject_notch_is_at_f0(shapes):
    _, figures = shapes
    assert figures["br_db_1"] < -40
    assert figures["br_db_0p1"] > -1 and figures["br_db_10"] > -1


def test_all_pass_ripple_is_flat_on_an_exact_all_pass(shapes):
    _, figures = shapes
    assert 0 <= figures["ap_ripple_db"] < 0.01


def test_all_pass_ripple_sees_a_band_pass_error(tmp_path, ideal):
    # The BP copy into ap is made 20 % weak, and every other output stays as it was.
    text = standin().replace("Bap vss ap I = V(gm,vss)*(V(z1,vss) - V(z2,vss))",
                             "Bap vss ap I = V(gm,vss)*(V(z1,vss) - 0.8*V(z2,vss))")
    lay_out(tmp_path, text)
    result = spice.run(deck("ac"), tmp_path, name="ac", values=["ap_ripple_db"])
    assert result.values["ap_ripple_db"] > 1


# SUPPLY

SUPPLY_CASES = {
    "rising": {},
    "rising, top code just reaches 2 MHz": crossing(2.01e6, 0.06e6, first=31),
    "falling, code 1 reaches 2 MHz": crossing(2.2e6, -0.06e6),
}


@pytest.mark.parametrize("case", SUPPLY_CASES)
def test_supply_picks_both_codes(tmp_path, ideal, case):
    changes = SUPPLY_CASES[case]
    parameters = defaults() | changes
    result = run(tmp_path, "supply", SUPPLY_FIGURES, **changes)
    figures = result.values
    assert figures["code_1mhz"] == nearest_code(ideal, parameters)
    assert figures["code_2mhz"] == lowest_reaching(ideal, parameters)
    for code, current in ((figures["code_1mhz"], figures["idd_ua"]), (figures["code_2mhz"], figures["idd_2mhz_ua"])):
        assert current * 1e-6 == pytest.approx(parameters["idd_base"] + parameters["idd_step"] * code, rel=1e-6)
    assert len(simulated_codes(result.log)) <= 12


@pytest.mark.parametrize("changes", [crossing(1.99e6, 0.06e6, first=31), crossing(1.99e6, -0.06e6)],
                         ids=["rising, top code just short", "falling, code 1 just short"])
def test_supply_without_a_2mhz_code_says_so(tmp_path, ideal, changes):
    assert lowest_reaching(ideal, defaults() | changes) is None
    result = run(tmp_path, "supply", ["code_1mhz", "idd_ua"], **changes)
    assert "note: no IS code reaches 2 MHz" in result.log
    with pytest.raises(spice.SpiceError, match="printed no value for idd_2mhz_ua"):
        spice.parse_values(result.log, ["idd_2mhz_ua"])


# QUIET
# The stand-in is linear and has no swing of its own. The added sine shows that each case runs at
# its own code and that the swing is read peak to peak in uA.

QUIET_CASES = [f"pp_{event}{code}_{cin}_ua" for cin in ("c0", "cmax") for event in ("up", "step") for code in ("31", "2mhz")]
QUIET_FIGURES = QUIET_CASES + ["code_1mhz", "code_2mhz", "lp_pp_ua"]


def test_quiet_standin_reads_no_swing(tmp_path, ideal):
    figures = run(tmp_path, "quiet", QUIET_FIGURES).values
    assert figures["code_1mhz"] == nearest_code(ideal, defaults())
    assert figures["code_2mhz"] == lowest_reaching(ideal, defaults())
    assert all(abs(figures[case]) < 1e-6 for case in QUIET_CASES)
    assert figures["lp_pp_ua"] == max(figures[case] for case in QUIET_CASES)


def test_quiet_reads_each_case_at_its_code(tmp_path, ideal):
    lay_out(tmp_path, swinging())
    figures = spice.run(deck("quiet"), tmp_path, name="quiet", values=QUIET_FIGURES).values
    code = lowest_reaching(ideal, defaults())
    for case in QUIET_CASES:
        expected = 2 if "31" in case else 2 * code / 31
        assert figures[case] == pytest.approx(expected, rel=0.01), case
    assert figures["lp_pp_ua"] == pytest.approx(2, rel=0.01)


def test_quiet_without_a_2mhz_code_prints_no_worst(tmp_path):
    result = run(tmp_path, "quiet", ["code_1mhz", "pp_up31_c0_ua", "pp_step31_cmax_ua"], **crossing(1.99e6, 0.06e6, first=31))
    assert "note: no IS code reaches 2 MHz" in result.log
    for name in ("code_2mhz", "pp_up2mhz_c0_ua", "lp_pp_ua"):
        with pytest.raises(spice.SpiceError, match=f"printed no value for {name}"):
            spice.parse_values(result.log, [name])


def cut_short(bench, before="set quiet_code = 31\n"):
    """The deck with its first quiet case stopped at 30 us, before the window, as an aborted transient ends."""
    text = deck(bench)
    assert before in text, bench
    return text.replace(before, before + "stop when time > 30e-6\n", 1)


def test_quiet_case_that_ends_before_its_window_prints_no_swing(tmp_path):
    lay_out(tmp_path, standin())
    result = spice.run(cut_short("quiet"), tmp_path, name="quiet", values=["code_1mhz", "pp_step31_c0_ua"])
    assert "note: case up31_c0 ended before its window" in result.log
    for name in ("pp_up31_c0_ua", "lp_pp_ua"):
        with pytest.raises(spice.SpiceError, match=f"printed no value for {name}"):
            spice.parse_values(result.log, [name])


def test_tune_prints_no_f0_high_where_its_power_up_ends_before_the_window(tmp_path):
    lay_out(tmp_path, standin())
    result = spice.run(cut_short("tune"), tmp_path, name="tune", values=["f0_low_mhz"])
    assert "note: the power-up at code 31 ended before its window" in result.log
    with pytest.raises(spice.SpiceError, match="printed no value for f0_high_mhz"):
        spice.parse_values(result.log, ["f0_high_mhz"])


# SUPPLY DIP
# The dip deck runs outside CI. Its cases run at the 1 MHz code and read the swing from 50 us
# after the dip ends at 25.2 us, so a swing that starts only at 70 us is read and one that ends
# there is not.

DIP_CASES = ["pp_dip_c0_ua", "pp_dip_cmax_ua"]


def windowed(start=None, stop=None, amplitude=1e-6):
    """The swinging stand-in with its sine only after start or only before stop (s)."""
    gate = f"u(time-{start!r})" if start is not None else f"u({stop!r}-time)"
    text = standin().replace("Blp vss lp I = V(gm,vss)*V(z1,vss)",
                             f"Blp vss lp I = V(gm,vss)*V(z1,vss) + {amplitude!r}*V(code,vss)/31*sin(6.283185307e6*time)*{gate}")
    assert "sin(" in text
    return text


def test_dip_reads_each_case_at_the_1mhz_code(tmp_path, ideal):
    lay_out(tmp_path, windowed(start=70e-6))
    figures = spice.run(deck("quiet_dip"), tmp_path, name="quiet_dip", values=DIP_CASES + ["code_1mhz", "dip_pp_ua"]).values
    code = nearest_code(ideal, defaults())
    assert figures["code_1mhz"] == code
    for case in DIP_CASES:
        assert figures[case] == pytest.approx(2 * code / 31, rel=0.01), case
    assert figures["dip_pp_ua"] == max(figures[case] for case in DIP_CASES)


def test_dip_reads_no_swing_that_ends_before_its_window(tmp_path):
    lay_out(tmp_path, windowed(stop=70e-6))
    figures = spice.run(deck("quiet_dip"), tmp_path, name="quiet_dip", values=DIP_CASES + ["dip_pp_ua"]).values
    assert all(abs(figures[case]) < 1e-6 for case in DIP_CASES)


def test_dip_that_ends_before_its_window_prints_no_worst(tmp_path):
    lay_out(tmp_path, standin())
    result = spice.run(cut_short("quiet_dip", "set quiet_dip = 0.9\n"), tmp_path, name="quiet_dip", values=["code_1mhz"])
    assert "note: a case ended before its window" in result.log
    with pytest.raises(spice.SpiceError, match="printed no value for dip_pp_ua"):
        spice.parse_values(result.log, ["dip_pp_ua"])


def test_dip_without_the_dut_include_fails(tmp_path):
    lay_out(tmp_path, standin())
    text = deck("quiet_dip").replace(".include benches/biquad_pex_dut.spice\n", "")
    with pytest.raises(spice.SpiceError):
        spice.run(text, tmp_path, name="quiet_dip", values=["dip_pp_ua"])


# FIGURES OF THE LIMITS

@pytest.mark.parametrize("bench", ["tune", "ac", "supply"])
def test_every_judged_figure_is_printed_once(tmp_path, bench):
    names = judged(bench)
    assert names, f"the limits name no figure of {bench}"
    run(tmp_path, bench, names)


@pytest.mark.parametrize("log, message", [
    ("q = 1.0e+00\n", "printed no value for f0_mhz"),
    ("q = 1.0e+00\nf0_mhz = 1.0x\n", "cannot read the line"),
    ("q = 1.0e+00\nf0_mhz = nan\n", "not a finite number"),
    ("q = 1.0e+00\nf0_mhz = 1.0\nq = 1.1\n", "printed twice"),
])
def test_garbled_or_missing_figure_fails(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse_values(log, ["q", "f0_mhz"])

