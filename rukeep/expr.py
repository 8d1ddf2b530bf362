"""Liberty boolean expressions (cell.toml [function], `when`, latch / ff statements):
parse, evaluate (two- and three-valued), support, the Verilog text of a parsed
expression and the `when` string of an assignment.  One parser for the project:
the characteriser, the Liberty writer, the Verilog models and the independent check
use it.

A parsed expression is a tree of ('var', name) | ('const', True / False) |
('not', x) | ('and' | 'or' | 'xor', a, b)."""
from __future__ import annotations

import re


class _Parser:
    """Liberty boolean expressions: ! and postfix ' (not), ^ (xor), & * and
    juxtaposition (and), | + (or), parentheses, 0 and 1.  Precedence as in Liberty
    (and OpenSTA's reader), tightest first: ! and ', then ^, then &, then |;
    so "A ^ B & C" is (A ^ B) & C.  Binary operators group to the left."""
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
        if not self.toks:
            raise ValueError("empty expression")
        e = self.p_or()
        if self.i != len(self.toks):
            raise ValueError(f"unexpected {self.peek()[1]!r}")
        return e

    def p_or(self):
        e = self.p_and()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            e = ("or", e, self.p_and())
        return e

    def p_and(self):
        e = self.p_xor()
        while True:
            t = self.peek()
            if t in (("op", "&"), ("op", "*")):
                self.take()
            elif not (t[0] in ("id", "const") or t == ("op", "(") or t == ("op", "!")):
                return e
            e = ("and", e, self.p_xor())

    def p_xor(self):
        e = self.p_not()
        while self.peek() == ("op", "^"):
            self.take()
            e = ("xor", e, self.p_not())
        return e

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
        if kind is None:
            raise ValueError("unexpected end")
        raise ValueError(f"unexpected {v!r}")


def parse_function(text: str):
    """The tree of a Liberty expression; ValueError (the cause) if it cannot be read."""
    return _Parser(text).parse()


def evaluate(tree, values: dict) -> bool:
    """Two-valued: every variable of the tree must be in values."""
    op = tree[0]
    if op == "var":
        return bool(values[tree[1]])
    if op == "const":
        return tree[1]
    if op == "not":
        return not evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a and b, "or": a or b, "xor": a != b}[op]


def evaluate_x(tree, env: dict):
    """Three-valued, as Verilog sees it: 0, 1, or None (unknown: a variable that is
    None or missing from env) where the known values do not decide."""
    op = tree[0]
    if op == "const":
        return int(tree[1])
    if op == "var":
        return env.get(tree[1])
    if op == "not":
        v = evaluate_x(tree[1], env)
        return None if v is None else 1 - v
    a, b = evaluate_x(tree[1], env), evaluate_x(tree[2], env)
    if op == "and":
        if a == 0 or b == 0:
            return 0
        return None if a is None or b is None else 1
    if op == "or":
        if a == 1 or b == 1:
            return 1
        return None if a is None or b is None else 0
    return None if a is None or b is None else a ^ b


def support(tree) -> set:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(support(t) for t in tree[1:]))


def variables(tree) -> list:
    """The support in order of first appearance (for text that must not depend on set order)."""
    out = []

    def walk(t):
        if t[0] == "var":
            if t[1] not in out:
                out.append(t[1])
        elif t[0] != "const":
            for s in t[1:]:
                walk(s)
    walk(tree)
    return out


def to_verilog(tree) -> str:
    """Verilog text of a tree: ~ & | ^, every binary operation in parentheses,
    constants 1'b0 / 1'b1."""
    op = tree[0]
    if op == "const":
        return f"1'b{int(tree[1])}"
    if op == "var":
        return tree[1]
    if op == "not":
        inner = to_verilog(tree[1])
        return "~" + inner if tree[1][0] != "not" else "~(" + inner + ")"
    sym = {"and": "&", "or": "|", "xor": "^"}[op]
    return f"({to_verilog(tree[1])} {sym} {to_verilog(tree[2])})"


def when_string(values: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in values.items())
