import cmath
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest
import sympy

from ophel_sizer import cli, equations, paper, spice
from ophel_sizer.equations import EquationError, s

CASES = Path(__file__).parent / "cases" / "equations"
Gm1, Gm2, C1, C2 = paper.Gm1, paper.Gm2, paper.C1, paper.C2
D = C1 * C2 * s**2 + C1 * Gm2 * s + Gm1 * Gm2


@pytest.fixture(scope="module")
def ideal():
    return equations.analyse()


@pytest.fixture(scope="module")
def nonideal():
    return equations.analyse(ideal=False)


def patched(tmp_path, name):
    """A copy of the model with one of the test patches applied."""
    (tmp_path / "models").mkdir()
    shutil.copy(equations.MODEL, tmp_path / "models")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(CASES / name)], check=True)
    return tmp_path / "models" / equations.MODEL.name


def model_with(old, new):
    text = equations.MODEL.read_text()
    assert old in text
    return text.replace(old, new)


# DERIVED TABLE

def test_denominator_and_outputs(ideal):
    assert equations.same(ideal.denominator, D)
    expected = {"lp": Gm1 * Gm2, "bp": s * C1 * Gm2, "hp": s**2 * C1 * C2,
                "br": s**2 * C1 * C2 + Gm1 * Gm2, "ap": s**2 * C1 * C2 - s * C1 * Gm2 + Gm1 * Gm2}
    for port, numerator in expected.items():
        assert equations.same(ideal.outputs[port].transfer, numerator / D), port


def test_response_types_and_terminals(ideal):
    found = {port: (o.response, o.sign, o.terminals) for port, o in ideal.outputs.items()}
    assert found == {"lp": ("LP", 1, "Ix1"), "bp": ("BP", 1, "Ix2"), "hp": ("HP", 1, "Izc2"),
                     "br": ("BR", 1, "Ix1 + Izc2"), "ap": ("AP", 1, "Ix1 - Ix2 + Izc2")}


def test_sums_giving_br_and_ap(ideal):
    assert ideal.sums == {"BR": ["lp + hp"], "AP": ["lp - bp + hp"]}


def test_f0_q_and_bw(ideal):
    assert equations.same(ideal.f0, sympy.sqrt(Gm1 * Gm2 / (C1 * C2)) / (2 * sympy.pi))
    assert equations.same(ideal.q, sympy.sqrt(Gm1 * C2 / (Gm2 * C1)))
    assert equations.same(ideal.bw, Gm2 / C2)


def test_design_point_gives_q_of_one(ideal):
    block = equations.read_netlist()
    numbers = {block.symbols[k]: v for k, v in block.defaults.items()}
    assert float(ideal.q.subs(numbers)) == pytest.approx(1.0)
    assert float(ideal.f0.subs(numbers)) == pytest.approx(52e-6 / (2 * math.pi * 8.3e-12), rel=1e-9)


# NON-IDEAL FORMS

def test_nonideal_denominator(nonideal):
    alpha1, alpha2, gamma1, gamma2 = (equations.symbol(n) for n in ("alpha1", "alpha2", "gamma1", "gamma2"))
    expected = C1 * C2 * s**2 + alpha2 * gamma2 * C1 * Gm2 * s + alpha1 * alpha2 * gamma1 * gamma2 * Gm1 * Gm2
    assert equations.same(nonideal.denominator, expected)
    assert equations.same(nonideal.bw, alpha2 * gamma2 * Gm2 / C2)


def test_nonideal_reduces_to_ideal(ideal, nonideal):
    ones = {equations.symbol(name): 1 for name in equations.NONIDEAL}
    assert equations.same(nonideal.denominator.subs(ones), ideal.denominator)
    for name in ("w0", "q", "bw"):
        assert equations.same(getattr(nonideal, name).subs(ones), getattr(ideal, name)), name
    for port, output in nonideal.outputs.items():
        assert equations.same(output.transfer.subs(ones), ideal.outputs[port].transfer), port


def test_facts_the_note_states(nonideal):
    d0, d1, d2 = equations.coefficients(nonideal.denominator)
    assert equations.same(nonideal.outputs["lp"].numerator, d0)
    assert equations.same(nonideal.outputs["bp"].numerator, d1 * s)
    beta2 = equations.symbol("beta2")
    assert equations.same(nonideal.outputs["hp"].numerator, beta2 * d2 * s**2)
    assert nonideal.outputs["br"].response == "notch off f0"
    assert nonideal.outputs["ap"].response == "other"
    free = set().union(*(o.transfer.free_symbols for o in nonideal.outputs.values()))
    assert equations.symbol("beta1") not in free


# PLANTED AND EXCHANGED NETLISTS

def test_ap_from_x_plus_is_a_unity_response(tmp_path):
    analysis = equations.analyse(equations.read_netlist(patched(tmp_path, "ap_from_x_plus.patch")))
    ap = analysis.outputs["ap"]
    assert (ap.response, ap.sign) == ("unity", 1)
    assert equations.same(ap.transfer, 1)
    assert ap.terminals == "Ix1 + Ix2 + Izc2"
    assert analysis.sums["AP"] == ["lp - bp + hp"]


def test_exchanged_lp_and_hp_give_the_exchanged_table(tmp_path):
    analysis = equations.analyse(equations.read_netlist(patched(tmp_path, "lp_hp_exchanged.patch")))
    found = {port: (o.response, o.terminals) for port, o in analysis.outputs.items()}
    assert found["lp"] == ("HP", "Izc2")
    assert found["hp"] == ("LP", "Ix1")
    assert found["bp"][0] == "BP" and found["br"][0] == "BR" and found["ap"][0] == "AP"
    assert analysis.sums == {"BR": ["lp + hp"], "AP": ["lp - bp + hp"]}


# BROKEN NETLISTS

def test_unknown_element_is_named():
    text = model_with("C2 z2 0 {c2}", "C2 z2 0 {c2}\nE1 z2 0 z1 0 2")
    with pytest.raises(EquationError, match=r"line \d+: the element E1 is of a kind"):
        equations.read_netlist(text)


def test_floating_node_is_named():
    text = model_with("C1 z1 0 {c1}", "C1 z1 0 {c1}\nGstray 0 dangling z1 0 {gm1}")
    with pytest.raises(EquationError, match="floating node dangling"):
        equations.analyse(equations.read_netlist(text))


def test_node_left_without_its_capacitor_is_floating():
    text = model_with("C1 z1 0 {c1}\n", "")
    with pytest.raises(EquationError, match="floating node z1"):
        equations.analyse(equations.read_netlist(text))


@pytest.mark.parametrize("old, new, message", [
    ("C2 z2 0 {c2}", "C2 z2 {c2}", r"line \d+: C2 needs 3 fields after its name, found 2"),
    ("C2 z2 0 {c2}", "C2 z2 0 {c2", r"line \d+: cannot read the value \{c2"),
    ("C2 z2 0 {c2}", "C2 z2 0 {c3}", r"names no parameter of the block: c3"),
    ("C2 z2 0 {c2}", "C2 z2 0 {c2*}", r"cannot read the value \{c2\*\}"),
    ("Fz2 0 z2 Vf2 {alpha2}", "Fz2 0 z2 Vnone {alpha2}", r"fz2 senses vnone, which is not a voltage source"),
    ("Vf1 f1 0 0", "Vf1 f1 0 1", r"Vf1 must be a zero-volt source"),
    (".ends biquad_ideal", "", r"has no \.ends"),
    (".subckt biquad_ideal", ".subckt other_block", r"has no \.subckt biquad_ideal"),
    ("+ gm1=52u", "+ gm1=fast", r"cannot read the parameter gm1=fast"),
    ("C2 z2 0 {c2}", "C2 z2 0 {c2}\n.param x=1", r"control line \.param is not allowed"),
    ("Vf1 f1 0 0", "Vf1 f1 0 0\nC9 z1 0 1p", None),
])
def test_garbled_netlist_fails_clearly(old, new, message):
    text = model_with(old, new)
    if message is None:
        equations.read_netlist(text)
        return
    with pytest.raises(EquationError, match=message):
        equations.analyse(equations.read_netlist(text))


def test_element_named_twice_fails():
    with pytest.raises(EquationError, match="C1 is named twice"):
        equations.read_netlist(model_with("C1 z1 0 {c1}", "C1 z1 0 {c1}\nC1 z1 0 {c1}"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(EquationError, match="does not exist"):
        equations.read_netlist(tmp_path / "none.spice")


def test_third_order_is_refused():
    text = model_with("C1 z1 0 {c1}", "C1 z1 0 {c1}\nR3 z1 z3 1k\nC3 z3 0 {c1}")
    with pytest.raises(EquationError, match="above second order"):
        equations.analyse(equations.read_netlist(text))


# CLASSIFIER

@pytest.mark.parametrize("numerator, expected", [
    (Gm1 * Gm2, ("LP", 1)), (-Gm1 * Gm2, ("LP", -1)),
    (s * C1 * Gm2, ("BP", 1)), (-s * C1 * Gm2, ("BP", -1)),
    (s**2 * C1 * C2, ("HP", 1)), (-s**2 * C1 * C2, ("HP", -1)),
    (s**2 * C1 * C2 + Gm1 * Gm2, ("BR", 1)), (-(s**2 * C1 * C2 + Gm1 * Gm2), ("BR", -1)),
    (s**2 * C1 * C2 - s * C1 * Gm2 + Gm1 * Gm2, ("AP", 1)),
    (-(s**2 * C1 * C2 - s * C1 * Gm2 + Gm1 * Gm2), ("AP", -1)),
    (D, ("unity", 1)), (-D, ("unity", -1)),
    (s**2 * C1 * C2 + 2 * Gm1 * Gm2, ("notch off f0", 1)),
    (s**2 * C1 * C2 - Gm1 * Gm2, ("other", 0)),
    (s**2 * C1 * C2 - s * C1 * Gm1 + Gm1 * Gm2, ("other", 0)),
    (s * C1 * Gm2 + Gm1 * Gm2, ("other", 0)),
    (sympy.Integer(0), ("zero", 0)),
])
def test_classifier(numerator, expected):
    assert equations.classify(numerator, D) == expected


def test_classifier_refuses_an_undecided_sign():
    with pytest.raises(EquationError, match="cannot decide the sign"):
        equations.classify((Gm1 - Gm2) * Gm2, D)


# AGAINST NGSPICE

AC_CASES = {
    "q0p5_gm1_lower_c1_higher": dict(gm1=26e-6, gm2=52e-6, c1=16.6e-12, c2=8.3e-12),
    "q0p5_gm1_higher_c1_higher": dict(gm1=60e-6, gm2=30e-6, c1=20e-12, c2=2.5e-12),
    "q1_gm1_higher_c1_higher": dict(gm1=104e-6, gm2=52e-6, c1=16.6e-12, c2=8.3e-12),
    "q1_gm1_lower_c1_lower": dict(gm1=26e-6, gm2=52e-6, c1=4.15e-12, c2=8.3e-12),
    "q2_gm1_higher_c1_lower": dict(gm1=104e-6, gm2=52e-6, c1=4.15e-12, c2=8.3e-12),
    "q2_gm1_lower_c1_lower": dict(gm1=30e-6, gm2=60e-6, c1=2.5e-12, c2=20e-12),
    "nonideal": dict(gm1=52e-6, gm2=47e-6, c1=8.3e-12, c2=9.1e-12, alpha1=0.97, beta1=1.02, gamma1=0.95,
                     alpha2=1.03, beta2=0.96, gamma2=1.04),
}
FRACTIONS = (0.31, 1.07, 2.9)
PORTS = ("lp", "bp", "hp", "br", "ap")


def ac_deck(values, frequencies):
    settings = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    lines = ["* Ideal biquad AC against the nodal analysis", ".include biquad_ideal.spice",
             "Iin 0 in dc 0 ac 1", f"X1 in lp bp hp br ap biquad_ideal {settings}"]
    lines += [f"V{port} {port} 0 0" for port in PORTS]
    lines += [".control", "set num_threads=1"]
    for k, frequency in enumerate(frequencies):
        lines.append(f"ac lin 1 {frequency:.9g} {frequency:.9g}")
        for port in PORTS:
            lines += [f"let {port}_re{k} = real(i(v{port}))", f"let {port}_im{k} = imag(i(v{port}))",
                      f"print {port}_re{k} {port}_im{k}"]
    lines += [f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def db_and_degrees(value):
    return 20 * math.log10(abs(value)), math.degrees(cmath.phase(value))


@pytest.mark.parametrize("case", list(AC_CASES))
def test_ngspice_ac_matches_the_nodal_analysis(case, tmp_path, ideal, nonideal):
    values = AC_CASES[case]
    analysis = nonideal if case == "nonideal" else ideal
    block = analysis.block
    numbers = {block.symbols[k]: v for k, v in {**block.defaults, **values}.items()}
    f0 = float(analysis.f0.subs(numbers))
    if case != "nonideal":
        assert float(analysis.q.subs(numbers)) == pytest.approx(float(case[1:].split("_")[0].replace("p", ".")))
    frequencies = [f0 * fraction for fraction in FRACTIONS]

    shutil.copy(equations.MODEL, tmp_path)
    names = [f"{port}_{part}{k}" for k in range(3) for port in PORTS for part in ("re", "im")]
    result = spice.run(ac_deck(values, frequencies), tmp_path, name="ac", values=names)
    for k, frequency in enumerate(frequencies):
        for port in PORTS:
            simulated = complex(result.values[f"{port}_re{k}"], result.values[f"{port}_im{k}"])
            derived = equations.evaluate(analysis.outputs[port].transfer, block, frequency, values)
            simulated_db, simulated_degrees = db_and_degrees(simulated)
            derived_db, derived_degrees = db_and_degrees(derived)
            assert simulated_db == pytest.approx(derived_db, abs=0.05), (port, frequency)
            wrapped = (simulated_degrees - derived_degrees + 180) % 360 - 180
            assert abs(wrapped) < 0.5, (port, frequency, simulated_degrees, derived_degrees)


# AGAINST THE PAPER

def test_paper_disagreements(ideal, nonideal):
    findings = {f.item: f for f in paper.compare(ideal, nonideal)}
    disagreeing = sorted(item for item, f in findings.items() if not f.agrees)
    assert disagreeing == sorted(["Iout2, equation (5)", "Table 2, HP", "Table 2, LP", "Table 2, BR", "Table 2, AP",
                                  "non-ideal D(s), equation (11)", "non-ideal w0, equation (12)",
                                  "non-ideal Q, equation (13)"])
    assert "C1 Gm1 s" in findings["Iout2, equation (5)"].note
    assert findings["Table 2, HP"].note.endswith("The netlist gives HP as Iout3.")
    assert findings["Table 2, LP"].note.endswith("The netlist gives LP as Iout1.")
    assert findings["Table 2, BR"].note.endswith("The netlist gives BR as Iout1 + Iout3.")
    assert findings["Table 2, AP"].derived == "unity"
    assert findings["Table 2, AP"].note.endswith("The netlist gives AP as Iout1 - Iout2 + Iout3.")
    assert "alpha1 gamma2" in findings["non-ideal D(s), equation (11)"].note
    assert paper.matching_condition() == "Gm1 = Gm2"


def test_paper_finding_follows_the_netlist(tmp_path):
    exchanged = equations.analyse(equations.read_netlist(patched(tmp_path, "lp_hp_exchanged.patch")))
    findings = {f.item: f for f in paper.compare_outputs(exchanged)}
    assert findings["Iout1, equation (6)"].derived.endswith("at port hp")
    assert findings["Iout3, equation (4)"].derived.endswith("at port lp")


def test_note_is_current():
    assert paper.DOC.read_text() == paper.render(), "run make equations-doc"


# COMMAND LINE

def test_outputs_command(capsys):
    assert cli.main(["outputs"]) == 0
    text = capsys.readouterr().out
    assert "D(s) = C1 C2 s^2 + C1 Gm2 s + Gm1 Gm2" in text
    assert "ap    AP            Ix1 - Ix2 + Izc2" in text
    assert "AP = lp - bp + hp" in text


def test_outputs_command_json(capsys):
    assert cli.main(["outputs", "--json"]) == 0
    data = json.loads(capsys.readouterr().out)
    assert [row["response"] for row in data["outputs"]] == ["LP", "BP", "HP", "BR", "AP"]
    assert data["sums"] == {"BR": ["lp + hp"], "AP": ["lp - bp + hp"]}
    assert equations.same(sympy.sympify(data["denominator"], locals={"C1": C1, "C2": C2, "Gm1": Gm1, "Gm2": Gm2,
                                                                    "s": s}), D)


def test_outputs_command_fails_on_a_broken_netlist(tmp_path, capsys):
    broken = tmp_path / "broken.spice"
    broken.write_text(model_with("C2 z2 0 {c2}", "M1 z2 in 0 0 nfet"))
    assert cli.main(["outputs", "--netlist", str(broken)]) == 1
    assert "the element M1 is of a kind" in capsys.readouterr().err
