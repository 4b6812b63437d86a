"""Liberty functions: parsing, evaluation, and the arcs they imply.

A function uses the Liberty operators ! (also a trailing '), & (also * or a space), | (also +),
^ and parentheses, on pin names and the constants 0 and 1.
"""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        position = match.end()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif symbol in "!'&*|+^()":
            tokens.append(("op", symbol))
        elif symbol is not None and not symbol.isspace():
            raise FunctionError(f"function '{text}': unexpected '{symbol}'")
    return tokens


class _Parser:
    """Recursive descent: or := xor ('|' xor)*, xor := and ('^' and)*, and := unary+."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        tree = self.or_term()
        if self.position != len(self.tokens):
            raise FunctionError(f"function '{self.text}': unexpected '{self.peek()[1]}'")
        return tree

    def or_term(self):
        tree = self.xor_term()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.xor_term())
        return tree

    def xor_term(self):
        tree = self.and_term()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.and_term())
        return tree

    def and_term(self):
        tree = self.unary()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
                tree = ("and", tree, self.unary())
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                tree = ("and", tree, self.unary())
            else:
                return tree

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("op", "!"):
            tree = ("not", self.unary())
        elif (kind, value) == ("op", "("):
            tree = self.or_term()
            if self.take() != ("op", ")"):
                raise FunctionError(f"function '{self.text}': missing ')'")
        elif kind == "name":
            tree = ("pin", value)
        elif kind == "const":
            tree = ("const", value)
        else:
            raise FunctionError(f"function '{self.text}': expected a pin, got '{value}'")
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return _Parser(text).parse()


def pins(tree):
    kind = tree[0]
    if kind == "pin":
        return {tree[1]}
    if kind == "const":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]}")
        return bool(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


@dataclass(frozen=True)
class Arc:
    """One input's effect on one output with the other inputs held in one side state."""
    pin: str
    output: str
    side: tuple
    sense: str

    @property
    def when(self):
        return "&".join(pin if value else f"!{pin}" for pin, value in self.side)


def arcs(inputs, function, output):
    """Every (input, side state) under which the output follows the input, with its sense."""
    tree = parse(function)
    unknown = pins(tree) - set(inputs)
    if unknown:
        raise FunctionError(f"function of {output} reads {', '.join(sorted(unknown))}, not an input")
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for states in itertools.product((False, True), repeat=len(others)):
            side = tuple(zip(others, states))
            low = evaluate(tree, {**dict(side), pin: False})
            high = evaluate(tree, {**dict(side), pin: True})
            if low != high:
                found.append(Arc(pin, output, side, "positive_unate" if high else "negative_unate"))
    return found


def timing_sense(senses):
    """The Liberty timing_sense of an arc over all its side states."""
    senses = set(senses)
    if not senses:
        raise FunctionError("no side state makes the output follow the input")
    return senses.pop() if len(senses) == 1 else "non_unate"


@dataclass(frozen=True)
class Latch:
    """A level-sensitive latch: its state takes data_in while enable is true.

    outputs maps each output pin to "IQ" (the state) or "IQN" (its complement). passed names the
    outputs that data_in drives through the write device, so that data_in and not VDD charges
    their load.
    """
    enable: str
    data_in: str
    outputs: dict
    passed: tuple = ()

    @property
    def enable_pin(self):
        return self.enable.lstrip("!")

    @property
    def enable_level(self):
        """The level of the enable pin that opens the latch."""
        return not self.enable.startswith("!")

    @property
    def opening_edge(self):
        return "rise" if self.enable_level else "fall"

    @property
    def closing_edge(self):
        return "fall" if self.enable_level else "rise"

    def check(self, inputs, outputs):
        if not re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", self.enable):
            raise FunctionError(f"latch enable '{self.enable}': give one pin, with ! if active low")
        for label, pin in (("enable", self.enable_pin), ("data_in", self.data_in)):
            if pin not in inputs:
                raise FunctionError(f"latch {label} {pin} is not an input")
        if self.enable_pin == self.data_in:
            raise FunctionError(f"latch enable and data_in are both {self.data_in}")
        if sorted(self.outputs) != sorted(outputs):
            raise FunctionError(f"latch states {sorted(self.outputs)}, outputs are "
                                f"{sorted(outputs)}")
        for pin, state in self.outputs.items():
            if state not in ("IQ", "IQN"):
                raise FunctionError(f"latch output {pin} is '{state}', not IQ or IQN")
        if "IQ" not in self.outputs.values():
            raise FunctionError("latch has no output of the state IQ")
        unknown = set(self.passed) - set(self.outputs)
        if unknown:
            raise FunctionError(f"latch passes {', '.join(sorted(unknown))}, not an output")

    @property
    def stored(self):
        """The output that carries the state IQ."""
        return next(pin for pin, state in self.outputs.items() if state == "IQ")

    def states(self, inputs):
        """Every input state with each stored value it allows: (inputs dict, stored value)."""
        found = []
        for values in itertools.product((False, True), repeat=len(inputs)):
            state = dict(zip(inputs, values))
            if state[self.enable_pin] == self.enable_level:
                found.append((state, state[self.data_in]))
            else:
                found += [(state, False), (state, True)]
        return found


@dataclass(frozen=True)
class EnableArc:
    """The output following data_in as the latch opens, from the other rail."""
    pin: str
    output: str
    edge: str
    data_in: str
    inverted: bool

    @property
    def sense(self):
        return "non_unate"


def latch_arcs(latch, inputs, outputs):
    """The data arcs (latch open) and enable arcs of a latch, per output."""
    latch.check(inputs, outputs)
    if sorted(inputs) != sorted({latch.enable_pin, latch.data_in}):
        raise FunctionError(f"latch inputs are {sorted(inputs)}; only enable and data_in are known")
    found = {}
    for output in outputs:
        inverted = latch.outputs[output] == "IQN"
        found[output] = [
            Arc(latch.data_in, output, ((latch.enable_pin, latch.enable_level),),
                "negative_unate" if inverted else "positive_unate"),
            EnableArc(latch.enable_pin, output, latch.opening_edge, latch.data_in, inverted)]
    return found
