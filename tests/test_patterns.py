# Pattern extraction tests

import json
from itertools import product

import pytest
from sympy import Symbol, false, true
from sympy.logic.inference import satisfiable

from elskew import ElskewError, config, patterns, report

CELLS = {entry["name"]: entry for entry in config.load()["cell"]}
AOI = "!((A&B) | C)"


def _brute_force(result):
    found = patterns.toggles(patterns.parse_function(result.function, result.inputs), result.inputs)
    return [p for p in found if p.kind == "delay"], [p for p in found if p.kind == "glitch"]


@pytest.mark.parametrize("name", CELLS)
def test_cell_matches_brute_force(kit_library, name):
    result = patterns.extract_cell(kit_library.cell(name))
    entry = CELLS[name]
    if entry["role"] == "sequential":
        print(f"{name}: sequential")
        assert result.sequential and not result.delay and not result.glitch
        return

    # compare with brute force
    delay, glitch = _brute_force(result)
    print(f"{name}: delay {len(result.delay)}, glitch {len(result.glitch)}")
    assert result.delay == delay
    assert result.glitch == glitch

    # compare with elskew.toml
    assert len(result.delay) == entry["delay_patterns"]
    assert len(result.glitch) == entry["glitch_patterns"]


def test_aoi_illustration():
    result = patterns.extract_function(AOI, ["A", "B", "C"], "aoi")
    delay, glitch = _brute_force(result)
    print(f"aoi: delay {len(result.delay)}, glitch {len(result.glitch)}")
    assert result.delay == delay and len(delay) == 3
    assert result.glitch == glitch and len(glitch) == 6

    # check the transitions of the thesis tables
    assert {(p.initial, p.final) for p in result.delay} == {("110", "000"), ("100", "111"), ("010", "111")}
    assert {(p.initial, p.final) for p in result.glitch} == {
        ("010", "100"), ("100", "010"), ("011", "110"), ("110", "011"), ("101", "110"), ("110", "101")}
    assert [p.edge for p in result.delay] == ["rise", "fall", "fall"]
    assert result.delay[0].name == "AB_110_000"
    assert result.delay[0].directions == ("fall", "fall")


@pytest.mark.parametrize("text", ["(A & B", "A & B)", "A # B", "A &", "| A", "A & Q", "", "A ^ 2"])
def test_garbled_function(text):
    print(f"parse {text!r}")
    with pytest.raises(ElskewError, match="function"):
        patterns.parse_function(text, ["A", "B", "C"])


@pytest.mark.parametrize("text", ["A & B", "!(A | B) ^ C", "(A ^ B ^ C) | A'", "A B + !C 1", "0 | A & 0"])
def test_tseitin_equisatisfiable(text):
    print(f"check CNF of {text!r}")
    pins = [Symbol(pin) for pin in "ABC"]
    formula = patterns.parse_function(text, ["A", "B", "C"])
    cnf, gates = patterns.tseitin(formula)
    for bits in product((false, true), repeat=3):
        assignment = dict(zip(pins, bits))
        models = [m for m in satisfiable(cnf.xreplace(assignment), all_models=True) if m is not False]
        assert len(models) == (1 if formula.xreplace(assignment) == true else 0)
        if models:
            assert set(models[0]) == set(gates)


def test_duplicate_model():
    print("decode a duplicated model list")
    inputs = ["A", "B"]
    cnf, _ = patterns.tseitin(patterns.delay_formula(patterns.parse_function("!(A&B)", inputs), inputs))
    models = [m for m in satisfiable(cnf, all_models=True) if m is not False]
    assert patterns.decode_models(models, inputs) == [("11", "00", 0, 1)]
    with pytest.raises(ElskewError, match="twice"):
        patterns.decode_models(models + models[:1], inputs)


def test_outputs(kit_library, tmp_path):
    print("write JSON and the patterns report")
    cells = [patterns.extract_cell(kit_library.cell(name)) for name in CELLS]
    path = patterns.write_json(cells[0], tmp_path / "a22oi_1.json")
    data = json.loads(path.read_text())
    assert len(data["delay"]) == 10 and data["delay"][0]["edge"] in ("rise", "fall")
    assert data["glitch"][0]["level"] in (0, 1)
    text = report.write_patterns(cells, tmp_path / "patterns.md").read_text()
    assert report.PATTERNS_COMMAND in text.splitlines()[0]

    # hold the committed report equal to a fresh one
    committed = (config.ROOT / "reports" / "patterns.md").read_text()
    assert committed == report.patterns_markdown([cell for cell in cells if not cell.sequential])
    assert "A2B2_1010_1111" in text
