"""The source paper's biquad equations beside the ones derived from the netlist."""

from dataclasses import dataclass
from pathlib import Path

import jinja2
import sympy

from ophel_sizer import equations
from ophel_sizer.equations import s, text

TITLE = "Novel CMOS Current Follower Transconductance Amplifier Current-Mode Universal Filter"
TEMPLATE = Path(__file__).resolve().parent / "templates" / "equations.md.j2"
DOC = equations.MODEL.parents[1] / "doc" / "equations.md"

# PAPER
# Typed from sections 3 and 4 of the paper's text copy, each with the form the paper prints.

Gm1, Gm2, C1, C2 = (equations.symbol(name) for name in ("gm1", "gm2", "c1", "c2"))
alpha1, alpha2, gamma1, gamma2 = (equations.symbol(name) for name in ("alpha1", "alpha2", "gamma1", "gamma2"))

D = s**2 * C1 * C2 + s * C1 * Gm2 + Gm1 * Gm2
OUTPUTS = {
    "Iout3": ("(4)", s**2 * C1 * C2),
    "Iout2": ("(5)", s * C1 * Gm1),
    "Iout1": ("(6)", Gm1 * Gm2),
}
TABLE2 = {
    "HP": {"Iout1": 1},
    "LP": {"Iout3": 1},
    "BP": {"Iout2": 1},
    "BR": {"Iout1": 1, "Iout3": -1},
    "AP": {"Iout1": 1, "Iout2": 1, "Iout3": 1},
}
IDEAL = {
    "w0": ("(8)", sympy.sqrt(Gm1 * Gm2 / (C1 * C2)), "sqrt(Gm1 Gm2/(C1 C2))"),
    "q": ("(9)", sympy.sqrt(Gm1 * C2 / (Gm2 * C1)), "sqrt(Gm1 C2/(Gm2 C1))"),
    "bw": ("(10)", Gm2 / C2, "Gm2/C2"),
}
NONIDEAL = {
    "denominator": ("(11)", s**2 * C1 * C2 + gamma2 * alpha2 * s * C1 * Gm2 + gamma1 * alpha2 * Gm1 * Gm2,
                    "s^2 C1 C2 + gamma2 alpha2 s C1 Gm2 + gamma1 alpha2 Gm1 Gm2"),
    "w0": ("(12)", sympy.sqrt(alpha2 * gamma1 * Gm1 * Gm2 / (C1 * C2)), "sqrt(alpha2 gamma1 Gm1 Gm2/(C1 C2))"),
    "q": ("(13)", 1 / gamma2 * sympy.sqrt(gamma1 * Gm1 * C2 / (alpha2 * Gm2 * C1)),
          "(1/gamma2) sqrt(gamma1 Gm1 C2/(alpha2 Gm2 C1))"),
    "bw": ("(14)", gamma2 * alpha2 * Gm2 / C2, "gamma2 alpha2 Gm2/C2"),
}
QUANTITY = {"denominator": "D(s)", "w0": "w0", "q": "Q", "bw": "BW"}
DESCRIBED = {"LP": "an LP", "BP": "a BP", "HP": "an HP", "BR": "a BR", "AP": "an AP",
             "unity": "a unity response", "other": "no standard response",
             "notch off f0": "a notch away from f0", "zero": "zero"}


# COMPARISON

@dataclass
class Finding:
    item: str
    paper: str
    derived: str
    agrees: bool
    note: str = ""


def describe(response, sign):
    return ("minus " if sign < 0 else "") + DESCRIBED[response]


def shown(expr):
    """A square-root form whole, anything else as the notes write it."""
    if any(isinstance(power, sympy.Pow) and power.exp.is_Rational and power.exp.q == 2
           for power in sympy.preorder_traversal(expr)):
        return equations.root_text(expr)
    return text(expr)


def factor_note(paper, derived):
    factor = sympy.simplify(derived / paper)
    return "" if factor == 1 else f"The netlist's form is {shown(factor)} times the paper's."


def weighted(weights, numerators):
    return sum(weight * numerators[name] for name, weight in weights.items())


def compare_outputs(ideal):
    """Equations (4) to (10) and Table 2 against the derived table."""
    findings = [Finding("D(s), equation (7)", text(D), text(ideal.denominator), equations.same(D, ideal.denominator))]

    # paper outputs against the derived outputs of the same form
    derived = {}
    for name, (equation, numerator) in OUTPUTS.items():
        response, _ = equations.classify(numerator, D)
        match = next((o for o in ideal.outputs.values() if (o.response, o.sign) == (response, 1)), None)
        if match is None:
            findings.append(Finding(f"{name}, equation {equation}", f"{response}, ({text(numerator)})/D(s)",
                                    "no output of this form", False, f"The netlist has no {response} port."))
            continue
        derived[name] = match.numerator
        agrees = equations.same(numerator, match.numerator)
        note = "" if agrees else (f"The paper writes the {response} numerator as {text(numerator)}, "
                                  f"and the netlist gives {text(match.numerator)}.")
        findings.append(Finding(f"{name}, equation {equation}", f"({text(numerator)})/D(s)",
                                f"({text(match.numerator)})/D(s) at port {match.port}", agrees, note))

    # Table 2, read with the paper's equations and with the netlist's outputs
    numerators = {name: numerator for name, (_, numerator) in OUTPUTS.items()}
    terms = [(name, derived[name]) for name in ("Iout1", "Iout2", "Iout3") if name in derived]
    for response, weights in TABLE2.items():
        written = equations.join_terms([(weight, name) for name, weight in weights.items()])
        own = equations.classify(weighted(weights, numerators), D)
        netlist = (equations.classify(weighted(weights, derived), ideal.denominator)
                   if set(weights) <= set(derived) else None)
        agrees = own == (response, 1) and netlist == (response, 1)
        note = ""
        if not agrees:
            correct = equations.sums_giving(terms, ideal.denominator, (response,))[response] if len(terms) == 3 else []
            note = (f"{written} is {describe(*own)} by equations (4) to (6)"
                    + (f" and {describe(*netlist)} in the netlist. " if netlist else ". ")
                    + (f"The netlist gives {response} as {' or '.join(correct)}." if correct
                       else f"No sum of Iout1 to Iout3 gives {response}."))
        findings.append(Finding(f"Table 2, {response}", written,
                                equations.named(*netlist) if netlist else "not formed", agrees, note))

    # w0, Q and BW
    for key, (equation, paper, printed) in IDEAL.items():
        value = getattr(ideal, key)
        findings.append(Finding(f"{QUANTITY[key]}, equation {equation}", printed, shown(value),
                                equations.same(paper, value), factor_note(paper, value)))
    return findings


def compare_nonideal(nonideal):
    """Equations (11) to (14) against the non-ideal analysis."""
    findings = []
    for key, (equation, paper, printed) in NONIDEAL.items():
        value = getattr(nonideal, key)
        agrees = equations.same(paper, value)
        if key == "denominator":
            extra = [f"the s^{power} term carries {shown(sympy.simplify(b / a))} more"
                     for power, (a, b) in enumerate(zip(equations.coefficients(paper),
                                                        equations.coefficients(value)))
                     if sympy.simplify(b / a) != 1]
            note = ("In the netlist's form " + " and ".join(extra) + " than in the paper's.") if extra else ""
        else:
            note = "" if agrees else factor_note(paper, value)
        findings.append(Finding(f"non-ideal {QUANTITY[key]}, equation {equation}", printed, shown(value),
                                agrees, note))
    return findings


def matching_condition():
    """The condition under which the paper's equation (5) makes Iout1 - Iout2 + Iout3 an all-pass."""
    n1 = equations.coefficients(OUTPUTS["Iout1"][1] - OUTPUTS["Iout2"][1] + OUTPUTS["Iout3"][1])[1]
    solution = sympy.solve(sympy.Eq(n1, -equations.coefficients(D)[1]), Gm1)
    return f"Gm1 = {text(solution[0])}"


def compare(ideal=None, nonideal=None):
    ideal = ideal or equations.analyse()
    nonideal = nonideal or equations.analyse(ideal=False)
    return compare_outputs(ideal) + compare_nonideal(nonideal)


# NOTE

def render(block=None):
    ideal = equations.analyse(block)
    nonideal = equations.analyse(block, ideal=False)
    findings = compare(ideal, nonideal)
    template = jinja2.Template(TEMPLATE.read_text(), keep_trailing_newline=True, trim_blocks=True,
                               lstrip_blocks=True)
    return template.render(title=TITLE, ideal=equations.table(ideal), nonideal=equations.table(nonideal),
                           ideal_findings=[f for f in findings if not f.item.startswith("non-ideal")],
                           nonideal_findings=[f for f in findings if f.item.startswith("non-ideal")],
                           condition=matching_condition())


def write(path=DOC):
    Path(path).write_text(render())
    return Path(path)
