"""Nodal analysis of the CFTA biquad netlist in sympy: D(s), the output table, f0, Q and BW."""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import sympy

MODEL = Path(__file__).resolve().parents[2] / "models" / "biquad_ideal.spice"
SUBCKT = "biquad_ideal"

s = sympy.Symbol("s")
NONIDEAL = ("alpha1", "beta1", "gamma1", "alpha2", "beta2", "gamma2")
SHOWN = {"gm1": "Gm1", "gm2": "Gm2", "c1": "C1", "c2": "C2"}
KINDS = {"R": 4, "C": 4, "V": 4, "G": 6, "F": 5}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class EquationError(ValueError):
    pass


# NETLIST

@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    nodes: tuple
    control: str
    value: sympy.Expr
    line: int


@dataclass
class Block:
    name: str
    ports: tuple
    defaults: dict
    symbols: dict
    elements: list = field(default_factory=list)


def symbol(name):
    return sympy.Symbol(SHOWN.get(name, name), positive=True)


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    """Joined continuation lines with their first line number; comments dropped."""
    joined = []
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise EquationError(f"line {index}: a continuation line with nothing to continue")
            joined[-1][1] += " " + line.lstrip()[1:]
            continue
        joined.append([index, line.strip()])
    return joined


def read_value(text, symbols, where):
    if text.startswith("{") and text.endswith("}"):
        names = set(re.findall(r"[A-Za-z_]\w*", text[1:-1]))
        unknown = sorted(name for name in names if name.lower() not in symbols)
        if unknown:
            raise EquationError(f"{where}: the value {text} names no parameter of the block: {', '.join(unknown)}")
        local = {name: symbols[name.lower()] for name in names}
        try:
            return sympy.sympify(text[1:-1], locals=local)
        except (sympy.SympifyError, SyntaxError, TypeError):
            raise EquationError(f"{where}: cannot read the value {text}") from None
    try:
        return sympy.nsimplify(number(text))
    except ValueError:
        raise EquationError(f"{where}: cannot read the value {text}") from None


def read_netlist(source=MODEL, subckt=SUBCKT):
    """The named subcircuit of a SPICE file or text, with its parameters kept as symbols."""
    if isinstance(source, Path):
        if not source.is_file():
            raise EquationError(f"the netlist {source} does not exist")
        source = source.read_text()
    lines = logical_lines(source)
    start = next((k for k, (_, line) in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(subckt)}(\s|$)", line, re.I)), None)
    if start is None:
        raise EquationError(f"the netlist has no .subckt {subckt}")

    index, header = lines[start]
    words = header.replace("params:", " ").split()[2:]
    ports = tuple(word.lower() for word in words if "=" not in word)
    defaults = {}
    for word in words:
        if "=" in word:
            name, _, value = word.partition("=")
            try:
                defaults[name.lower()] = number(value)
            except ValueError:
                raise EquationError(f"line {index}: cannot read the parameter {word}") from None
    if len(ports) < 2:
        raise EquationError(f"line {index}: the block needs an input port and at least one output port")
    symbols = {name: symbol(name) for name in defaults}
    block = Block(subckt, ports, defaults, symbols)

    for index, line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            break
        where = f"line {index}"
        words = line.split()
        kind = words[0][0].upper()
        if kind == ".":
            raise EquationError(f"{where}: the control line {words[0]} is not allowed inside the block")
        if kind not in KINDS:
            raise EquationError(f"{where}: the element {words[0]} is of a kind the nodal analysis "
                                f"does not know (it reads R, C, V, G and F)")
        if kind == "V":
            if len(words) not in (3, 4, 5) or (len(words) == 5 and words[3].lower() != "dc"):
                raise EquationError(f"{where}: {words[0]} must be a plain zero-volt source")
            value = read_value(words[-1], symbols, where) if len(words) > 3 else 0
            if value != 0:
                raise EquationError(f"{where}: {words[0]} must be a zero-volt source")
            element = Element(words[0].lower(), kind, tuple(w.lower() for w in words[1:3]), "", 0, index)
        else:
            if len(words) != KINDS[kind]:
                raise EquationError(f"{where}: {words[0]} needs {KINDS[kind] - 1} fields after its name, "
                                    f"found {len(words) - 1}")
            value = read_value(words[-1], symbols, where)
            if kind == "G":
                nodes, control = tuple(w.lower() for w in words[1:5]), ""
            elif kind == "F":
                nodes, control = tuple(w.lower() for w in words[1:3]), words[3].lower()
            else:
                nodes, control = tuple(w.lower() for w in words[1:3]), ""
            element = Element(words[0].lower(), kind, nodes, control, value, index)
        if any(other.name == element.name for other in block.elements):
            raise EquationError(f"{where}: the element {words[0]} is named twice")
        block.elements.append(element)
    else:
        raise EquationError(f"the .subckt {subckt} has no .ends")

    sources = {e.name for e in block.elements if e.kind == "V"}
    for element in block.elements:
        if element.kind == "F" and element.control not in sources:
            raise EquationError(f"line {element.line}: {element.name} senses {element.control}, "
                                f"which is not a voltage source of the block")
    if not block.elements:
        raise EquationError(f"the .subckt {subckt} holds no element")
    return block


# NODAL ANALYSIS
# The input port is driven by an AC current Iin, and each output port is held at ground by
# a sense source, so an output is the current the block delivers into its load.

@dataclass
class Output:
    port: str
    transfer: sympy.Expr
    numerator: sympy.Expr
    response: str
    sign: int
    terminals: str


@dataclass
class Analysis:
    block: Block
    denominator: sympy.Expr
    outputs: dict
    w0: sympy.Expr
    q: sympy.Expr
    bw: sympy.Expr
    sums: dict

    @property
    def f0(self):
        return self.w0 / (2 * sympy.pi)


def check_floating(block):
    """Every node needs a path to ground through R, C or a voltage source."""
    reach = {"0"}
    edges = [e.nodes[:2] for e in block.elements if e.kind in "RCV"]
    edges += [(port, "0") for port in block.ports[1:]]
    grown = True
    while grown:
        grown = False
        for a, b in edges:
            if (a in reach) != (b in reach):
                reach.update((a, b))
                grown = True
    nodes = {node for e in block.elements for node in e.nodes} | set(block.ports)
    floating = sorted(nodes - reach)
    if floating:
        raise EquationError(f"floating node {', '.join(floating)}: no R, C or voltage-source path to ground")


def solve(block, values=None, into=None):
    """Output currents over the current into the input port (or into the node `into`), for every output port."""
    check_floating(block)
    nodes = sorted(({node for e in block.elements for node in e.nodes} | set(block.ports)) - {"0"})
    sources = [e.name for e in block.elements if e.kind == "V"] + [f"sense_{p}" for p in block.ports[1:]]
    row = {node: k for k, node in enumerate(nodes)}
    branch = {name: len(nodes) + k for k, name in enumerate(sources)}
    size = len(nodes) + len(sources)
    matrix = sympy.zeros(size, size)
    rhs = sympy.zeros(size, 1)
    substitute = values or {}

    def leave(node, column, gain):
        if node != "0":
            matrix[row[node], column] += gain

    for element in block.elements:
        value = sympy.sympify(element.value).subs(substitute)
        a, b = element.nodes[:2]
        if element.kind in "RC":
            admittance = 1 / value if element.kind == "R" else s * value
            for node, sign in ((a, 1), (b, -1)):
                for other, other_sign in ((a, 1), (b, -1)):
                    if node != "0" and other != "0":
                        matrix[row[node], row[other]] += sign * other_sign * admittance
        elif element.kind == "G":
            for control, control_sign in ((element.nodes[2], 1), (element.nodes[3], -1)):
                if control == "0":
                    continue
                leave(a, row[control], control_sign * value)
                leave(b, row[control], -control_sign * value)
        elif element.kind == "F":
            leave(a, branch[element.control], value)
            leave(b, branch[element.control], -value)
        else:
            column = branch[element.name]
            leave(a, column, 1)
            leave(b, column, -1)
            if a != "0":
                matrix[column, row[a]] += 1
            if b != "0":
                matrix[column, row[b]] -= 1
    for port in block.ports[1:]:
        column = branch[f"sense_{port}"]
        matrix[row[port], column] += 1
        matrix[column, row[port]] += 1
    into = block.ports[0] if into is None else into
    if into not in row:
        raise EquationError(f"the block has no node {into}")
    rhs[row[into]] = 1

    try:
        solution = matrix.LUsolve(rhs)
    except (ValueError, ZeroDivisionError):
        raise EquationError("the nodal equations have no single solution (is a node tied only to sources?)") from None
    return {port: sympy.cancel(solution[branch[f"sense_{port}"]]) for port in block.ports[1:]}


def transfer_from(block, node, values=None):
    """Every output over a unit current into one node of the block, the input port or an inner node."""
    return solve(block, values, into=node)


def common_denominator(transfers):
    denominator = sympy.Integer(1)
    for transfer in transfers:
        denominator = sympy.lcm(denominator, sympy.fraction(sympy.cancel(transfer))[1])
    poly = sympy.Poly(denominator, s)
    coefficients = poly.all_coeffs()
    content = sympy.gcd_list(coefficients)
    denominator = sympy.expand(poly.as_expr() / content)
    if sympy.Poly(denominator, s).LC().could_extract_minus_sign():
        denominator = -denominator
    return sympy.expand(denominator)


def coefficients(polynomial):
    """Coefficients of s^0, s^1 and s^2; a higher power is an error."""
    poly = sympy.Poly(sympy.expand(polynomial), s)
    if poly.degree() > 2:
        raise EquationError(f"the polynomial {polynomial} is above second order in s")
    values = list(reversed(poly.all_coeffs()))
    return [sympy.expand(v) for v in values + [0] * (3 - len(values))]


# CLASSIFIER

def sign_of(value):
    if value.is_positive:
        return 1
    if value.is_negative:
        return -1
    raise EquationError(f"cannot decide the sign of {value}")


def same(a, b):
    return sympy.simplify(a - b) == 0


def classify(numerator, denominator):
    """Response type and sign of N(s)/D(s), from the form of the numerator."""
    n0, n1, n2 = coefficients(numerator)
    d0, d1, d2 = coefficients(denominator)
    present = tuple(not same(n, 0) for n in (n0, n1, n2))
    if present == (False, False, False):
        return "zero", 0
    if present == (True, False, False):
        return "LP", sign_of(n0)
    if present == (False, True, False):
        return "BP", sign_of(n1)
    if present == (False, False, True):
        return "HP", sign_of(n2)
    if present == (True, False, True):
        gain = sympy.simplify(n2 / d2)
        if same(n0, gain * d0):
            return "BR", sign_of(gain)
        if sign_of(sympy.simplify(n0 / n2)) < 0:
            return "other", 0
        return "notch off f0", sign_of(gain)
    if all(present):
        gain = sympy.simplify(n2 / d2)
        if same(n0, gain * d0) and same(n1, -gain * d1):
            return "AP", sign_of(gain)
        if same(n0, gain * d0) and same(n1, gain * d1):
            return "unity", sign_of(gain)
    return "other", 0


def named(response, sign):
    return ("-" if sign < 0 else "") + response


def join_terms(terms):
    text = ""
    for sign, label in terms:
        if not text:
            text = ("-" if sign < 0 else "") + label
        else:
            text += (" - " if sign < 0 else " + ") + label
    return text or "0"


def terminals(block, port):
    """Terminal currents summed into a port: Ix for a transconductor copy, Izc for a current copy."""
    terms = []
    for element in block.elements:
        if element.kind not in "GF" or port not in element.nodes[:2]:
            continue
        control = element.nodes[2] if element.kind == "G" else element.control
        digits = re.search(r"(\d+)$", control)
        label = ("Ix" if element.kind == "G" else "Izc") + (digits.group(1) if digits else f"({control})")
        into = 1 if element.nodes[1] == port else -1
        if element.nodes[0] == element.nodes[1]:
            into = 0
        gain_sign = sign_of(sympy.sympify(element.value)) if into else 0
        if element.kind == "G" and element.nodes[3] != "0":
            label += f"({element.nodes[2]}-{element.nodes[3]})"
        if into * gain_sign:
            terms.append((into * gain_sign, label))
    return join_terms(terms)


def sums_giving(terms, denominator, responses=("BR", "AP")):
    """Sums of (label, numerator) terms, with weights of -1, 0 and 1, that give each response."""
    found = {response: [] for response in responses}
    for weights in itertools.product((-1, 0, 1), repeat=len(terms)):
        if not any(weights):
            continue
        numerator = sum(w * numerator for w, (_, numerator) in zip(weights, terms))
        response, sign = classify(numerator, denominator)
        if response in found and sign == 1:
            found[response].append(join_terms([(w, label) for w, (label, _) in zip(weights, terms) if w]))
    return found


def output_sums(outputs, denominator):
    basic = [(o.port, o.numerator) for o in outputs.values() if o.response in ("LP", "BP", "HP")]
    return sums_giving(basic, denominator)


# ANALYSIS

def analyse(block=None, ideal=True):
    """D(s), every output with its type, and w0, Q and BW; ideal sets alpha, beta and gamma to 1."""
    block = block or read_netlist()
    values = {block.symbols[name]: 1 for name in NONIDEAL if name in block.symbols} if ideal else {}
    transfers = solve(block, values)
    denominator = common_denominator(transfers.values())
    d0, d1, d2 = coefficients(denominator)
    if same(d2, 0) or same(d0, 0):
        raise EquationError(f"the denominator {denominator} is not second order with a finite pole pair")

    outputs = {}
    for port, transfer in transfers.items():
        numerator = sympy.expand(sympy.cancel(transfer * denominator))
        response, sign = classify(numerator, denominator)
        outputs[port] = Output(port, transfer, numerator, response, sign, terminals(block, port))
    w0 = sympy.sqrt(d0 / d2)
    return Analysis(block, denominator, outputs, sympy.simplify(w0), sympy.simplify(sympy.sqrt(d0 * d2) / d1),
                    sympy.simplify(d1 / d2), output_sums(outputs, denominator))


def evaluate(transfer, block, frequency, values=None):
    """Complex value of a transfer function at a frequency, with the block's defaults for the rest."""
    numbers = {block.symbols[k]: v for k, v in block.defaults.items()}
    numbers.update({block.symbols[k]: v for k, v in (values or {}).items()})
    return complex(transfer.subs(numbers).subs(s, 2j * sympy.pi * frequency).evalf())


# TABLE

def text(expr):
    """An expression as a design note writes it: C1 C2 s^2 + C1 Gm2 s + Gm1 Gm2."""
    return str(expr).replace("**", "^").replace("*", " ")


def root_text(expr, scale=1):
    """sqrt(...) of a square-root expression, kept whole instead of split into factors."""
    return f"sqrt({text(sympy.factor(sympy.simplify((expr / scale) ** 2)))})" + (
        "" if scale == 1 else f"/({text(1 / scale)})")


def table(analysis):
    rows = []
    for output in analysis.outputs.values():
        rows.append({"port": output.port, "response": named(output.response, output.sign),
                     "terminals": output.terminals, "numerator": str(output.numerator),
                     "shown": f"({text(output.numerator)})/D(s)"})
    return {"denominator": str(analysis.denominator), "outputs": rows,
            "f0": str(analysis.f0), "q": str(analysis.q), "bw": str(analysis.bw),
            "shown": {"denominator": text(analysis.denominator), "f0": root_text(analysis.f0, 1 / (2 * sympy.pi)),
                      "q": root_text(analysis.q), "bw": text(analysis.bw)},
            "sums": analysis.sums}


def text_table(data):
    width = max(17, *(len(row["terminals"]) for row in data["outputs"])) + 2
    lines = [f"D(s) = {data['shown']['denominator']}",
             f"{'port':6}{'response':14}{'terminal currents':{width}}transfer function"]
    for row in data["outputs"]:
        lines.append(f"{row['port']:6}{row['response']:14}{row['terminals']:{width}}{row['shown']}")
    for response, sums in data["sums"].items():
        lines.append(f"{response} = " + (" or ".join(sums) if sums else "no sum of LP, BP and HP outputs"))
    shown = data["shown"]
    lines += [f"f0 = {shown['f0']}", f"Q = {shown['q']}", f"BW = {shown['bw']} rad/s"]
    return "\n".join(lines)
