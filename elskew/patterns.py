# MIS pattern extraction

import json
import re
from dataclasses import asdict, dataclass, field
from itertools import combinations, product
from pathlib import Path

from sympy import And, Not, Or, Symbol, Xor, false, true
from sympy.logic.boolalg import BooleanFalse, BooleanTrue
from sympy.logic.inference import satisfiable

from . import ElskewError, kit

# name patterns PINiPINj_INITIAL_FINAL: switching pins, then all input bits, in Liberty pin order

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = re.compile(r"[0-9]+")
OPERAND_START = ("name", "const", "(", "!")


@dataclass(frozen=True)
class Pattern:
    name: str
    kind: str
    pins: tuple[str, str]
    directions: tuple[str, str]
    initial: str
    final: str
    output_initial: int
    output_final: int
    edge: str | None = None
    level: int | None = None


@dataclass
class CellPatterns:
    cell: str
    inputs: list[str]
    output: str
    function: str
    sequential: bool = False
    delay: list[Pattern] = field(default_factory=list)
    glitch: list[Pattern] = field(default_factory=list)


# parse Liberty function strings

def _tokens(text: str) -> list[tuple[str, str, int]]:
    tokens = []
    position = 0
    while position < len(text):
        character = text[position]
        column = position + 1
        if character.isspace():
            position += 1
            continue
        match = NAME.match(text, position) or NUMBER.match(text, position)
        if match and match.re is NAME:
            tokens.append(("name", match.group(), column))
        elif match:
            if match.group() not in ("0", "1"):
                raise ElskewError(f"function '{text}': constant '{match.group()}' at column {column} "
                                  "is neither 0 nor 1")
            tokens.append(("const", match.group(), column))
        elif character in "!'&*|+^()":
            tokens.append((character, character, column))
        else:
            raise ElskewError(f"function '{text}': unknown character '{character}' at column {column}")
        position = match.end() if match else position + 1
    return tokens


class _Parser:
    def __init__(self, text: str, inputs: list[str]):
        self.text = text
        self.symbols = {pin: Symbol(pin) for pin in inputs}
        self.tokens = _tokens(text)
        self.index = 0

    def fail(self, problem: str):
        raise ElskewError(f"function '{self.text}': {problem}")

    def peek(self) -> str | None:
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def take(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("empty function")
        expr = self.or_expr()
        if self.peek() is not None:
            kind, value, column = self.take()
            if kind == ")":
                self.fail(f"unbalanced ')' at column {column}")
            self.fail(f"unexpected '{value}' at column {column}")
        return expr

    def or_expr(self):
        terms = [self.and_expr()]
        while self.peek() in ("|", "+"):
            self.take()
            terms.append(self.and_expr())
        return Or(*terms)

    def and_expr(self):
        factors = [self.xor_expr()]
        while self.peek() in ("&", "*") or self.peek() in OPERAND_START:
            if self.peek() in ("&", "*"):
                self.take()
            factors.append(self.xor_expr())
        return And(*factors)

    # bind ^ tighter than & and |, as Liberty does
    def xor_expr(self):
        expr = self.unary()
        while self.peek() == "^":
            self.take()
            expr = Xor(expr, self.unary())
        return expr

    def unary(self):
        if self.peek() == "!":
            self.take()
            return Not(self.unary())
        expr = self.primary()
        while self.peek() == "'":
            self.take()
            expr = Not(expr)
        return expr

    def primary(self):
        if self.peek() is None:
            before = f" after '{self.tokens[-1][1]}'" if self.tokens else ""
            self.fail(f"expression ends{before} where a pin, constant or '(' is expected")
        kind, value, column = self.take()
        if kind == "name":
            if value not in self.symbols:
                self.fail(f"pin '{value}' at column {column} is not an input of the cell "
                          f"(inputs {' '.join(self.symbols)})")
            return self.symbols[value]
        if kind == "const":
            return true if value == "1" else false
        if kind == "(":
            expr = self.or_expr()
            if self.peek() != ")":
                self.fail(f"'(' at column {column} has no matching ')'")
            self.take()
            return expr
        self.fail(f"'{value}' at column {column} where a pin, constant or '(' is expected")


def parse_function(text: str, inputs: list[str]):
    """Sympy expression of a Liberty function string over the input pins."""
    return _Parser(text, inputs).parse()


# build the pattern formulas

def state_symbols(inputs: list[str]) -> tuple[list[Symbol], list[Symbol]]:
    return [Symbol(f"{pin}'") for pin in inputs], [Symbol(f"{pin}''") for pin in inputs]


def _pair_toggle(initial, final, i, j):
    others = [Not(Xor(initial[k], final[k])) for k in range(len(initial)) if k not in (i, j)]
    return And(Xor(initial[i], final[i]), Xor(initial[j], final[j]), *others)


def _terms(expr, inputs):
    initial, final = state_symbols(inputs)
    pins = [Symbol(pin) for pin in inputs]
    output_initial = expr.xreplace(dict(zip(pins, initial)))
    output_final = expr.xreplace(dict(zip(pins, final)))
    differences = [Xor(output_initial.xreplace({x: false}), output_initial.xreplace({x: true})) for x in initial]
    return initial, final, output_initial, output_final, differences


def delay_formula(expr, inputs: list[str]):
    """P(X', X'') of Eq. 2.6: two inputs toggle, the output toggles, both inputs sensitise it at X'."""
    initial, final, output_initial, output_final, differences = _terms(expr, inputs)
    output_toggle = Xor(output_initial, output_final)
    terms = []
    for i, j in combinations(range(len(inputs)), 2):
        sensitive = And(differences[i], differences[j])
        terms.append(And(_pair_toggle(initial, final, i, j), output_toggle, sensitive))
    return Or(*terms)


# Table 3.1(a) of the thesis lists 010 -> 110 with Y' = Y'' = 1, but that toggles A alone and
# changes the output. The code follows Eq. 3.2 to 3.7, which give 010 -> 100 (A and B toggle).
def glitch_formula(expr, inputs: list[str]):
    """G(X', X'') of Eq. 3.7: two inputs toggle, the output keeps its value, either input sensitises it at X'."""
    initial, final, output_initial, output_final, differences = _terms(expr, inputs)
    output_steady = Not(Xor(output_initial, output_final))
    terms = []
    for i, j in combinations(range(len(inputs)), 2):
        sensitive = Or(differences[i], differences[j])
        terms.append(And(_pair_toggle(initial, final, i, j), output_steady, sensitive))
    return Or(*terms)


# transform to CNF

def _clauses(gate, node, operands):
    if isinstance(node, BooleanTrue):
        return [gate]
    if isinstance(node, BooleanFalse):
        return [Not(gate)]
    if isinstance(node, Not):
        return [Or(Not(gate), Not(operands[0])), Or(gate, operands[0])]
    if isinstance(node, And):
        return [Or(Not(gate), x) for x in operands] + [Or(gate, *[Not(x) for x in operands])]
    if isinstance(node, Or):
        return [Or(gate, Not(x)) for x in operands] + [Or(Not(gate), *operands)]
    if isinstance(node, Xor):
        clauses = []
        for bits in product((0, 1), repeat=len(operands)):
            literals = [Not(x) if bit else x for x, bit in zip(operands, bits)]
            clauses.append(Or(*literals, gate if sum(bits) % 2 else Not(gate)))
        return clauses
    raise ElskewError(f"Tseitin transform has no rule for {type(node).__name__} in {node}")


def tseitin(formula):
    """CNF of a formula with one auxiliary variable per gate; returns the CNF and those variables."""
    clauses = []
    gates = {}

    def encode(node):
        if isinstance(node, Symbol):
            return node
        if node not in gates:
            operands = [encode(arg) for arg in node.args]
            gate = Symbol(f"~g{len(gates)}")
            clauses.extend(_clauses(gate, node, operands))
            gates[node] = gate
        return gates[node]

    root = encode(formula)
    clauses.append(root)
    return And(*clauses), list(gates.values())


# enumerate and decode models

def decode_models(models, inputs: list[str]) -> list[tuple[str, str, int, int]]:
    """(X', X'', i, j) of every model, with X' and X'' as bit strings in Liberty pin order."""
    initial, final = state_symbols(inputs)
    decoded = []
    seen = set()
    for model in models:
        if model is False:
            continue
        missing = [str(x) for x in initial + final if x not in model]
        if missing:
            raise ElskewError(f"SAT model leaves {', '.join(missing)} unassigned")
        before = "".join("1" if model[x] else "0" for x in initial)
        after = "".join("1" if model[x] else "0" for x in final)
        if (before, after) in seen:
            raise ElskewError(f"SAT solver returned {before} -> {after} twice")
        seen.add((before, after))
        toggled = [k for k in range(len(inputs)) if before[k] != after[k]]
        if len(toggled) != 2:
            raise ElskewError(f"SAT model {before} -> {after} toggles {len(toggled)} inputs, not 2")
        decoded.append((before, after, toggled[0], toggled[1]))
    return sorted(decoded, key=lambda entry: (entry[2], entry[3], entry[0]))


def solve(formula, inputs: list[str]) -> list[tuple[str, str, int, int]]:
    cnf, _ = tseitin(formula)
    return decode_models(satisfiable(cnf, all_models=True), inputs)


# name and describe patterns

def truth_table(expr, inputs: list[str]) -> dict[str, int]:
    pins = [Symbol(pin) for pin in inputs]
    table = {}
    for bits in product("01", repeat=len(inputs)):
        value = expr.xreplace({x: true if bit == "1" else false for x, bit in zip(pins, bits)})
        table["".join(bits)] = 1 if value == true else 0
    return table


def _pattern(kind, inputs, table, before, after, i, j) -> Pattern:
    y_before, y_after = table[before], table[after]
    directions = tuple("rise" if before[k] == "0" else "fall" for k in (i, j))
    return Pattern(
        name=f"{inputs[i]}{inputs[j]}_{before}_{after}", kind=kind, pins=(inputs[i], inputs[j]),
        directions=directions, initial=before, final=after, output_initial=y_before, output_final=y_after,
        edge=("rise" if y_after else "fall") if kind == "delay" else None,
        level=y_before if kind == "glitch" else None)


def toggles(expr, inputs: list[str]) -> list[Pattern]:
    """Every two-input toggle, classified by brute force as delay, glitch or neither."""
    table = truth_table(expr, inputs)
    out = []
    for i, j in combinations(range(len(inputs)), 2):
        for before in table:

            # flip pins i and j
            after = list(before)
            after[i] = "1" if before[i] == "0" else "0"
            after[j] = "1" if before[j] == "0" else "0"
            after = "".join(after)

            # classify by output change and sensitivity at X'
            sensitive = []
            for k in (i, j):
                low, high = before[:k] + "0" + before[k + 1:], before[:k] + "1" + before[k + 1:]
                sensitive.append(table[low] != table[high])
            if table[before] != table[after]:
                kind = "delay" if all(sensitive) else "neither"
            else:
                kind = "glitch" if any(sensitive) else "neither"
            out.append(_pattern(kind, inputs, table, before, after, i, j))
    return out


# extract cells

def extract_function(function: str, inputs: list[str], cell: str = "", output: str = "Y") -> CellPatterns:
    expr = parse_function(function, inputs)
    table = truth_table(expr, inputs)
    patterns = CellPatterns(cell=cell, inputs=list(inputs), output=output, function=function)
    for kind, formula in (("delay", delay_formula(expr, inputs)), ("glitch", glitch_formula(expr, inputs))):
        found = [_pattern(kind, inputs, table, *model) for model in solve(formula, inputs)]
        setattr(patterns, kind, found)
    return patterns


def extract_cell(cell: kit.KitCell) -> CellPatterns:
    if cell.sequential:
        output, function = next(iter(cell.outputs.items()))
        return CellPatterns(cell=cell.name, inputs=list(cell.inputs), output=output, function=function,
                            sequential=True)
    if len(cell.outputs) != 1:
        raise ElskewError(f"cell {cell.name} has {len(cell.outputs)} outputs; pattern extraction takes one")
    output, function = next(iter(cell.outputs.items()))
    if not function:
        raise ElskewError(f"cell {cell.name}: output {output} has no function in the kit Liberty")
    try:
        return extract_function(function, cell.inputs, cell.name, output)
    except ElskewError as error:
        raise ElskewError(f"cell {cell.name}: {error}") from None


def extract(cfg: dict, corner_name: str, cell_name: str, cache_dir: Path | None = None) -> CellPatterns:
    """Patterns of one cell from the function string in the kit Liberty of a corner."""
    library = kit.read_library(cfg, corner_name, cache_dir)
    return extract_cell(library.cell(cell_name))


def write_json(patterns: CellPatterns, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(patterns), indent=2) + "\n")
    return path
