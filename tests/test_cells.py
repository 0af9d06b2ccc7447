import copy
import json
import math
import re
from collections import Counter
from pathlib import Path

import pytest

from ophel_sizer import cellnet, cells, spice

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "specs" / "biquad.json"


def record():
    return json.loads(RECORD.read_text())


def gate_count(cell, net):
    return sum(1 for d in cell["devices"] if cellnet.is_mos(d) and d["pins"]["g"] == net and not d.get("dummy"))


def diode_nets(cell):
    return sorted({d["pins"]["g"] for d in cell["devices"]
                   if cellnet.is_mos(d) and d["pins"]["g"] == d["pins"]["d"] and not d.get("dummy")})


# PORTS AND STRUCTURE

def test_cfta1_ports():
    cell = cells.build(record(), "cfta1")
    assert cell["ports"] == ["vdd", "vss", "ibias", "vcm", "vref", "f", "z", "xn", "xp_lp", "xp_br", "xp_ap",
                             "is_code[0]", "is_code[1]", "is_code[2]", "is_code[3]", "is_code[4]"]


def test_cfta2_ports():
    cell = cells.build(record(), "cfta2")
    assert cell["ports"][7:14] == ["zc_hp", "zc_br", "zc_ap", "xp", "xn", "xp_bp", "xn_ap"]


@pytest.mark.parametrize("name", ["cfta1", "cfta2"])
def test_units_and_groups(name):
    cell = cells.build(record(), name)
    pair = [d for d in cell["devices"] if d["name"].startswith(("MA1_", "MA2_", "MB1_", "MB2_"))]
    assert len(pair) == 4 * 31
    sources = Counter(d["pins"]["s"] for d in pair)
    for k, size in enumerate([1, 2, 4, 8, 16]):
        assert sources[f"sa{k}"] == 2 * size and sources[f"sb{k}"] == 2 * size
    tails = Counter(d["pins"]["g"] for d in cell["devices"] if d["name"].startswith(("MTA_", "MTB_")))
    assert tails == {f"tg{k}": 2 * size for k, size in enumerate([1, 2, 4, 8, 16])}


@pytest.mark.parametrize("name", ["cfta1", "cfta2"])
def test_each_output_has_one_source_and_one_sink(name):
    cell = cells.build(record(), name)
    outputs = [out for out, _ in record()["cells"][name]["outputs"]] + record()["cells"][name]["zc"] + ["z"]
    for out in outputs:
        # the park gate holds z, and the follower's clamp copies sink from z and every zc
        drains = [d for d in cell["devices"] if cellnet.is_mos(d) and d["pins"]["d"] == out
                  and not d["name"].startswith("MCLO_")]
        kinds = sorted("p" if "pfet" in d["model"] else "n" for d in drains)
        assert kinds == ["n", "p"] or (out == "z" and kinds == ["n", "n", "p", "p"]), (out, kinds)


@pytest.mark.parametrize("name", ["cfta1", "cfta2"])
def test_diode_fanout(name):
    cell = cells.build(record(), name)
    for net in diode_nets(cell):
        count = gate_count(cell, net)
        if net in ("da", "db"):
            # pair loads: the diode and up to four copies, as the design review table records
            assert count <= 5, (net, count)
        elif net.startswith(("dn", "nd")):
            assert count <= 3, (net, count)


def test_follower_gates_on_the_amplifier_output():
    cell = cells.build(record(), "cfta2")
    assert gate_count(cell, "g") == 3


# BAD RECORDS

def test_missing_field_names_it():
    broken = record()
    del broken["transconductor"]["pair"]
    with pytest.raises(cells.RecordError, match=r"rec\.json: transconductor\.pair: missing"):
        cells.build(broken, "cfta1", "rec.json")


def test_missing_follower_field_names_it():
    broken = record()
    del broken["follower"]["amp"]["load"]
    with pytest.raises(cells.RecordError, match=r"rec\.json: follower\.amp\.load: missing"):
        cells.build(broken, "cfta1", "rec.json")


def test_missing_section_names_it():
    broken = record()
    del broken["bias"]
    with pytest.raises(cells.RecordError, match=r"rec\.json: bias: missing"):
        cells.build(broken, "cfta1", "rec.json")


def test_unknown_cell():
    with pytest.raises(cells.RecordError, match=r"cells\.cfta9: missing"):
        cells.build(record(), "cfta9", "rec.json")


def test_bad_sign():
    broken = record()
    broken["cells"]["cfta1"]["outputs"][0][1] = "*"
    with pytest.raises(cells.RecordError, match=r"outputs\[0\]: sign"):
        cells.build(broken, "cfta1", "rec.json")


def test_fractional_units():
    broken = record()
    broken["follower"]["ib_units"] = 2.5
    with pytest.raises(cells.RecordError, match=r"follower\.ib_units"):
        cells.build(broken, "cfta1", "rec.json")


def test_bias_not_whole_units():
    broken = record()
    broken["bias"]["ibias_ua"] = 3.6
    with pytest.raises(cells.RecordError, match=r"bias\.ibias_ua"):
        cells.build(broken, "cfta1", "rec.json")


def test_size_below_the_model_minimum_names_the_device():
    cell = cells.build(record(), "cfta1", "rec.json")
    cell["devices"][[d["name"] for d in cell["devices"]].index("MDL0")]["l"] = 0.1
    with pytest.raises(cellnet.CellNetError, match=r"\(MDL0\)\.l: 0\.1 um is below the sky130_fd_pr__nfet_01v8_lvt minimum"):
        cellnet.validate(cell, "rec.json")


def test_size_below_the_model_minimum_names_the_field():
    broken = record()
    broken["transconductor"]["pair"]["l"] = 0.1
    with pytest.raises(cells.RecordError, match=r"rec\.json: transconductor\.pair\.l: 0\.1 um is below the "
                                                r"sky130_fd_pr__nfet_01v8_lvt minimum"):
        cells.build(broken, "cfta1", "rec.json")


def test_garbled_record(tmp_path):
    path = tmp_path / "rec.json"
    path.write_text('{"bias": ')
    with pytest.raises(cells.RecordError, match="not JSON"):
        cells.load_record(path)


def test_missing_record(tmp_path):
    with pytest.raises(cells.RecordError, match="cannot read"):
        cells.load_record(tmp_path / "none.json")


def test_command_fails_on_bad_record(tmp_path, capsys):
    path = tmp_path / "rec.json"
    broken = record()
    del broken["levels"]
    del broken["logic"]
    path.write_text(json.dumps(broken))
    assert cells.main([str(path), "cfta1", str(tmp_path / "out.json")]) == 1
    assert "logic" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


# RECORD LIMITS

def with_field(path, value, base=None):
    changed = copy.deepcopy(base or record())
    *parents, leaf = path.split(".")
    table = changed
    for key in parents:
        table = table[key]
    if value is None:
        del table[leaf]
    else:
        table[leaf] = value
    return changed


def refused(changed, path):
    with pytest.raises(cells.RecordError, match=rf"(?m)^rec\.json: {re.escape(path)}: "):
        cells.build(changed, "cfta1", "rec.json")
    with pytest.raises(cells.RecordError, match=rf"(?m)^rec\.json: {re.escape(path)}: "):
        cells.levels_include(changed, "rec.json")


def accepted(changed):
    for name in ("cfta1", "cfta2"):
        cells.build(changed, name, "rec.json")
    cells.levels_include(changed, "rec.json")


@pytest.mark.parametrize("value", [0, -3.5, math.nan, "3.5"])
def test_bias_current_must_be_positive(value):
    refused(with_field("bias.ibias_ua", value), "bias.ibias_ua")


def test_missing_leaf_names_it():
    with pytest.raises(cells.RecordError, match=r"^rec\.json: transconductor\.pair\.w: missing$"):
        cells.build(with_field("transconductor.pair.w", None), "cfta1", "rec.json")


def model(name):
    return cellnet.MODELS["sky130_fd_pr__" + name]


PAIR = model("nfet_01v8_lvt")
RESISTOR = model("res_xhigh_po_0p35")

# field, a value just past the limit, a value just inside it
LIMITS = [
    ("bias.ibias_ua", 0.0, 0.875),
    ("bias.ibias_ua", 3.501, 4.375),
    ("bias.unit_n.current_ua", 0.0, None),
    ("bias.unit_p.current_ua", 0.874, 0.875),
    ("levels.vcm", -0.001, 0.0),
    ("levels.vcm", 1.801, 1.8),
    ("levels.vref", -0.001, 0.0),
    ("levels.vref", 1.801, 1.8),
    ("levels.cin_max_pf", 0.0, 0.001),
    ("transconductor.code_1mhz", 0, 1),
    ("transconductor.code_1mhz", 32, 31),
    ("transconductor.code_1mhz", 8.0, 8),
    ("transconductor.groups", [1, 2, 4, 8, 15], [1, 2, 4, 8, 16]),
    ("transconductor.groups", [1, 2, 4, 8], [1, 2, 4, 8, 16]),
    ("transconductor.pair.w", PAIR[1] - PAIR[3], PAIR[1]),
    ("transconductor.pair.w", PAIR[1] + PAIR[3] / 2, PAIR[1] + PAIR[3]),
    ("transconductor.pair.l", PAIR[2] - PAIR[3], PAIR[2]),
    ("transconductor.pair.fingers_per_side", 3, 2),
    ("transconductor.degeneration.l", RESISTOR[2] - RESISTOR[3], RESISTOR[2]),
    ("transconductor.degeneration.l", 14.7 + RESISTOR[3] / 2, 14.7 + RESISTOR[3]),
    ("transconductor.degeneration.model", "nfet_01v8", "res_high_po_0p35"),
    ("bias.unit_n.model", "pfet_01v8", "nfet_01v8_lvt"),
    ("logic.p.model", "nokit_pfet", "pfet_01v8"),
    ("follower.ib_units", 0, 1),
    ("follower.ib_units", True, 2),
    ("follower.amp.tail_units", 0, 1),
    ("follower.compensation.cc.count", 0, 1),
    ("follower.copies_per_diode", 0, 1),
    ("transconductor.units_per_pair_row", 0, 1),
    ("transconductor.units_per_tail_row", 0, 1),
]


@pytest.mark.parametrize("path, past, inside", LIMITS, ids=[f"{p}={v!r}" for p, v, _ in LIMITS])
def test_limit(path, past, inside):
    refused(with_field(path, past), path)
    if inside is not None:
        accepted(with_field(path, inside))


def test_unit_currents_move_together():
    changed = with_field("bias.unit_n.current_ua", 3.5)
    refused(changed, "bias.unit_p.current_ua")
    changed = with_field("bias.unit_p.current_ua", 3.5, changed)
    accepted(changed)
    cell = cells.build(changed, "cfta1")
    assert [d["name"] for d in cell["devices"] if d["name"].startswith("MNB")] == ["MNB0"]


def test_every_bad_field_is_named():
    changed = with_field("transconductor.code_1mhz", 32, with_field("bias.ibias_ua", 0))
    with pytest.raises(cells.RecordError) as error:
        cells.build(changed, "cfta1", "rec.json")
    assert re.findall(r"(?m)^rec\.json: (\S+):", str(error.value)) == ["bias.ibias_ua", "transconductor.code_1mhz"]


def test_a_field_that_nothing_reads_is_refused():
    refused(with_field("transconductor.tail_units_per_side", 1), "transconductor.tail_units_per_side")
    refused(with_field("bias.ibias_uA", 3.5), "bias.ibias_uA")


def test_output_named_twice():
    changed = record()
    changed["cells"]["cfta2"]["zc"].append("zc_hp")
    with pytest.raises(cells.RecordError, match=r"cells\.cfta2: the output zc_hp is repeated"):
        cells.build(changed, "cfta1", "rec.json")


# BENCH LEVELS

def params(text):
    return dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", text))


def test_levels_follow_the_record():
    changed = record()
    changed["levels"] = {"vcm": 0.85, "vref": 1.1, "cin_max_pf": 0.3}
    changed["bias"]["ibias_ua"] = 4.375
    changed["transconductor"]["code_1mhz"] = 0b10101
    text = cells.levels_include(changed)
    assert params(text) == {"vcm_level": "0.85", "vref_level": "1.1", "ibias_level": "4.375u",
                            "is_code0": "1", "is_code1": "0", "is_code2": "1", "is_code3": "0", "is_code4": "1",
                            "cin_max": "0.3p"}
    assert re.findall(r"(?m)^\.csparam (\w+)=\{(\w+)\}$", text) == [("vref_level", "vref_level"),
                                                                     ("cin_max", "cin_max")]


def test_levels_of_the_record():
    text = cells.levels_include(record())
    assert text.startswith(".param ")
    assert all(line.startswith((".param ", ".csparam ")) for line in text.splitlines())
    assert [params(text)[f"is_code{k}"] for k in range(5)] == ["0", "0", "0", "1", "0"]


def test_ibias_sets_the_bias_diodes():
    cell = cells.build(with_field("bias.ibias_ua", 4.375), "cfta1")
    assert sum(d["name"].startswith("MNB") for d in cell["devices"]) == 5


def test_levels_command(tmp_path, capsys):
    out = tmp_path / "spice" / "cfta_levels.spice"
    assert cells.main(["--levels", str(RECORD), str(out)]) == 0
    assert out.read_text() == cells.levels_include(record(), str(RECORD))


def test_levels_command_fails_on_bad_record(tmp_path, capsys):
    path = tmp_path / "rec.json"
    path.write_text(json.dumps(with_field("levels.vref", 1.9)))
    out = tmp_path / "cfta_levels.spice"
    assert cells.main(["--levels", str(path), str(out)]) == 1
    assert "levels.vref: 1.9 is not a level between 0 and 1.8 V" in capsys.readouterr().err
    assert not out.exists()


# MODEL BINS

def small_cell(model="sky130_fd_pr__nfet_01v8", w=1.0, l=0.5):
    return cellnet.validate({
        "cell": "bins", "ports": ["a"], "directions": {"a": "inout"}, "rows": [{"name": "n", "kind": "nmos"}],
        "devices": [{"name": "M1", "model": "sky130_fd_pr__nfet_01v8", "w": 1.0, "l": 1.0,
                     "pins": {"d": "a", "g": "a", "s": "vss", "b": "vss"}, "row": "n"},
                    {"name": "M2", "model": model, "w": w, "l": l,
                     "pins": {"d": "a", "g": "a", "s": "vss", "b": "vss"}, "row": "n"}]})


def test_bins_pass(tmp_path):
    assert cellnet.check_bins(small_cell(), folder=tmp_path) == 2


def test_size_without_a_bin_is_named(tmp_path):
    cell = small_cell(w=2000.0, l=0.5)
    with pytest.raises(cellnet.CellNetError, match=r"devices\[1\] \(M2\)\.w/l: no sky130_fd_pr__nfet_01v8 model bin"):
        cellnet.check_bins(cell, folder=tmp_path)


def test_size_without_a_bin_names_the_ngspice_line(tmp_path):
    with pytest.raises(cellnet.CellNetError, match=r"ngspice reports: .*(no model|could not find|[Ee]rror)"):
        cellnet.check_bins(small_cell(w=2000.0, l=0.5), folder=tmp_path)


def test_bins_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(cellnet.CellNetError, match="PDK_ROOT is not set"):
        cellnet.check_bins(small_cell(), folder=tmp_path)


def test_bins_with_an_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(cellnet.CellNetError, match=f"PDK_ROOT={tmp_path} has no kit named sky130A"):
        cellnet.check_bins(small_cell(), folder=tmp_path)


def test_bins_with_a_kit_named_nokit(tmp_path, monkeypatch):
    find_kit = spice.find_kit
    monkeypatch.setattr(spice, "find_kit", lambda: find_kit(name="nokit"))
    with pytest.raises(cellnet.CellNetError, match="the model bins cannot be checked: .*has no kit named nokit"):
        cellnet.check_bins(small_cell(), folder=tmp_path)


@pytest.mark.parametrize("path, name", [("cells.cfta1.outputs", "g"), ("cells.cfta2.zc", "da")])
def test_output_named_after_an_inner_net_is_refused(path, name):
    broken = record()
    cell = broken["cells"][path.split(".")[1]]
    if path.endswith("outputs"):
        cell["outputs"][0][0] = name
    else:
        cell["zc"][0] = name
    with pytest.raises(cells.RecordError, match=f"{path}\\[0\\]: '{name}' is not"):
        cells.check_record(broken, "rec.json")


# FOLLOWER ADDITIONS

@pytest.mark.parametrize("name", ["cfta1", "cfta2"])
def test_amplifier_tail_units_sit_on_the_code_groups(name):
    cell = cells.build(record(), name)
    extra = [d for d in cell["devices"] if d["name"].startswith("MATC")]
    assert Counter(d["pins"]["g"] for d in extra) == {
        f"tg{k}": units for k, units in enumerate(record()["follower"]["amp"]["code_tail_units"]) if units}
    assert {(d["pins"]["d"], d["pins"]["s"]) for d in extra} == {("at", "vss")}


@pytest.mark.parametrize("value", [[0, 1, 2, 4], [0, 1, 2, 4, -8], [0, 1, 2, 4, 8.0], "8"])
def test_code_tail_units_other_than_five_whole_numbers_fail(value):
    changed = record()
    changed["follower"]["amp"]["code_tail_units"] = value
    with pytest.raises(cells.RecordError, match=r"follower\.amp\.code_tail_units"):
        cells.build(changed, "cfta1")


@pytest.mark.parametrize("name, copies", [("cfta1", ["z"]), ("cfta2", ["z", "zc_hp", "zc_br", "zc_ap"])])
def test_clamp_feeds_f_and_takes_its_current_from_z_and_every_zc(name, copies):
    devices = {d["name"]: d for d in cells.build(record(), name)["devices"]}
    clamp = devices["MCL"]["pins"]
    assert (clamp["g"], clamp["s"], clamp["d"]) == ("vcm", "f", "cls")
    assert devices["MCLP"]["pins"]["g"] == devices["MCLP"]["pins"]["d"] == "cls"
    assert (devices["MCLQ"]["pins"]["g"], devices["MCLQ"]["pins"]["d"]) == ("cls", "cln")
    assert devices["MCLN"]["pins"]["g"] == devices["MCLN"]["pins"]["d"] == "cln"
    sinks = sorted(d["pins"]["d"] for n, d in devices.items() if n.startswith("MCLO_"))
    assert sinks == sorted(copies)
    assert all(devices[f"MCLO_{out}"]["pins"]["g"] == "cln" for out in copies)


def test_floor_is_a_replica_of_the_input_device_on_g():
    rec = record()
    devices = {d["name"]: d for d in cells.build(rec, "cfta2")["devices"]}
    size = rec["follower"]["input"]
    diodes = [n for n in devices if n.startswith("MGR1_")]
    assert len(diodes) == rec["follower"]["floor_diodes"] > 1
    for name in diodes + ["MGR2", "MGF"]:
        assert (devices[name]["w"], devices[name]["l"]) == (size["w"], size["l"])
    assert (devices["MGF"]["pins"]["g"], devices["MGF"]["pins"]["s"]) == ("gfb", "g")
    assert all(devices[n]["pins"]["d"] == devices[n]["pins"]["g"] == "gfr" for n in diodes)
    assert devices["MGR2"]["pins"]["s"] == "gfr"
    assert len([n for n in devices if n.startswith("MGB")]) == rec["follower"]["floor_units"]


@pytest.mark.parametrize("dropped, named", [("floor_diodes", "follower.floor_diodes: missing"),
                                             ("floor_units", "follower.floor_units: missing")])
def test_floor_without_both_of_its_fields_is_refused_by_the_record_check(dropped, named):
    changed = record()
    del changed["follower"][dropped]
    with pytest.raises(cells.RecordError, match=named):
        cells.check_record(changed)


def test_record_without_the_follower_additions_builds_the_plain_follower():
    changed = record()
    for key in ("clamp", "floor_units", "floor_diodes"):
        del changed["follower"][key]
    del changed["follower"]["amp"]["code_tail_units"]
    cell = cells.build(changed, "cfta2")
    assert not [d for d in cell["devices"] if d["name"].startswith(("MATC", "MCL", "MG"))]
    assert "nfollow" not in [row["name"] for row in cell["rows"]]
