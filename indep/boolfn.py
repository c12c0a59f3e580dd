"""A small evaluator of Liberty boolean functions ('!A', "A'", 'A&B', 'A*B', 'A B', 'A|B',
'A+B', 'A^B', parentheses, 0 and 1), for choosing the side-input values that make an output
follow the related pin."""
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(s):
    out, pos = [], 0
    s = s.strip()
    while pos < len(s):
        m = TOKEN.match(s, pos)
        if not m or m.end() == pos:
            break
        name, const, op = m.groups()
        if name:
            out.append(("id", name))
        elif const:
            out.append(("c", int(const)))
        elif op and not op.isspace():
            if op not in "!'&*|+^()":
                raise FunctionError(f"unexpected '{op}' in function '{s}'")
            out.append(("op", op))
        pos = m.end()
    return out


def parse(s):
    """Parse to a nested tuple tree; raises FunctionError on bad syntax."""
    toks = _tokens(s)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else (None, None)

    def take():
        t = peek()
        pos[0] += 1
        return t

    def expr():
        node = xor()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            node = ("or", node, xor())
        return node

    def xor():
        node = conj()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, conj())
        return node

    def conj():
        node = unary()
        while True:
            t = peek()
            if t in (("op", "&"), ("op", "*")):
                take()
                node = ("and", node, unary())
            elif t[0] in ("id", "c") or t in (("op", "!"), ("op", "(")):
                node = ("and", node, unary())          # juxtaposition is AND
            else:
                return node

    def unary():
        if peek() == ("op", "!"):
            take()
            return ("not", unary())
        node = primary()
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def primary():
        t = take()
        if t[0] == "id":
            return ("var", t[1])
        if t[0] == "c":
            return ("const", t[1])
        if t == ("op", "("):
            node = expr()
            if take() != ("op", ")"):
                raise FunctionError(f"missing ')' in '{s}'")
            return node
        raise FunctionError(f"unexpected {t[1]!r} in function '{s}'")

    if not toks:
        raise FunctionError("empty function")
    tree = expr()
    if pos[0] != len(toks):
        raise FunctionError(f"trailing tokens in function '{s}'")
    return tree


def evaluate(tree, env):
    k = tree[0]
    if k == "var":
        if tree[1] not in env:
            raise FunctionError(f"function uses '{tree[1]}', which is not an input")
        return env[tree[1]]
    if k == "const":
        return tree[1]
    if k == "not":
        return 1 - evaluate(tree[1], env)
    a, b = evaluate(tree[1], env), evaluate(tree[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[k]


def sensitizing(function, inputs, related, when=None):
    """The first assignment of the other inputs (binary count, inputs in the given order) under
    which the output differs for related=0 and related=1 (and `when` holds, if given)."""
    f = parse(function)
    w = parse(when) if when else None
    others = [p for p in inputs if p != related]
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        e0, e1 = dict(env, **{related: 0}), dict(env, **{related: 1})
        if w is not None and not (evaluate(w, e0) and evaluate(w, e1)):
            continue
        if evaluate(f, e0) != evaluate(f, e1):
            return env
    raise FunctionError(f"no side-input values make '{function}' follow {related}"
                        + (f" under when '{when}'" if when else ""))


def all_sensitizing(function, inputs, related):
    """Every assignment of the other inputs (binary count) under which the output follows
    `related`, each with its sense: [(env, 'positive_unate' | 'negative_unate')]."""
    f = parse(function)
    others = [p for p in inputs if p != related]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        e0, e1 = evaluate(f, dict(env, **{related: 0})), evaluate(f, dict(env, **{related: 1}))
        if e0 != e1:
            out.append((env, "positive_unate" if e1 > e0 else "negative_unate"))
    return out


def expected_arcs(function, inputs, related):
    """The timing arcs a library user expects for `related`, from the function alone: one arc
    without `when` when the output is unate in it; otherwise one conditional arc per sensitizing
    state (its `when` the state, written here as 'A&!B') and a default arc without `when`.
    [(when or None, sense)]; the default's sense is 'non_unate'."""
    sens = all_sensitizing(function, inputs, related)
    if not sens:
        return []
    if len({s for _, s in sens}) == 1:
        return [(None, sens[0][1])]
    out = [("&".join(q if b else f"!{q}" for q, b in env.items()), s) for env, s in sens]
    return out + [(None, "non_unate")]


def depends(function, inputs, pin):
    """True when some assignment of the other inputs makes the function follow `pin`."""
    try:
        sensitizing(function, inputs, pin)
        return True
    except FunctionError:
        return False


def states_where(when, inputs, functions):
    """The input assignments (dicts, binary count in the given input order) under which `when`
    holds; `when` may name inputs and outputs (an output takes the value of its function)."""
    w = parse(when) if when else None
    trees = {o: parse(f) for o, f in functions.items()}
    out = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        env = dict(zip(inputs, bits))
        full = dict(env, **{o: evaluate(t, env) for o, t in trees.items()})
        if w is None or evaluate(w, full):
            out.append(env)
    return out
