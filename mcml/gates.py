# ----------------------------------------------------------------------------------------------
# gates.py  input pairs, functions and edges of the logic cells
# ----------------------------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass

from .ngspice import CheckError


class CharacteriseError(CheckError):
    pass


# ----------------------------------------------------------------------------------------------
# cells
# ----------------------------------------------------------------------------------------------
@dataclass
class Logic:
    pairs: tuple                 # (true, complement) input pins
    functions: dict              # output pin: Liberty function of the true inputs


LOGIC = {
    "mcml_buf_1":  Logic(pairs=(("A", "A_N"),), functions={"Y": "A", "Y_N": "A_N"}),
    "mcml_xor2_1": Logic(pairs=(("A", "A_N"), ("B", "B_N")),
                         functions={"Y": "A ^ B", "Y_N": "A_N ^ B"}),
}


@dataclass
class Latch:
    data: tuple                  # (true, complement) data pins
    clock: tuple                 # (true, complement), transparent while the true pin is high
    outputs: dict                # output pin: True if it follows the data's true pin

    @property
    def logic(self):
        # the latch while transparent, its data pair first
        return Logic(pairs=(self.data, self.clock),
                     functions={pin: self.data[0 if follows else 1]
                                for pin, follows in self.outputs.items()})


LATCHES = {
    "mcml_dlat_1": Latch(data=("D", "D_N"), clock=("CLK", "CLK_N"),
                         outputs={"Q": True, "Q_N": False}),
}


def evaluate(function, values):
    # Liberty's ! & | ^ and parentheses, over pins named in values
    text = re.sub(r"[A-Za-z_]\w*", lambda m: _pin(m.group(0), values), function)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    text = text.replace("^", " != ")
    if re.search(r"[^ ()TFnotadr!=]", text.replace("True", "T").replace("False", "F")):
        raise CharacteriseError(f"cannot evaluate function '{function}'")
    try:
        return bool(eval(text, {"__builtins__": {}}, {}))
    except SyntaxError:
        raise CharacteriseError(f"cannot evaluate function '{function}'") from None


def _pin(name, values):
    if name not in values:
        raise CharacteriseError(f"function names pin '{name}', which has no value")
    return "True" if values[name] else "False"


def pin_values(logic, state):
    # state: one truth value for each pair's true pin
    values = {}
    for (true, complement), level in zip(logic.pairs, state):
        values[true], values[complement] = level, not level
    return values


def states(logic):
    return list(itertools.product((False, True), repeat=len(logic.pairs)))


@dataclass
class Edge:
    pair: int                    # index of the switching pair
    before: tuple                # state of every pair before the edge
    rising: bool                 # sense of the pair's true pin

    @property
    def after(self):
        return tuple(not v if i == self.pair else v for i, v in enumerate(self.before))


def edges(logic):
    found = []
    for pair in range(len(logic.pairs)):
        for before in states(logic):
            found.append(Edge(pair, before, not before[pair]))
    return found


def describe(logic, edge):
    true = logic.pairs[edge.pair][0]
    others = [f"{pair[0]}={int(v)}" for k, (pair, v) in enumerate(zip(logic.pairs, edge.before))
              if k != edge.pair]
    return f"{true} {'rising' if edge.rising else 'falling'}" + \
        (f" with {' '.join(others)}" if others else "")


# ----------------------------------------------------------------------------------------------
# side states
# ----------------------------------------------------------------------------------------------
def sides(logic, pair):
    # every state of the pairs other than `pair`, as {pair index: level}
    others = [k for k in range(len(logic.pairs)) if k != pair]
    return [dict(zip(others, levels))
            for levels in itertools.product((False, True), repeat=len(others))]


def side_when(logic, side):
    # Liberty's when of the other pairs, None for a cell of one pair
    return " & ".join(f"{'' if level else '!'}{logic.pairs[k][0]} & "
                      f"{'!' if level else ''}{logic.pairs[k][1]}"
                      for k, level in side.items()) or None


def when_text(logic, state):
    values = pin_values(logic, state)
    return " & ".join(p if values[p] else f"!{p}" for pair in logic.pairs for p in pair)
