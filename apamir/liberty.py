"""Cell delays from a Liberty file, written as SDF for the kit cells that an RTL file instantiates."""

import re

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!*&|^\[\]\']+|[(){}:;,]')
_INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\w+)\s*\(", re.M)


class LibertyError(ValueError):
    """A Liberty file or RTL file from which no delay can be given."""


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    position = 0
    tokens = []
    for match in _TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise LibertyError(f"unexpected text {gap.strip()[:20]!r}")
        tokens.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise LibertyError(f"unexpected text {text[position:].strip()[:20]!r}")
    return tokens


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def _parse(tokens, index=0, depth=0):
    """Statements up to the closing brace: (name, value) for a simple attribute,
    (name, [args]) for a complex one, (name, [args], [statements]) for a group."""
    statements = []
    while index < len(tokens):
        name = tokens[index]
        if name == "}":
            if depth == 0:
                raise LibertyError("a closing brace with no group open")
            return statements, index + 1
        if index + 1 >= len(tokens):
            raise LibertyError(f"statement {name!r} ends the file")
        mark = tokens[index + 1]
        if mark == ":":
            if index + 3 >= len(tokens) or tokens[index + 3] != ";":
                raise LibertyError(f"attribute {name!r} has no value ended by ';'")
            statements.append((name, _unquote(tokens[index + 2])))
            index += 4
        elif mark == "(":
            close = index + 2
            while close < len(tokens) and tokens[close] != ")":
                close += 1
            if close >= len(tokens):
                raise LibertyError(f"{name!r}: no closing parenthesis")
            args = [_unquote(t) for t in tokens[index + 2:close] if t != ","]
            after = tokens[close + 1] if close + 1 < len(tokens) else None
            if after == "{":
                body, index = _parse(tokens, close + 2, depth + 1)
                statements.append((name, args, body))
            elif after == ";":
                statements.append((name, args))
                index = close + 2
            else:
                raise LibertyError(f"{name!r}: neither a group nor ended by ';'")
        else:
            raise LibertyError(f"{name!r} is followed by {mark!r}")
    if depth:
        raise LibertyError("the file ends inside a group")
    return statements, index


def _groups(statements, kind):
    return [s for s in statements if len(s) == 3 and s[0] == kind]


def _attribute(statements, name):
    for statement in statements:
        if len(statement) == 2 and statement[0] == name and isinstance(statement[1], str):
            return statement[1]
    return None


def _least(group, where):
    values = [s for s in group[2] if len(s) == 2 and s[0] == "values" and isinstance(s[1], list)]
    if len(values) != 1:
        raise LibertyError(f"{where}: {group[0]} has no values table")
    numbers = []
    for row in values[0][1]:
        for item in row.split(","):
            try:
                numbers.append(float(item))
            except ValueError:
                raise LibertyError(f"{where}: {group[0]} holds {item.strip()!r}, not a number") from None
    if not numbers:
        raise LibertyError(f"{where}: {group[0]} is empty")
    if min(numbers) <= 0:
        raise LibertyError(f"{where}: {group[0]} holds a delay of zero or less")
    return min(numbers)


def _cell_body(text, name):
    match = re.search(r"\bcell\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)\s*\{", text)
    if not match:
        raise LibertyError(f"cell {name} is not in the Liberty file")
    depth, position = 1, match.end()
    while depth and position < len(text):
        character = text[position]
        depth += {"{": 1, "}": -1}.get(character, 0)
        position += 1
    if depth:
        raise LibertyError(f"cell {name}: the file ends inside it")
    return text[match.end():position - 1]


def cell_arcs(text, name):
    """{(input, output): (rise_ns, fall_ns)}: the least cell_rise and cell_fall of each arc."""
    statements, _ = _parse(_tokens(_cell_body(text, name)))
    arcs = {}
    for pin in _groups(statements, "pin"):
        if _attribute(pin[2], "direction") != "output":
            continue
        output = pin[1][0]
        for timing in _groups(pin[2], "timing"):
            related = _attribute(timing[2], "related_pin")
            if related is None:
                raise LibertyError(f"{name}/{output}: a timing group with no related_pin")
            where = f"{name} {related} to {output}"
            rise = _groups(timing[2], "cell_rise")
            fall = _groups(timing[2], "cell_fall")
            if len(rise) != 1 or len(fall) != 1:
                raise LibertyError(f"{where}: needs one cell_rise and one cell_fall")
            arcs[(related, output)] = (_least(rise[0], where), _least(fall[0], where))
    if not arcs:
        raise LibertyError(f"cell {name} has no timing arc")
    return arcs


def time_unit_ns(text):
    match = re.search(r'\btime_unit\s*:\s*"?1(ns|ps)"?\s*;', text)
    if not match:
        raise LibertyError("the Liberty file gives no time_unit of 1ns or 1ps")
    return 1.0 if match.group(1) == "ns" else 1e-3


def rtl_instances(text):
    """[(cell, instance)] of the kit cells that an RTL file instantiates."""
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))
    return _INSTANCE.findall(text)


def sdf(design, instances, liberty_text):
    """SDF text with an IOPATH for every arc of every instance, in ns.

    The kit's Verilog models carry zero delays in their specify blocks, which would put tg n's and
    tg t's controls on the same instant (doc/failures.md, item 25). Each arc takes the least value
    of its cell_rise and cell_fall tables, so that every gap the logic is built to leave is seen at
    its smallest."""
    scale = time_unit_ns(liberty_text)
    cache = {}
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{design}")', "  (TIMESCALE 1ns)"]
    for cell, instance in instances:
        if cell not in cache:
            cache[cell] = cell_arcs(liberty_text, cell)
        lines.append(f'  (CELL (CELLTYPE "{cell}") (INSTANCE {instance})')
        lines.append("    (DELAY (ABSOLUTE")
        for (source, sink), (rise, fall) in sorted(cache[cell].items()):
            lines.append(f"      (IOPATH {source} {sink} ({rise * scale:.4f}) ({fall * scale:.4f}))")
        lines.append("    ))")
        lines.append("  )")
    lines.append(")")
    return "\n".join(lines) + "\n"
