# Cell functions for characterisation

from dataclasses import dataclass, field
from itertools import product


class LogicError(ValueError):
    pass


def _tokens(text):
    out, i = [], 0
    while i < len(text):
        char = text[i]
        if char.isspace():
            i += 1
        elif char in "!&|^()01":
            out.append(char)
            i += 1
        elif char.isalpha() or char == "_":
            j = i
            while j < len(text) and (text[j].isalnum() or text[j] == "_"):
                j += 1
            out.append(text[i:j])
            i = j
        else:
            raise LogicError(f"unexpected {char!r} in function {text!r}")
    return out


class Expression:
    """A Liberty function: ! binds tightest, then &, ^ and |."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"cannot read function {text!r}")

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise LogicError(f"function {self.text!r} ends early")
        self.position += 1
        return token

    def _or(self):
        return self._binary(0)

    def _binary(self, level):
        """Left-associative operators, weakest first: | then ^ then &."""
        operator = "|^&"[level]
        step = self._not if level == 2 else lambda: self._binary(level + 1)
        node = step()
        while self._peek() == operator:
            self._take()
            node = (operator, node, step())
        return node

    def _not(self):
        token = self._take()
        if token == "!":
            return ("!", self._not())
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise LogicError(f"unbalanced brackets in {self.text!r}")
            return node
        if token in "&|^)":
            raise LogicError(f"misplaced {token!r} in {self.text!r}")
        return token

    def names(self):
        found = set()

        def walk(node):
            if isinstance(node, tuple):
                for child in node[1:]:
                    walk(child)
            elif node not in ("0", "1"):
                found.add(node)
        walk(self.tree)
        return found

    def __call__(self, values):
        def walk(node):
            if isinstance(node, str):
                if node in ("0", "1"):
                    return int(node)
                if node not in values:
                    raise LogicError(f"function {self.text!r} needs pin {node}")
                return values[node]
            if node[0] == "!":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"&": left & right, "|": left | right, "^": left ^ right}[node[0]]
        return walk(self.tree)


@dataclass
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    expressions: dict = field(init=False)

    def __post_init__(self):
        self.expressions = {pin: Expression(text) for pin, text in self.outputs.items()}
        for pin, expression in self.expressions.items():
            unknown = expression.names() - set(self.inputs)
            if unknown:
                raise LogicError(f"{self.name}: {pin} uses {sorted(unknown)}, which are not inputs")

    def states(self):
        return [dict(zip(self.inputs, bits)) for bits in product((0, 1), repeat=len(self.inputs))]

    def evaluate(self, state):
        return {pin: expression(state) for pin, expression in self.expressions.items()}


def condition(inputs, states):
    """A Liberty condition that holds in exactly the given states of the inputs."""
    if not inputs:
        return ""
    terms = []
    for state in states:
        terms.append("&".join(name if state[name] else f"!{name}" for name in inputs))
    return "|".join(f"({term})" if len(states) > 1 else term for term in terms)


def walk(count):
    """Input states from all low, flipping one input a step, so that every
    input rises and falls once from every state of the others, and ending
    all low again."""
    if count == 0:
        return [0]
    size = 1 << count
    edges = {state: [state ^ (1 << bit) for bit in reversed(range(count))] for state in range(size)}
    stack, path = [0], []
    while stack:
        state = stack[-1]
        if edges[state]:
            stack.append(edges[state].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    return path


def bits(state, inputs):
    """An input state as a dict, the first input in the highest bit."""
    count = len(inputs)
    return {name: (state >> (count - 1 - index)) & 1 for index, name in enumerate(inputs)}
