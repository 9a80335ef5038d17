"""Cell logic and characterisation tables"""
import itertools
import re
from dataclasses import dataclass, field


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    slews_ns: tuple
    loads_pf: tuple
    settle_ns: float


@dataclass(frozen=True)
class Thresholds:
    delay_pct: float
    slew_low_pct: float
    slew_high_pct: float


# Full-swing pins follow the kit's own Liberty; low-swing slews sit inside the swing
THRESHOLDS = {
    "full": Thresholds(50, 20, 80),
    "low": Thresholds(50, 45, 55),
}

# Repeaters of a long wire see a few hundred femtofarads
REPEATER_GRID = Grid(
    slews_ns=(0.02, 0.07, 0.2, 0.5, 1.2),
    loads_pf=(0.002, 0.01, 0.05, 0.2, 0.8),
    settle_ns=8.0,
)


@dataclass(frozen=True)
class Logic:
    title: str
    outputs: dict
    grid: Grid
    swing: str = "full"
    # Table entry of the Verilog delays: 0.2 ns slew into 0.2 pF, about 0.5 mm of the reference wire
    specify_point: tuple = (2, 3)
    inputs: tuple = field(default=())


CELLS = {
    "jl_rep_full_1": Logic(
        title="full-swing differential repeater",
        inputs=("A", "A_N"),
        outputs={"Z": "!A_N", "Z_N": "!A"},
        grid=REPEATER_GRID,
    ),
    "jl_rep_full_2": Logic(
        title="full-swing differential repeater",
        inputs=("A", "A_N"),
        outputs={"Z": "!A_N", "Z_N": "!A"},
        grid=REPEATER_GRID,
    ),
    "jl_rep_low_1": Logic(
        title="low-swing differential repeater",
        inputs=("A", "A_N"),
        outputs={"Z": "A", "Z_N": "A_N"},
        grid=REPEATER_GRID,
        swing="low",
    ),
}


def pairs_from_legal(legal):
    # A legal of the form (A ^ A_N) & (B ^ B_N) names pairs that switch together
    if not legal:
        return []
    terms = [term.strip().strip("()").strip() for term in legal.split("&")]
    pairs = []
    for term in terms:
        match = re.fullmatch(r"(\w+)\s*\^\s*(\w+)", term)
        if not match:
            raise LogicError(f"legal '{legal}': '{term}' is not a pair of the form A ^ A_N")
        pairs.append((match.group(1), match.group(2)))
    return pairs


def names_in(function):
    return re.findall(r"[A-Za-z_]\w*", function)


def evaluate(function, values):
    expression = function
    if not re.fullmatch(r"[\w\s!&|^()]+", expression):
        raise LogicError(f"function '{function}' has an operator that is not read here")
    for name in names_in(function):
        if name not in values:
            raise LogicError(f"function '{function}' names {name}, which is not an input")
    expression = expression.replace("!", "~")
    return eval(expression, {"__builtins__": {}}, dict(values)) & 1


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    group: tuple
    side: tuple


def groups(inputs, pairs):
    # Inputs that switch together: a pair, or one pin alone
    partner = {}
    for first, second in pairs:
        for name in (first, second):
            if name not in inputs:
                raise LogicError(f"pair {first} ^ {second} names {name}, which is not an input")
        partner[first] = second
    paired = set(partner) | set(partner.values())
    found = [(first, second) for first, second in pairs]
    found += [(name,) for name in inputs if name not in paired]
    return found


def vector(group, level, side):
    values = dict(side)
    values[group[0]] = level
    if len(group) == 2:
        values[group[1]] = 1 - level
    return values


def arcs(logic, pairs):
    found = []
    cell_groups = groups(logic.inputs, pairs)
    for group in cell_groups:
        other_groups = [other for other in cell_groups if other != group]
        for output, function in logic.outputs.items():
            related = [name for name in group if name in names_in(function)]
            if not related:
                continue
            for levels in itertools.product((0, 1), repeat=len(other_groups)):
                side = {}
                for other, level in zip(other_groups, levels):
                    side.update(vector(other, level, {}))
                low = evaluate(function, vector(group, 0, side))
                high = evaluate(function, vector(group, 1, side))
                if low == high:
                    continue
                sense_of_first = "positive_unate" if high > low else "negative_unate"
                for name in related:
                    sense = sense_of_first if name == group[0] else flip(sense_of_first)
                    found.append(Arc(name, output, sense, group, tuple(sorted(side.items()))))
    return found


def flip(sense):
    return "negative_unate" if sense == "positive_unate" else "positive_unate"
