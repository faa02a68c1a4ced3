"""Area of the IP: drawn blocks from their layout, the rest estimated from their devices."""
import ast
import operator
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Drawn blocks, whose area is their layout's bounding box. A missing layout is an error, because
# falling back to the device estimate would hide that the block was never built.
DRAWN = {"split_pump": ROOT / "build" / "layout" / "split_pump.gds"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# Footprint rules in um: a FET takes its width times its length plus a contacted source and
# drain, a MIM capacitor its plate plus the top plate's enclosure, a poly resistor its body
# plus its heads times its pitch.
FET_DIFFUSION = 0.58
MIM_ENCLOSURE = 0.14
RESISTOR_HEADS = 4.0
RESISTOR_PITCH = 1.25
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg}


def number(text: str, params: dict) -> float:
    """A SPICE value: a number with an optional scale suffix, or a {expression} of parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return evaluate(ast.parse(text[1:-1], mode="eval").body, params)
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE value: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def evaluate(node, params: dict) -> float:
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id.lower() not in params:
            raise ValueError(f"unknown parameter {node.id}")
        return params[node.id.lower()]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.left, params), evaluate(node.right, params))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.operand, params))
    raise ValueError(f"unsupported expression {ast.dump(node)}")


def subcircuits(text: str) -> dict:
    """Each .subckt's ports, default parameters and lines, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    found, open_cells = {}, []
    for line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.lower().split("=", 1) for w in words[2:] if "=" in w)
            open_cells.append({"ports": ports, "defaults": defaults, "lines": []})
            found[words[1].lower()] = open_cells[-1]
        elif head == ".ends":
            if not open_cells:
                raise ValueError(".ends without .subckt")
            open_cells.pop()
        elif open_cells:
            open_cells[-1]["lines"].append(words)
    if open_cells:
        raise ValueError("a .subckt has no .ends")
    return found


def instance_parameters(words, params: dict) -> tuple[str, dict]:
    """The model or subcircuit name of an X line and its evaluated parameters."""
    positional = [w for w in words[1:] if "=" not in w]
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = number(value, params)
    return positional[-1].lower(), values


def device_area(model: str, values: dict) -> float:
    """Footprint in um^2 of one kit device line, m included."""
    count = values.get("m", 1.0)
    if "fet" in model:
        return values["w"] * (values["l"] + FET_DIFFUSION) * count
    if "cap_mim" in model:
        return (values["w"] + 2 * MIM_ENCLOSURE) * (values["l"] + 2 * MIM_ENCLOSURE) * count
    if "res_" in model:
        return (values["l"] + RESISTOR_HEADS) * RESISTOR_PITCH * count
    raise ValueError(f"no footprint rule for {model}")


def drawn_area_um2(path: Path, cell: str) -> float:
    """Bounding box of a cell in a GDS file, in um^2."""
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing, so {cell} has no area")
    library = gdstk.read_gds(str(path))
    found = [c for c in library.cells if c.name == cell]
    if not found:
        raise ValueError(f"{path} holds no cell {cell}")
    box = found[0].bounding_box()
    if box is None:
        raise ValueError(f"cell {cell} in {path} is empty")
    (x0, y0), (x1, y1) = box
    scale = library.unit / 1e-6
    return float((x1 - x0) * (y1 - y0)) * scale**2


def area_um2(name: str, library: dict, params: dict | None = None, seen: tuple = (),
             drawn: dict | None = None) -> float:
    """Footprint of a subcircuit and everything below it, a drawn block's from its layout."""
    name = name.lower()
    drawn = DRAWN if drawn is None else drawn
    if name in drawn:
        return drawn_area_um2(drawn[name], name)
    if name not in library:
        raise ValueError(f"subcircuit {name} is not in the netlists read")
    if name in seen:
        raise ValueError(f"subcircuit {name} contains itself")
    cell = library[name]
    params = {**{k: number(v, params or {}) for k, v in cell["defaults"].items()}, **(params or {})}
    total = 0.0
    for words in cell["lines"]:
        kind = words[0][0].lower()
        if kind != "x":
            continue
        model, values = instance_parameters(words, params)
        if model.startswith("sky130_fd_pr__"):
            total += device_area(model, values)
        else:
            child = library.get(model)
            if child is None:
                raise ValueError(f"{name} instantiates {model}, which is in none of the netlists read")
            child_params = {k: number(v, values) for k, v in child["defaults"].items()}
            child_params.update(values)
            total += area_um2(model, library, child_params, seen + (name,), drawn) * values.get("m", 1.0)
    return total


def read_library(paths) -> dict:
    library = {}
    for path in paths:
        library.update(subcircuits(Path(path).read_text()))
    return library
