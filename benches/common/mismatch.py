"""Threshold mismatch of every transistor of a deck, as BSIM-CMG delvtrand values for alter lines."""
import ast
import hashlib
import math
import pathlib
import re
import statistics

FRONT_END = re.compile(r"xph\d+")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
FUNCTIONS = {"floor": math.floor, "ceil": math.ceil, "abs": abs, "sqrt": math.sqrt, "min": min, "max": max,
             "int": int, "round": round}
IGNORED = {".end", ".tran", ".op", ".dc", ".ac", ".noise", ".options", ".option", ".temp", ".ic", ".nodeset",
           ".save", ".meas", ".measure", ".print", ".plot", ".four", ".global", ".func", ".csparam", ".title"}


class MismatchError(Exception):
    pass


# draws

def normal(seed, key):
    """Standard normal number from the seed and the key alone."""
    digest = hashlib.sha256(f"{int(seed)}/{key}".encode()).digest()
    uniform = (int.from_bytes(digest[:8], "big") + 0.5) / 2.0 ** 64
    return statistics.NormalDist().inv_cdf(uniform)


def draw(seed, key, fins, vt_sigma):
    if seed != int(seed):
        raise MismatchError(f"seed {seed} is not a whole number")
    if not fins > 0:
        raise MismatchError(f"{key} has {fins} fins")
    if not vt_sigma >= 0:
        raise MismatchError(f"vt_sigma {vt_sigma} is negative")
    return vt_sigma / math.sqrt(fins) * normal(seed, key)


def key_of(path):
    """Key of a device from its instance path (instances then the device's own name).

    The key starts at the receiver's front end (xph<p>), so a slicer draws the same offsets in
    every deck that instantiates its phase under the lane's name. Other devices keep their path.
    """
    path = [part.lower() for part in path]
    for index, part in enumerate(path[:-1]):
        if FRONT_END.fullmatch(part):
            return ".".join(path[index:])
    return ".".join(path)


def spice_name(path):
    """ngspice's name of a device inside subcircuits, for example n.xph1.xslc2.nin1."""
    path = [part.lower() for part in path]
    if len(path) == 1:
        return path[0]
    return f"{path[-1][0]}.{'.'.join(path[:-1])}.{path[-1]}"


# parsing

def logical_lines(text, origin="deck"):
    """Lines with continuations joined, comments and control blocks dropped, in lower case."""
    lines, control = [], False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s\$|^\$|;", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        word = stripped.split()[0].lower()
        if word == ".control":
            control = True
            continue
        if word == ".endc":
            control = False
            continue
        if control:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MismatchError(f"{origin} line {number} continues no line")
            lines[-1] = (lines[-1][0] + " " + stripped[1:].strip(), lines[-1][1])
        else:
            lines.append((stripped, f"{origin} line {number}"))
    if control:
        raise MismatchError(f"{origin} opens a .control block that it never closes")
    return [(re.sub(r"\s*=\s*", "=", line), where) for line, where in lines]


def read_deck(path, _seen=None):
    """Logical lines of a deck with its .include files read in place."""
    path = pathlib.Path(path).resolve()
    seen = _seen if _seen is not None else set()
    if path in seen:
        raise MismatchError(f"{path} includes itself")
    if not path.is_file():
        raise MismatchError(f"{path} is missing")
    seen = seen | {path}
    text = path.read_text(errors="replace")
    # the first line of a deck is its title
    if _seen is None:
        text = "*" + text
    lines = []
    for line, where in logical_lines(text, path.name):
        word = line.split()[0].lower()
        if word in (".include", ".inc"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            lines += read_deck(path.parent / target, seen)
        elif word == ".lib":
            raise MismatchError(f"{where}: .lib sections are not read")
        else:
            lines.append((line.lower(), where))
    return lines


def evaluate(expression, scope, where):
    """Value of a SPICE parameter expression with numbers, names and arithmetic."""
    text = expression.strip().strip("'\"")
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def number(match):
        value = float(match[1] + (match[2] or ""))
        return repr(value * SUFFIXES.get((match[3] or "").lower(), 1.0))

    try:
        tree = ast.parse(NUMBER.sub(number, text), mode="eval")
    except SyntaxError:
        raise MismatchError(f"{where}: cannot read the expression {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise MismatchError(f"{where}: {node.id} is not a parameter here")
            found = scope[node.id]
            if isinstance(found, MismatchError):
                raise found
            return found
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS \
                and not node.keywords:
            return float(FUNCTIONS[node.func.id](*[value(argument) for argument in node.args]))
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right, ast.Mult: lambda: left * right,
                          ast.Div: lambda: left / right, ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                try:
                    return operations[type(node.op)]()
                except ZeroDivisionError:
                    raise MismatchError(f"{where}: division by zero in {expression!r}") from None
        raise MismatchError(f"{where}: cannot evaluate {expression!r}")

    return value(tree)


def assignments(words):
    found = {}
    for word in words:
        if "=" in word:
            name, _, text = word.partition("=")
            if not name or not text:
                raise MismatchError(f"cannot read the parameter {word!r}")
            found[name] = text
    return found


def body(cell):
    return cell["ports"], cell["defaults"], [line for line, _ in cell["lines"]]


def parse(lines):
    """Subcircuits, models, global parameters and top-level lines of a deck's logical lines."""
    subcircuits, models, params, top = {}, {}, {}, []
    current = None
    for line, where in lines:
        words = line.split()
        word = words[0]
        if word == ".subckt":
            if current is not None:
                raise MismatchError(f"{where}: .subckt inside {current['name']}")
            if len(words) < 2:
                raise MismatchError(f"{where}: .subckt without a name")
            plain = [w for w in words[2:] if "=" not in w and w != "params:"]
            current = {"name": words[1], "ports": plain, "defaults": assignments(words[2:]), "lines": [], "where": where}
        elif word == ".ends":
            if current is None:
                raise MismatchError(f"{where}: .ends without .subckt")
            # a netlist may repeat a child's definition, which must then be the same
            before = subcircuits.get(current["name"])
            if before is not None and body(before) != body(current):
                raise MismatchError(f"{current['where']}: subcircuit {current['name']} is defined twice, "
                                    f"differently ({before['where']})")
            subcircuits.setdefault(current["name"], current)
            current = None
        elif word == ".model":
            if len(words) < 3:
                raise MismatchError(f"{where}: cannot read the model line")
            models[words[1]] = words[2]
        elif word == ".param":
            (current["lines"] if current else top).append((line, where))
            if current is None:
                params.update(assignments(words[1:]))
        elif word.startswith(".") and word not in IGNORED:
            raise MismatchError(f"{where}: {word} is not read")
        elif current is not None:
            current["lines"].append((line, where))
        elif not word.startswith("."):
            top.append((line, where))
    if current is not None:
        raise MismatchError(f"{current['where']}: subcircuit {current['name']} has no .ends")
    return subcircuits, models, params, top


def scope_of(assigned, outer, where):
    scope = dict(outer)
    for name, text in assigned.items():
        try:
            scope[name] = evaluate(text, scope, where)
        except MismatchError as error:
            # a parameter that no transistor needs may stay unread
            scope[name] = error
    return scope


def transistors(lines):
    """(spice name, key, fins) of every transistor under the deck's top level."""
    subcircuits, models, params, top = parse([(line.lower(), where) for line, where in lines])
    found = []

    def device(words, where, path, scope):
        if len(words) < 3:
            raise MismatchError(f"{where}: cannot read the transistor line")
        plain = [w for w in words[1:] if "=" not in w]
        model = plain[-1]
        if model not in models:
            raise MismatchError(f"{where}: transistor {words[0]} uses model {model}, which no .model line defines")
        if not models[model].startswith("bsimcmg"):
            raise MismatchError(f"{where}: transistor {words[0]} uses {models[model]}, not BSIM-CMG")
        given = assignments(words[1:])
        if "nfin" not in given:
            raise MismatchError(f"{where}: transistor {words[0]} gives no nfin")
        fins = 1.0
        for name in ("nfin", "nf", "m"):
            if name in given:
                fins *= evaluate(given[name], scope, where)
        if fins <= 0 or abs(fins - round(fins)) > 1e-9:
            raise MismatchError(f"{where}: transistor {words[0]} has {fins} fins")
        full = path + [words[0]]
        found.append((spice_name(full), key_of(full), int(round(fins))))

    def visit(lines, path, scope):
        for line, where in lines:
            words = line.split()
            first = words[0][0]
            if words[0] == ".param":
                scope.update(scope_of(assignments(words[1:]), scope, where))
            elif first == "n":
                device(words, where, path, scope)
            elif first == "m":
                raise MismatchError(f"{where}: {words[0]} is a MOSFET element, not a kit BSIM-CMG device")
            elif first == "x":
                plain = [w for w in words[1:] if "=" not in w]
                if not plain or plain[-1] not in subcircuits:
                    raise MismatchError(f"{where}: instance {words[0]} names no known subcircuit")
                cell = subcircuits[plain[-1]]
                if len(plain) - 1 != len(cell["ports"]):
                    raise MismatchError(f"{where}: {words[0]} has {len(plain) - 1} nets for the "
                                        f"{len(cell['ports'])} ports of {cell['name']}")
                inner = scope_of(cell["defaults"], global_scope, cell["where"])
                for name, text in assignments(words[1:]).items():
                    inner[name] = evaluate(text, scope, where)
                visit(cell["lines"], path + [words[0]], inner)

    global_scope = scope_of(params, {}, "global parameters")
    visit(top, [], dict(global_scope))
    keys = {}
    for name, key, _ in found:
        if key in keys:
            raise MismatchError(f"{keys[key]} and {name} share the key {key}")
        keys[key] = name
    if not found:
        raise MismatchError("the deck holds no transistor")
    return found


def offsets(lines, seed, vt_sigma):
    """delvtrand of every transistor, by ngspice name."""
    return {name: draw(seed, key, fins, vt_sigma) for name, key, fins in transistors(lines)}


def alter_lines(values):
    return [f"alter @{name}[delvtrand] = {value:.9e}" for name, value in sorted(values.items())]


def check_lines(values):
    """Control lines that print every device's delvtrand back, read by check_printed."""
    return [f"print @{name}[delvtrand]" for name in sorted(values)]


def with_mismatch(deck, text, seed, vt_sigma):
    """The deck's text with every transistor's delvtrand drawn for seed, set and printed back ahead of its one
    run line, and the values drawn. The text is written to deck first, because the deck's includes are read
    from its folder."""
    deck.write_text(text)
    values = offsets(read_deck(deck), seed, vt_sigma)
    lines = text.splitlines()
    if lines.count("run") != 1:
        raise MismatchError(f"{deck.name} must hold exactly one run line for its mismatch")
    place = lines.index("run")
    # printed back ahead of the run, because each print after it took about 16 ms with the run's vectors in place
    lines[place:place + 1] = [*alter_lines(values), *check_lines(values), "run"]
    return "\n".join(lines) + "\n", values


def check_printed(values, output):
    """Every device's delvtrand as ngspice printed it must be the value drawn."""
    printed = {}
    for match in re.finditer(r"@([\w.]+)\[delvtrand\]\s*=\s*(\S+)", output, re.IGNORECASE):
        try:
            printed[match[1].lower()] = float(match[2])
        except ValueError:
            raise MismatchError(f"ngspice printed {match[0]!r}") from None
    for name, value in values.items():
        if name not in printed:
            raise MismatchError(f"ngspice printed no delvtrand for {name}")
        if abs(printed[name] - value) > 1e-12 + 1e-6 * abs(value):
            raise MismatchError(f"{name} holds delvtrand {printed[name]:.6e}, not {value:.6e}")
