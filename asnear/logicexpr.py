"""Liberty function strings: parse, evaluate, print."""

import re


class ExpressionError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def tokens(text):
    found, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!'&*|+^()":
            raise ExpressionError(f"{text!r}: unexpected {symbol!r}")
        found.append(("name", name) if name else ("const", int(constant)) if constant else ("op", symbol))
        position = match.end()
    return found


class Parser:
    """Liberty's precedence, highest first: ' and !, then ^, then & (or * or a space), then | (or +)."""

    def __init__(self, text):
        self.text, self.items, self.at = text, tokens(text), 0

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.at += 1
        return item

    def parse(self):
        if not self.items:
            raise ExpressionError("empty function")
        tree = self.alternatives()
        if self.at != len(self.items):
            raise ExpressionError(f"{self.text!r}: unexpected {self.peek()[1]!r}")
        return tree

    def alternatives(self):
        terms = [self.product()]
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            terms.append(self.product())
        return terms[0] if len(terms) == 1 else ("or", *terms)

    def product(self):
        factors = [self.exclusive()]
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                break
            factors.append(self.exclusive())
        return factors[0] if len(factors) == 1 else ("and", *factors)

    def exclusive(self):
        terms = [self.unary()]
        while self.peek() == ("op", "^"):
            self.take()
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else ("xor", *terms)

    def unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.unary())
        kind, value = self.take()
        if kind == "name":
            tree = ("pin", value)
        elif kind == "const":
            tree = ("const", value)
        elif (kind, value) == ("op", "("):
            tree = self.alternatives()
            if self.take() != ("op", ")"):
                raise ExpressionError(f"{self.text!r}: unbalanced parentheses")
        else:
            raise ExpressionError(f"{self.text!r}: unexpected {value!r}")
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return Parser(text).parse()


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise ExpressionError(f"pin {tree[1]} has no level")
        return int(levels[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    values = [evaluate(part, levels) for part in tree[1:]]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(part) for part in tree[1:]))


def conjunction(levels):
    """A side state in Liberty form, e.g. A1&!A2."""
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


def sdf_condition(levels):
    return "(" + " && ".join(f"{name} == 1'b{level}" for name, level in levels.items()) + ")"
