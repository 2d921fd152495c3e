import ast
import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
KIT_RESISTOR_PNP = re.compile(r"^sky130_fd_pr__(res_|pnp_)")
JUNCTION_PARAMS = ("ad", "as", "pd", "ps")
MULTIPLIERS = ("m", "mult")
SUFFIXES = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)]
GRID = 0.01  # um


@dataclass
class Instance:
    scope: str  # subcircuit name, "" at top level
    name: str
    cell: str
    nodes: list
    params: dict  # raw text of each value
    source: str  # file:line

    @property
    def full_name(self):
        return f"{self.scope}.{self.name}"


@dataclass
class Netlist:
    instances: list = field(default_factory=list)
    subckts: dict = field(default_factory=dict)  # name -> parameter defaults
    params: dict = field(default_factory=dict)  # global .param

    def value(self, instance, key):
        """Numeric value of an instance parameter, or None when it is absent."""
        if key not in instance.params:
            return None
        scope = dict(self.params)
        scope.update(self.subckts.get(instance.scope, {}))
        return evaluate(instance.params[key], scope)


# NUMBERS AND EXPRESSIONS

def parse_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    number, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return number * scale
    return number


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
_FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max}


def evaluate(text, scope, depth=0):
    text = text.strip()
    if depth > 20:
        raise ValueError(f"parameter loop at {text!r}")
    if (text[:1], text[-1:]) in (("{", "}"), ("'", "'")):
        text = text[1:-1].strip()
    try:
        return parse_number(text)
    except ValueError:
        pass
    # Numbers with SPICE suffixes are turned into plain floats before Python parses the rest.
    plain = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpf])[a-z]*",
                   lambda m: repr(parse_number(m.group(0))), text.lower())

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise ValueError(f"unknown parameter {node.id!r} in {text!r}")
            return evaluate(scope[node.id], scope, depth + 1)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in _FUNCTIONS:
            return float(_FUNCTIONS[node.func.id](*(walk(arg) for arg in node.args)))
        raise ValueError(f"unsupported expression {text!r}")

    return walk(ast.parse(plain, mode="eval"))


# LINES

def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = re.split(r";|\s\$|^\$", line, maxsplit=1)[0]
    return line.rstrip()


def logical_lines(text, source):
    """Join continuation lines and drop comments, giving (text, file:line) pairs."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = strip_comment(raw)
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"{source}:{number}: continuation with nothing to continue")
            lines[-1][0] += " " + line.lstrip()[1:]
        else:
            lines.append([line.strip(), f"{source}:{number}"])
    return [(text.lower(), where) for text, where in lines]


def split_tokens(text):
    """Tokens with 'key = value' closed up and braces or quotes kept whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    tokens, current, depth, quote = [], "", 0, False
    for char in text:
        if char == "'":
            quote = not quote
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char.isspace() and depth == 0 and not quote:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def split_params(tokens):
    positional, params = [], {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key] = value
        elif token != "params:":
            if params:
                raise ValueError(f"positional {token!r} after parameters")
            positional.append(token)
    return positional, params


# PARSER

def parse_text(text, source, netlist=None):
    netlist = netlist or Netlist()
    scopes = []
    in_control = False
    for line, where in logical_lines(text, source):
        if in_control:
            in_control = not line.startswith(".endc")
            continue
        tokens = split_tokens(line)
        head = tokens[0]
        if head == ".control":
            in_control = True
        elif head == ".subckt":
            positional, params = split_params(tokens[1:])
            if not positional:
                raise ValueError(f"{where}: .subckt without a name")
            netlist.subckts[positional[0]] = params
            scopes.append(positional[0])
        elif head == ".ends":
            if not scopes:
                raise ValueError(f"{where}: .ends outside a subcircuit")
            scopes.pop()
        elif head == ".param":
            _, params = split_params(tokens[1:])
            target = netlist.subckts[scopes[-1]] if scopes else netlist.params
            target.update(params)
        elif head.startswith("x"):
            positional, params = split_params(tokens[1:])
            if not positional:
                raise ValueError(f"{where}: instance {head} has no subcircuit")
            netlist.instances.append(Instance(scope=scopes[-1] if scopes else "", name=head,
                                              cell=positional[-1], nodes=positional[:-1], params=params,
                                              source=where))
    if scopes:
        raise ValueError(f"{source}: .subckt {scopes[-1]} is never closed")
    return netlist


def parse_files(paths):
    netlist = Netlist()
    for path in sorted(Path(p) for p in paths):
        parse_text(path.read_text(), path.name, netlist)
    return netlist


# CHECKS

def kit_mos(netlist):
    return [inst for inst in netlist.instances if KIT_MOS.match(inst.cell)]


def missing_junction_params(netlist):
    return [f"{inst.source} {inst.full_name}: no {', '.join(k for k in JUNCTION_PARAMS if k not in inst.params)}"
            for inst in kit_mos(netlist) if any(k not in inst.params for k in JUNCTION_PARAMS)]


def multiplier_violations(netlist):
    return [f"{inst.source} {inst.full_name}: {key}= on project subcircuit {inst.cell}"
            for inst in netlist.instances if inst.cell in netlist.subckts
            for key in MULTIPLIERS if key in inst.params]


def instance_names(name, count):
    """Netlist names an entry may take: the name itself when alone, else name_1 to
    name_count or, up to 26, name with a letter suffix (XQ2A to XQ2H)."""
    if count == 1:
        return [[name]]
    conventions = [[f"{name}_{k}" for k in range(1, count + 1)]]
    if count <= 26:
        conventions.append([name + chr(ord("a") + k) for k in range(count)])
    return conventions


def covered(rows):
    names = set()
    for row in rows:
        scope, name = row["name"].lower().split(".", 1)
        for convention in instance_names(name, row["count"]):
            names.update(f"{scope}.{n}" for n in convention)
    return names


def _uncovered(instances, rows, kind):
    names = covered(rows)
    return [f"{inst.source} {inst.full_name}: {kind} with no entry in the device list"
            for inst in instances if inst.full_name not in names]


def uncovered_mos(netlist, rows):
    return _uncovered(kit_mos(netlist), rows, "kit MOS")


def uncovered_resistors_and_pnps(netlist, rows):
    instances = [inst for inst in netlist.instances if KIT_RESISTOR_PNP.match(inst.cell)]
    return _uncovered(instances, rows, "kit resistor or pnp")


def on_grid(value, expected):
    return round(value / GRID) == round(expected / GRID)


def size_mismatches(netlist, rows):
    """Every entry against the netlist: presence, count, cell, and W and L on the grid."""
    found = {inst.full_name: inst for inst in netlist.instances}
    problems = []
    for row in rows:
        scope, name = row["name"].lower().split(".", 1)
        conventions = instance_names(name, row["count"])
        expected_names = max(conventions, key=lambda names: sum(f"{scope}.{n}" in found for n in names))
        present = [n for n in expected_names if f"{scope}.{n}" in found]
        if not present:
            expected = " or ".join(f"{names[0]} to {names[-1]}" if len(names) > 1 else names[0]
                                   for names in conventions)
            problems.append(f"{row['name']}: not in the netlist (expected {expected})")
            continue
        if len(present) != len(expected_names):
            missing = [n for n in expected_names if n not in present]
            problems.append(f"{row['name']}: count {row['count']} but {', '.join(missing)} missing")
        pattern = re.escape(name) + (r"_\d+" if expected_names[0].startswith(name + "_") else r"[a-z]")
        extra = [i.name for i in netlist.instances if i.scope == scope
                 and re.fullmatch(pattern, i.name) and i.name not in expected_names]
        if extra and row["count"] > 1:
            problems.append(f"{row['name']}: more instances than count {row['count']}: {', '.join(extra)}")
        for instance_name in present:
            inst = found[f"{scope}.{instance_name}"]
            where = f"{inst.source} {inst.full_name}"
            if inst.cell != KIT_PREFIX + row["flavour"].lower():
                problems.append(f"{where}: cell {inst.cell}, device list says {row['flavour']}")
                continue
            if row["flavour"].startswith("pnp"):
                continue
            for key, label in (("w", "width"), ("l", "length")):
                value = netlist.value(inst, key)
                if value is None:
                    problems.append(f"{where}: no {key}=")
                elif not on_grid(value, row[label]):
                    problems.append(f"{where}: {key}={value:g} but the sizing script gives {row[label]:.2f}")
    return problems
