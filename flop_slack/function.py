"""Liberty boolean functions: evaluation, sensitising side states and unateness."""

import itertools
import re
from functools import lru_cache

SENSES = ("positive_unate", "negative_unate")

# Liberty binds inversion tightest, then XOR, then AND, then OR, all left to right. AND may be
# written as juxtaposition ("A B", "A (B|C)"), and a postfix ' inverts what it follows.
TOKEN = re.compile(r"\s*(?:(\w+)|(.))")
AND = ("&", "*")
OR = ("|", "+")
STARTS_TERM = ("!", "(")


def _tokens(expression: str) -> list[str]:
    tokens = []
    for match in TOKEN.finditer(expression):
        word, symbol = match.groups()
        if word is not None:
            if word[0].isdigit() and word not in ("0", "1"):
                raise ValueError(f"function {expression!r} holds {word!r}, neither a pin nor 0 or 1")
            tokens.append(word)
        elif symbol is not None:
            if symbol not in "!'^&*|+()":
                raise ValueError(f"function {expression!r} holds {symbol!r}")
            tokens.append(symbol)
    return tokens


class _Parser:
    def __init__(self, expression: str):
        self.expression = expression
        self.tokens = _tokens(expression)
        self.position = 0

    def fail(self, what: str):
        shown = repr(self.peek()) if self.peek() is not None else "the end"
        raise ValueError(f"function {self.expression!r}: {what}, found {shown}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ValueError(f"function {self.expression!r} is empty")
        tree = self.disjunction()
        if self.peek() is not None:
            self.fail("expected an operator")
        return tree

    def disjunction(self):
        tree = self.conjunction()
        while self.peek() in OR:
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.exclusive()
        while True:
            token = self.peek()
            if token in AND:
                self.take()
            elif token is None or not (token in STARTS_TERM or token[0].isalnum() or token[0] == "_"):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.inversion()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.inversion())
        return tree

    def inversion(self):
        if self.peek() == "!":
            self.take()
            tree = ("not", self.inversion())
        else:
            tree = self.primary()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        token = self.peek()
        if token == "(":
            self.take()
            tree = self.disjunction()
            if self.take() != ")":
                self.position -= 1
                self.fail("expected ')'")
            return tree
        if token is None or not (token[0].isalnum() or token[0] == "_"):
            self.fail("expected a pin, 0, 1, '!' or '('")
        self.take()
        if token in ("0", "1"):
            return ("constant", int(token))
        return ("pin", token)


def parse(expression: str) -> tuple:
    """The expression as a tree of ("or" | "and" | "xor", left, right), ("not", operand),
    ("pin", name) and ("constant", 0 | 1)."""
    if not isinstance(expression, str):
        raise ValueError(f"function {expression!r} is not text")
    return _parsed(expression)


@lru_cache(maxsize=256)
def _parsed(expression: str) -> tuple:
    return _Parser(expression).parse()


def pins(expression: str) -> list[str]:
    """Pin names of the expression, in order of first use."""
    found = []

    def walk(tree):
        if tree[0] == "pin":
            if tree[1] not in found:
                found.append(tree[1])
        elif tree[0] != "constant":
            for branch in tree[1:]:
                walk(branch)

    walk(parse(expression))
    return found


def _value(tree, levels, expression) -> int:
    kind = tree[0]
    if kind == "constant":
        return tree[1]
    if kind == "pin":
        if tree[1] not in levels:
            raise ValueError(f"function {expression!r} names {tree[1]}, which has no level")
        level = levels[tree[1]]
        if level not in (0, 1):
            raise ValueError(f"level {level!r} of {tree[1]} is not 0 or 1")
        return int(level)
    if kind == "not":
        return 1 - _value(tree[1], levels, expression)
    left = _value(tree[1], levels, expression)
    right = _value(tree[2], levels, expression)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def evaluate(expression: str, levels: dict) -> int:
    """The function's output (0 or 1) with each pin at its level in `levels`."""
    return _value(parse(expression), levels, expression)


def _others(expression: str, pin: str, inputs) -> list[str]:
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs):
        raise ValueError(f"inputs {inputs} name a pin twice")
    if pin not in inputs:
        raise ValueError(f"{pin} is not among the inputs {inputs}")
    unknown = [name for name in pins(expression) if name not in inputs]
    if unknown:
        raise ValueError(f"function {expression!r} names {', '.join(unknown)}, not among the inputs")
    return [name for name in inputs if name != pin]


def _senses(expression: str, pin: str, inputs):
    """Each assignment of the other inputs, in binary count with the first input most
    significant, and the sense of the pin there (None where it does not move the output)."""
    others = _others(expression, pin, inputs)
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low = evaluate(expression, {**side, pin: 0})
        high = evaluate(expression, {**side, pin: 1})
        if low == high:
            yield side, None
        else:
            yield side, "positive_unate" if high else "negative_unate"


def sensitising_states(expression: str, pin: str, inputs, sense: str) -> list[dict]:
    """Assignments of the other inputs under which toggling `pin` toggles the output with
    `sense`, in binary count over the other inputs in the order given."""
    if sense not in SENSES:
        raise ValueError(f"sense {sense!r} is not one of {SENSES}")
    return [side for side, found in _senses(expression, pin, inputs) if found == sense]


def unateness(expression: str, pin: str, inputs) -> str:
    found = {sense for _, sense in _senses(expression, pin, inputs)} - {None}
    if not found:
        raise ValueError(f"{pin} never moves the output of {expression!r}")
    return found.pop() if len(found) == 1 else "non_unate"
