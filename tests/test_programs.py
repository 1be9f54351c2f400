# Via1 program tests
import dataclasses
import itertools

import pytest

from tessera import cells, programs
from tessera.programs import GATES, Definition, Program, derive, evaluate

MUX2_GATES = {
    "bot.0": "HI", "bot.1": "LO",
    "mid0.0": "MID_N", "mid0.1": "MID",
    "mid1.0": "LO", "mid1.1": "LO",
    "top0.pos": "TOP0", "top0.neg": "TOP0_N",
    "top1.pos": "TOP1", "top1.neg": "TOP1_N",
    "top2.pos": "LO", "top2.neg": "LO",
    "top3.pos": "LO", "top3.neg": "LO",
}

BUF_GATES = {
    "bot.0": "HI", "bot.1": "LO",
    "mid0.0": "HI", "mid0.1": "LO",
    "mid1.0": "LO", "mid1.1": "LO",
    "top0.pos": "TOP0", "top0.neg": "TOP0_N",
    "top1.pos": "LO", "top1.neg": "LO",
    "top2.pos": "LO", "top2.neg": "LO",
    "top3.pos": "LO", "top3.neg": "LO",
}

# Pair each definition with a reference written apart from its function
PRODUCT = {
    "tessera_buf_1": lambda A: A,
    "tessera_mux2_1": lambda A0, A1, S: A1 if S else A0,
    "tessera_and2_1": lambda A, B: int(A and B),
    "tessera_xor2_1": lambda A, B: int(A != B),
    "tessera_maj3_1": lambda A, B, C: int(A + B + C >= 2),
    "tessera_ao21_1": lambda A1, A2, B1: int((A1 and A2) or B1),
    "tessera_latch_1": lambda D, GATE, Q: D if GATE else Q,
}

EXTRA = [
    (Definition("and2", "A & B", inputs=("A", "B"), top=("A",), middle="B"),
     lambda A, B: A and B),
    (Definition("xor2", "A ^ B", inputs=("A", "B"), top=("A",), middle="B"),
     lambda A, B: int(A != B)),
    (Definition("maj3", "A & B | A & C | B & C", inputs=("A", "B", "C"),
                top=("A",), middle="B", bottom="C"),
     lambda A, B, C: int(A + B + C >= 2)),
    (Definition("ao21", lambda A1, A2, B1: (A1 & A2) | B1, inputs=("A1", "A2", "B1"),
                top=("A1",), middle="A2", bottom="B1"),
     lambda A1, A2, B1: int((A1 and A2) or B1)),
    (Definition("nand2_bottom", "~(A & B)", inputs=("A", "B"), top=("A",), bottom="B"),
     lambda A, B: int(not (A and B))),
    (Definition("mux2_inverting", "S ? ~A1 : A0", inputs=("S", "A0", "A1"),
                top=("A0", "A1"), middle="S"),
     lambda S, A0, A1: 1 - A1 if S else A0),
    (Definition("latch", "GATE ? D : Q", inputs=("D", "GATE"), top=("D",), middle="GATE",
                state="Q", outputs=("Q", "Q_N")),
     lambda D, GATE, Q: D if GATE else Q),
    (Definition("latch_reset", "R ? 0 : (GATE ? D : Q)", inputs=("D", "GATE", "R"),
                top=("D",), middle="GATE", bottom="R", state="Q", outputs=("Q", "Q_N")),
     lambda D, GATE, R, Q: 0 if R else (D if GATE else Q)),
    (Definition("toggle_load", "T ? ~Q : D", inputs=("D", "T"), top=("D",), middle="T",
                state="Q", outputs=("Q", "Q_N")),
     lambda D, T, Q: 1 - Q if T else D),
]


def vectors(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def all_programs():
    for name, reference in PRODUCT.items():
        definition = cells.cell(name).definition
        yield cells.program(name), list(definition.inputs), definition.state, reference
    for definition, reference in EXTRA:
        yield derive(definition), list(definition.inputs), definition.state, reference


def cases():
    return [pytest.param(*case, id=case[0].name) for case in all_programs()]


def with_gates(program, **changes):
    gates = dict(program.gates)
    for gate, column in changes.items():
        gates[gate.replace("_", ".")] = column
    return dataclasses.replace(program, gates=gates)


# Product table

def test_every_programmed_cell_has_a_reference():
    assert sorted(PRODUCT) == sorted(cells.programmed_cells())


def test_unknown_cell_raises():
    with pytest.raises(KeyError, match="tessera_nand9_1"):
        cells.program("tessera_nand9_1")
    with pytest.raises(KeyError, match="not programmed"):
        cells.program("tessera_bias_1")


def test_mux2_program():
    mux2 = cells.program("tessera_mux2_1")
    assert mux2.gates == MUX2_GATES
    assert mux2.ports == ["A0", "A0_N", "A1", "A1_N", "S", "S_N", "Y", "Y_N"]
    assert mux2.tied == ["BOT", "BOT_N"]
    assert mux2.labels == {"TOP0": "A0", "TOP0_N": "A0_N", "TOP1": "A1", "TOP1_N": "A1_N",
                           "MID": "S", "MID_N": "S_N", "Y": "Y", "Y_N": "Y_N"}
    assert mux2.vias() == sorted(list(MUX2_GATES.items()) + [("tie", "BOT"), ("tie", "BOT_N")])


def test_buf_program():
    buf = cells.program("tessera_buf_1")
    assert buf.gates == BUF_GATES
    assert buf.ports == ["A", "A_N", "Y", "Y_N"]
    assert buf.tied == ["BOT", "BOT_N", "MID", "MID_N", "TOP1", "TOP1_N"]
    assert buf.labels == {"TOP0": "A", "TOP0_N": "A_N", "Y": "Y", "Y_N": "Y_N"}


def test_latch_ports_and_state_gates():
    latch = derive(EXTRA[6][0])
    assert latch.ports == ["D", "D_N", "GATE", "GATE_N", "Q", "Q_N"]
    assert latch.labels["Y"] == "Q" and latch.labels["Y_N"] == "Q_N"
    assert (latch.gates["top0.pos"], latch.gates["top0.neg"]) == ("Y", "Y_N")
    assert (latch.gates["top1.pos"], latch.gates["top1.neg"]) == ("TOP0", "TOP0_N")


# Function and structure of every program

@pytest.mark.parametrize("program, inputs, state, reference", cases())
def test_program_matches_reference(program, inputs, state, reference):
    names = inputs + ([state] if state else [])
    for values in vectors(names):
        assert evaluate(program, values) == reference(**values), values


@pytest.mark.parametrize("program, inputs, state, reference", cases())
def test_program_sets_all_gates(program, inputs, state, reference):
    assert list(program.gates) == list(GATES)
    sites = [site for site, _ in program.vias()]
    assert sorted(site for site in sites if site != "tie") == sorted(GATES)
    assert sites.count("tie") == len(program.tied)


@pytest.mark.parametrize("program, inputs, state, reference", cases())
def test_pins_are_balanced(program, inputs, state, reference):
    driven = list(program.gates.values())
    for column, port in program.labels.items():
        if port in inputs:
            assert driven.count(column) == driven.count(column + "_N") > 0, port


@pytest.mark.parametrize("program, inputs, state, reference", cases())
def test_tied_columns_are_the_unused_inputs(program, inputs, state, reference):
    used = set(program.labels)
    assert set(program.tied) | used >= set(programs.INPUT_COLUMNS)
    assert not set(program.tied) & used
    assert not set(program.tied) & set(program.gates.values())


# Definitions that must be refused

def test_two_top_inputs_in_one_cofactor_raises():
    both_top = Definition("and2_top", "A & B", inputs=("A", "B"), top=("A", "B"))
    with pytest.raises(ValueError, match="and2_top: cofactor at no lower input"):
        derive(both_top)


def test_xor3_cofactor_names_its_condition():
    xor3 = Definition("xor3", "A ^ B ^ C", inputs=("A", "B", "C"), top=("A", "B"), middle="C")
    with pytest.raises(ValueError, match="xor3: cofactor at C=0"):
        derive(xor3)


def test_cofactor_mixing_state_and_top_raises():
    mixed = Definition("hold_or", "GATE ? D : D | Q", inputs=("D", "GATE"), top=("D",),
                       middle="GATE", state="Q", outputs=("Q", "Q_N"))
    with pytest.raises(ValueError, match="hold_or: cofactor at GATE=0"):
        derive(mixed)


@pytest.mark.parametrize("changes, message", [
    ({"top": ("Z",)}, "unknown inputs"),
    ({"middle": "Z"}, "unknown inputs"),
    ({"function": "A & Z"}, "unknown inputs"),
    ({"function": lambda A, Z: A}, "does not take"),
    ({"middle": None}, "on no level"),
    ({"top": ("A", "B")}, "more than one level"),
    ({"top": ()}, "one or two inputs, got 0"),
    ({"inputs": ("A", "B", "C", "D"), "top": ("A", "C", "D")}, "one or two inputs, got 3"),
    ({"inputs": ("A", "A_N"), "middle": "A_N", "function": "A & A_N"}, "more than once"),
    ({"inputs": ("A", "Y"), "middle": "Y", "function": "A & Y"}, "more than once"),
    ({"inputs": ()}, "no inputs"),
    ({"outputs": ("Y",)}, "outputs"),
    ({"state": "Q"}, "must be the output"),
    ({"name": "and 2"}, "not a valid name"),
    ({"function": "B"}, "does not depend on top inputs"),
    ({"function": lambda A, B: 2}, "returned 2"),
    ({"function": 7}, "expression or a callable"),
])
def test_bad_definition_raises(changes, message):
    and2 = Definition("and2", "A & B", inputs=("A", "B"), top=("A",), middle="B")
    with pytest.raises(ValueError, match=message):
        derive(dataclasses.replace(and2, **changes))


@pytest.mark.parametrize("text", [
    "", "A &", "A ? B", "(A & B", "A & B)", "A $ B", "A B", "02", "2", "~", "A ? B : ",
])
def test_garbled_expression_raises(text):
    and2 = Definition("and2", text, inputs=("A", "B"), top=("A",), middle="B")
    with pytest.raises(ValueError, match="and2: expression"):
        derive(and2)


def test_expression_precedence():
    expression = programs.Expression("A | B & C ^ D ? 1 : ~A")
    for values in vectors(["A", "B", "C", "D"]):
        select = values["A"] | ((values["B"] & values["C"]) ^ values["D"])
        assert expression(values) == (1 if select else 1 - values["A"]), values


# Switch-level model

def test_both_on_in_reached_top_pair_raises():
    broken = with_gates(cells.program("tessera_buf_1"), top0_pos="HI", top0_neg="HI")
    with pytest.raises(ValueError, match="pair top0 is both on"):
        evaluate(broken, {"A": 0})


def test_both_off_in_bottom_pair_raises():
    broken = with_gates(cells.program("tessera_buf_1"), bot_0="LO")
    with pytest.raises(ValueError, match="pair bot is both off"):
        evaluate(broken, {"A": 1})


def test_both_on_in_reached_middle_pair_raises():
    broken = with_gates(cells.program("tessera_mux2_1"), mid0_1="HI")
    with pytest.raises(ValueError, match="pair mid0 is both on"):
        evaluate(broken, {"A0": 1, "A1": 0, "S": 0})


def test_input_dependent_conflict_raises_only_when_reached():
    broken = with_gates(cells.program("tessera_mux2_1"), top1_neg="TOP1")
    assert evaluate(broken, {"A0": 1, "A1": 0, "S": 0}) == 1
    with pytest.raises(ValueError, match="pair top1 is both off"):
        evaluate(broken, {"A0": 1, "A1": 0, "S": 1})


def test_unreached_pairs_are_not_followed():
    odd = with_gates(cells.program("tessera_buf_1"), top3_pos="HI", top3_neg="HI")
    assert [evaluate(odd, {"A": bit}) for bit in (0, 1)] == [0, 1]


def test_tied_column_reads_as_vdd():
    buf = cells.program("tessera_buf_1")
    wired = with_gates(buf, top0_pos="TOP1", top0_neg="LO")
    assert evaluate(wired, {"A": 0}) == 1


@pytest.mark.parametrize("values, message", [
    ({}, "no values for inputs"),
    ({"A0": 0, "A1": 1}, "no values for inputs"),
    ({"A0": 0, "A1": 1, "S": 0, "B": 1}, "unknown ports"),
    ({"A0": 0, "A1": 1, "S": 2}, "not 0 or 1"),
    ({"A0": 0, "A1": "1", "S": 1}, "not 0 or 1"),
])
def test_bad_values_raise(values, message):
    with pytest.raises(ValueError, match=message):
        evaluate(cells.program("tessera_mux2_1"), values)


def test_latch_without_state_raises_on_hold():
    latch = derive(EXTRA[6][0])
    assert evaluate(latch, {"D": 1, "GATE": 1}) == 1
    with pytest.raises(ValueError, match="needs a value for Q"):
        evaluate(latch, {"D": 1, "GATE": 0})


@pytest.mark.parametrize("changes, message", [
    ({"gates": {gate: "LO" for gate in GATES[1:]}}, r"missing \['bot.0'\]"),
    ({"gates": {**MUX2_GATES, "top4.pos": "LO"}}, r"unknown \['top4.pos'\]"),
    ({"gates": {**MUX2_GATES, "bot.0": "TOP0"}}, "bot.0 cannot reach column TOP0"),
    ({"gates": {**MUX2_GATES, "top0.pos": "MID"}}, "top0.pos cannot reach column MID"),
    ({"tied": ["BOT", "MID"]}, "MID cannot be tied"),
    ({"tied": ["HI"]}, "HI cannot be tied"),
    ({"labels": {"HI": "A"}}, "not a port column"),
])
def test_bad_program_raises(changes, message):
    mux2 = cells.program("tessera_mux2_1")
    with pytest.raises(ValueError, match=message):
        dataclasses.replace(mux2, **changes)
