# ==============================================================================
# deck.py    Parameters of a SPICE deck as numbers
# ==============================================================================

import ast
import operator
import re

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                     r"(meg|[fpnumkgt])?(?![\w.])", re.I)

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub,
              ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow, ast.USub: operator.neg,
              ast.UAdd: operator.pos}


class DeckError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Numbers and expressions
# ------------------------------------------------------------------------------

def number(text):
    """A SPICE number such as 2.5n, 10MEG or 1e-9."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                         r"(meg|[fpnumkgt])?", text.strip(), re.I)
    if not match:
        raise DeckError("not a number: %r" % text)
    value = float(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2).lower()]
    return value


def evaluate(text, names):
    """Value of a parameter expression over numbers and known names."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    body = _NUMBER.sub(lambda m: repr(number(m.group(0))), body)
    try:
        tree = ast.parse(body, mode="eval")
    except SyntaxError as error:
        raise DeckError("cannot read expression %r" % text) from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in names:
                raise KeyError(key)
            return names[key]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise DeckError("unsupported term in %r" % text)

    return walk(tree)


# ------------------------------------------------------------------------------
# Deck parameters
# ------------------------------------------------------------------------------

def _assignments(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    pairs = []
    for line in lines:
        words = line.strip()
        if not re.match(r"\.(param|csparam)\s", words, re.I):
            continue
        body = words.split(None, 1)[1]
        found = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", body)
        if not found:
            raise DeckError("cannot read %r" % line.strip())
        pairs.extend((name.lower(), value.strip("'")) for name, value in found)
    return pairs


def params(text):
    """Every .param of a deck's text, evaluated in any order of definition."""
    pending = _assignments(text)
    values = {}
    while pending:
        left = []
        for name, expression in pending:
            try:
                values[name] = evaluate(expression, values)
            except KeyError:
                left.append((name, expression))
            except DeckError as error:
                raise DeckError(".param %s: %s" % (name, error)) from error
        if len(left) == len(pending):
            raise DeckError("cannot evaluate %s" % ", ".join(n for n, _ in left))
        pending = left
    return values


def read(path, wanted=()):
    """Parameters of the deck at path; every name in wanted must be there."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DeckError("cannot read %s: %s" % (path, error)) from error
    values = params(text)
    missing = [name for name in wanted if name.lower() not in values]
    if missing:
        raise DeckError("%s lacks .param %s" % (path, ", ".join(missing)))
    return values
