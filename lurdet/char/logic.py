"""Cell functions (Liberty syntax, as cells/<cell>/cell.yaml writes them): parse, evaluate,
and derive the timing arcs with their timing_sense and the side-input state that sensitizes
each arc.

An input the output is unate in has one arc, simulated in the first side state (binary order)
that sensitizes it.  An input it is not unate in (a mux's select) has, as the kit writes its
mux, one arc per sensitizing side state, each unate and conditional (`when`, e.g. S's
positive_unate arc when "!A0&A1" and negative_unate arc when "A0&!A1"), and a default
non_unate arc without `when`, whose tables are the largest of the conditional arcs' (measure.
default_tables): a tool that does not know the side state takes the worst.

Grammar: or := xor (('|'|'+') xor)* ; xor := and ('^' and)* ; and := unary (('&'|'*') unary)* ;
unary := '!' unary | atom "'"* ; atom := NAME | '0' | '1' | '(' or ')'.
"""
import itertools
import re
from dataclasses import dataclass

from . import CharError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


def _tokens(text):
    pos, out = 0, []
    text = text.rstrip()
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise CharError(f"function '{text}': cannot read at '{text[pos:]}'")
        out.append(m.group(1) or m.group(2) or m.group(3))
        pos = m.end()
    return out


class Expr:
    def __init__(self, text):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0
        self.tree = self._or()
        if self.i != len(self.toks):
            raise CharError(f"function '{text}': unexpected '{self.toks[self.i]}'")

    def _peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def _take(self):
        t = self._peek()
        if t is None:
            raise CharError(f"function '{self.text}': ends too early")
        self.i += 1
        return t

    def _or(self):
        t = self._xor()
        while self._peek() in ("|", "+"):
            self._take()
            t = ("or", t, self._xor())
        return t

    def _xor(self):
        t = self._and()
        while self._peek() == "^":
            self._take()
            t = ("xor", t, self._and())
        return t

    def _and(self):
        t = self._unary()
        while self._peek() in ("&", "*"):
            self._take()
            t = ("and", t, self._unary())
        return t

    def _unary(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._unary())
        t = self._atom()
        while self._peek() == "'":
            self._take()
            t = ("not", t)
        return t

    def _atom(self):
        t = self._take()
        if t == "(":
            e = self._or()
            if self._take() != ")":
                raise CharError(f"function '{self.text}': missing ')'")
            return e
        if t in ("0", "1"):
            return ("const", int(t))
        if re.fullmatch(r"[A-Za-z_]\w*", t):
            return ("var", t)
        raise CharError(f"function '{self.text}': unexpected '{t}'")

    def names(self):
        out = []

        def walk(n):
            if n[0] == "var":
                if n[1] not in out:
                    out.append(n[1])
            elif n[0] != "const":
                for c in n[1:]:
                    walk(c)
        walk(self.tree)
        return out

    def eval(self, env):
        def ev(n):
            op = n[0]
            if op == "var":
                return env[n[1]]
            if op == "const":
                return n[1]
            if op == "not":
                return 1 - ev(n[1])
            a, b = ev(n[1]), ev(n[2])
            return {"and": a & b, "or": a | b, "xor": a ^ b}[op]
        return ev(self.tree)


@dataclass
class Arc:
    related: str        # input pin
    pin: str            # output pin
    sense: str          # positive_unate | negative_unate | non_unate (the default arc)
    side: dict          # other inputs held at these levels while `related` switches (None:
                        # the default arc of a non-unate input, not simulated)
    when: str = None    # Liberty `when` of a conditional arc (a non-unate input's), else None

    @property
    def simulated(self):
        return self.side is not None


def states(inputs):
    """Every input state, in binary order with the first input as the most significant bit."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def when(state):
    """Liberty `when` string of an input state, e.g. '!A&B'."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def arcs(cell, inputs, outputs, functions):
    """Timing arcs of a combinational cell: one per (input, output) the output depends on."""
    out = []
    for o in outputs:
        if o not in functions:
            raise CharError(f"cells/{cell}/cell.yaml: output {o} has no function")
        e = Expr(str(functions[o]))
        unknown = [n for n in e.names() if n not in inputs]
        if unknown:
            raise CharError(f"cells/{cell}/cell.yaml: function of {o} names {unknown}, "
                            f"which are not input pins {inputs}")
        for p in inputs:
            others = [q for q in inputs if q != p]
            sens = []                       # (side state, rises) where the output follows p
            for st in states(others):
                lo, hi = e.eval({**st, p: 0}), e.eval({**st, p: 1})
                if lo != hi:
                    sens.append((st, hi > lo))
            if not sens:
                continue
            kinds = {r for _, r in sens}
            if len(kinds) == 1:
                out.append(Arc(p, o, "positive_unate" if kinds == {True} else "negative_unate",
                               sens[0][0]))
                continue
            for st, r in sens:
                out.append(Arc(p, o, "positive_unate" if r else "negative_unate", st,
                               when=when(st)))
            out.append(Arc(p, o, "non_unate", None))
    return out
