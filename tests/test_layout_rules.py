import ast
import operator
import re
from pathlib import Path

import pytest

from ophel_sizer import spice

ROOT = Path(__file__).resolve().parents[1]
PLACE_ROUTE = ROOT / "layout" / "place_route.tcl"

# The layout rule table of place_route.tcl against the kit's Magic DRC deck. Each line holds a
# quantity of the table (in nm), a relation and the rule name that the kit's deck gives in its
# message. The other entries of the table are the generator's own construction values.
RELATIONS = [
    ("row_spacing", ">=", "nwell.2a"),
    ("via1", "==", "via.1a + 2 * via.4a"),
    ("via2", "==", "via2.1a + 2 * via2.4"),
    ("track_m1", ">=", "met1.1"),
    ("spur", ">=", "met2.1"),
    ("column - spur", ">=", "met2.2"),
    ("track", ">=", "met3.1"),
    ("track_pitch - track", ">=", "met3.2"),
    ("track * track_least", ">=", "met3.6"),
    ("strip", ">=", "li.1"),
    ("strip", ">=", "diff/tap.1"),
    ("resistor_body", "==", "P+ poly.1a"),
    ("tap_gap - strip / 2", ">=", "poly.9"),
]
COMPARE = {">=": operator.ge, "==": operator.eq}
OPERATIONS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def layout_rules(path=PLACE_ROUTE):
    rules = {name: int(value) for name, value in re.findall(r"set rule\((\w+)\)\s+(\d+)", path.read_text())}
    if not rules:
        raise ValueError(f"{path}: no rule table")
    return rules


def kit_rules(path):
    """Rule name: value in nm (nm2 for areas), from the width, spacing and area lines of a Magic DRC deck."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the kit's Magic tech file is missing")
    text = path.read_text()
    match = re.search(r"^drc\n(.*?)^end\b", text, re.M | re.S)
    if not match:
        raise ValueError(f"{path}: no drc section")
    found = {}
    for line in match.group(1).replace("\\\n", " ").splitlines():
        statement = re.match(r'\s*(width|spacing|area)\s+([^"]*)"([^"]*)"', line)
        if not statement:
            continue
        kind, fields, why = statement.groups()
        name = re.search(r"\(([^()]+)\)\s*$", why)
        numbers = [int(word) for word in fields.split() if word.isdigit()]
        if name and numbers:
            found.setdefault(name.group(1), numbers[0])
    if not found:
        raise ValueError(f"{path}: no rule could be read from the drc section")
    return found


def evaluate(expression, values):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Name):
            return values[node.id]
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATIONS:
            return OPERATIONS[type(node.op)](walk(node.left), walk(node.right))
        raise ValueError(f"cannot evaluate {expression!r}")
    return walk(ast.parse(expression, mode="eval"))


@pytest.fixture(scope="module")
def kit():
    return kit_rules(spice.find_kit().root / "sky130A" / "libs.tech" / "magic" / "sky130A.tech")


@pytest.mark.parametrize("quantity, relation, name", RELATIONS, ids=[f"{q} {r} {n}" for q, r, n in RELATIONS])
def test_layout_rule_against_the_kit(kit, quantity, relation, name):
    assert name in kit, f"the kit's deck has no rule {name}"
    value = evaluate(quantity, layout_rules())
    assert COMPARE[relation](value, kit[name]), f"{quantity} = {value} nm, the kit's {name} is {kit[name]}"


def test_a_table_value_just_under_the_kit_rule_fails(kit):
    rules = dict(layout_rules(), track=kit["met3.1"] - 10)
    assert not COMPARE[">="](evaluate("track", rules), kit["met3.1"])


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="Magic tech file is missing"):
        kit_rules(tmp_path / "nokit.tech")


def test_garbled_tech_file_fails(tmp_path):
    garbled = tmp_path / "garbled.tech"
    garbled.write_text("tech\nend\ndrc\n width m1 \"no rule name\"\nend\n")
    with pytest.raises(ValueError, match="no rule could be read"):
        kit_rules(garbled)
    (tmp_path / "none.tech").write_text("tech\nend\n")
    with pytest.raises(ValueError, match="no drc section"):
        kit_rules(tmp_path / "none.tech")


def test_missing_rule_table_fails(tmp_path):
    empty = tmp_path / "place_route.tcl"
    empty.write_text("namespace eval layout {}\n")
    with pytest.raises(ValueError, match="no rule table"):
        layout_rules(empty)
