# Liberty boolean expressions

import itertools
import re

from .errors import InputError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def tokenize(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif symbol:
            if symbol not in "!'&*|+^()":
                raise InputError(f"unexpected character {symbol!r} in expression {text!r}")
            tokens.append(("op", symbol))
    return tokens


class Parser:
    """Recursive descent over | + (or), ^ (xor), & * and juxtaposition (and), ! and ' (not)."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise InputError(f"empty expression {self.text!r}")
        tree = self.parse_or()
        if self.peek() is not None:
            raise InputError(f"unparsed tail in expression {self.text!r}")
        return tree

    def parse_or(self):
        tree = self.parse_xor()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_and()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_not()
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
                tree = ("and", tree, self.parse_not())
            elif token is not None and (token[0] in ("name", "const") or token in (("op", "("), ("op", "!"))):
                tree = ("and", tree, self.parse_not())
            else:
                return tree

    def parse_not(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_not())
        tree = self.parse_atom()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def parse_atom(self):
        token = self.take()
        if token is None:
            raise InputError(f"expression {self.text!r} ends early")
        kind, value = token
        if kind == "name":
            return ("var", value)
        if kind == "const":
            return ("const", value)
        if token == ("op", "("):
            tree = self.parse_or()
            if self.take() != ("op", ")"):
                raise InputError(f"unbalanced parenthesis in expression {self.text!r}")
            return tree
        raise InputError(f"unexpected {value!r} in expression {self.text!r}")


def parse(text):
    return Parser(text).parse()


def variables(tree):
    kind = tree[0]
    if kind == "var":
        return {tree[1]}
    if kind == "const":
        return set()
    return set().union(*(variables(child) for child in tree[1:]))


def evaluate(tree, assignment):
    kind = tree[0]
    if kind == "var":
        if tree[1] not in assignment:
            raise InputError(f"pin {tree[1]} has no value")
        return assignment[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], assignment)
    left = evaluate(tree[1], assignment)
    right = evaluate(tree[2], assignment)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def literals(text):
    """Return a when string as a frozenset of (pin, level), or fail if it is not a plain conjunction."""
    tree = parse(text)
    found = []

    def walk(node):
        if node[0] == "and":
            walk(node[1])
            walk(node[2])
        elif node[0] == "var":
            found.append((node[1], True))
        elif node[0] == "not" and node[1][0] == "var":
            found.append((node[1][1], False))
        else:
            raise InputError(f"when {text!r} is not a conjunction of pin literals")

    walk(tree)
    pins = [pin for pin, _ in found]
    if len(set(pins)) != len(pins):
        raise InputError(f"when {text!r} names a pin twice")
    return frozenset(found)


def when_text(assignment, order):
    return "&".join(pin if assignment[pin] else "!" + pin for pin in order)


def assignments(pins):
    for levels in itertools.product((False, True), repeat=len(pins)):
        yield dict(zip(pins, levels))
