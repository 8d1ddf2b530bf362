"""Liberty boolean expressions (cell.toml [function], `when`, latch / ff statements):
parse, evaluate, support, and the `when` string of an assignment.  One parser for the
project: the characteriser, the Liberty writer and the independent check use it."""
from __future__ import annotations

import re


class _Parser:
    """Liberty boolean expressions: ! and postfix ' (not), & * and juxtaposition
    (and), | + (or), ^ (xor), parentheses, 0 and 1."""
    TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9\[\]]*)|([01])|(.))")

    def __init__(self, text: str):
        self.toks = []
        pos = 0
        text = text.strip()
        while pos < len(text):
            m = self.TOK.match(text, pos)
            if not m or m.end() == pos:
                break
            pos = m.end()
            if m.group(1):
                self.toks.append(("id", m.group(1)))
            elif m.group(2):
                self.toks.append(("const", m.group(2) == "1"))
            elif m.group(3).strip():
                self.toks.append(("op", m.group(3)))
        self.i = 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def take(self):
        t = self.peek()
        self.i += 1
        return t

    def parse(self):
        e = self.p_or()
        if self.i != len(self.toks):
            raise ValueError(f"unexpected {self.peek()[1]!r}")
        return e

    def p_or(self):
        e = self.p_xor()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            e = ("or", e, self.p_xor())
        return e

    def p_xor(self):
        e = self.p_and()
        while self.peek() == ("op", "^"):
            self.take()
            e = ("xor", e, self.p_and())
        return e

    def p_and(self):
        e = self.p_not()
        while True:
            t = self.peek()
            if t in (("op", "&"), ("op", "*")):
                self.take()
            elif not (t[0] in ("id", "const") or t == ("op", "(") or t == ("op", "!")):
                return e
            e = ("and", e, self.p_not())

    def p_not(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.p_not())
        e = self.p_atom()
        while self.peek() == ("op", "'"):
            self.take()
            e = ("not", e)
        return e

    def p_atom(self):
        kind, v = self.take()
        if kind == "id":
            return ("var", v)
        if kind == "const":
            return ("const", v)
        if (kind, v) == ("op", "("):
            e = self.p_or()
            if self.take() != ("op", ")"):
                raise ValueError("missing )")
            return e
        raise ValueError(f"unexpected {v!r}")


def parse_function(text: str):
    return _Parser(text).parse()


def evaluate(tree, values: dict) -> bool:
    op = tree[0]
    if op == "var":
        return bool(values[tree[1]])
    if op == "const":
        return tree[1]
    if op == "not":
        return not evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a and b, "or": a or b, "xor": a != b}[op]


def support(tree) -> set:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(support(t) for t in tree[1:]))


def when_string(values: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in values.items())
