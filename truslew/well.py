"""The n-well of the input pair against the substrate, sized from the layout and valued from the kit's isolbox."""

import ast
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from truslew import kit, spice
from truslew.layout import builder

WELL_LAYER = "NWell.drawing"
WELL_NET = "tail"
SUBSTRATE_NET = "VSS"
LIBRARY = ("ngspice", "models", "diodes.lib")

# The kit has no diode for a plain NWell on the substrate. Its one n-well to
# substrate junction is the tub of isolbox (diodes.lib, .subckt at line 112),
# whose ddnwpsub (line 225) carries the capacitance in doutcaparea_mod (line 295)
# and doutcapcorner_mod (line 287). The tub's floor is nBuLay, so its area term
# stands in for the floor of our well. We tie isolbox's p-well terminal to the
# well, which shorts its p-well diodes and leaves the junction to the substrate.
DEVICE = "isolbox"
DEVICE_AREA = "ab"
DEVICE_PERIMETER = "pb"
DEVICE_NETS = (WELL_NET, WELL_NET, SUBSTRATE_NET)

# ngspice's diode temperature update (tlevc=0, dio/diotemp.c) uses these
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
REFERENCE_K = 300.15
KELVIN = 273.15

# ngspice's defaults for a level 1 diode
DEFAULTS = {"cj": 0.0, "cjsw": 0.0, "vj": 1.0, "php": 1.0, "mj": 0.5, "mjsw": 0.33, "fc": 0.5, "fcs": 0.5,
            "tnom": 27.0, "tlevc": 0.0}
ALIASES = {"cj0": "cj", "cjo": "cj", "pb": "vj", "m": "mj", "cjp": "cjsw", "vjsw": "php"}
UNHANDLED = ("tm1", "tm2", "cta", "ctp", "tpb", "tphp")

NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?(?![\w.])", re.IGNORECASE)
PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=']+)")
WORD = re.compile(r"[^\s=]+(?=\s|$)")
FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "log": math.log, "exp": math.exp, "abs": abs}


class WellError(ValueError):
    pass


# kit files

def _kit_file(*parts):
    try:
        return kit.tech_file(*parts)
    except kit.KitError as error:
        raise WellError(str(error)) from None


def kit_library():
    """The kit's diodes.lib, where isolbox and its tub are defined."""
    return _kit_file(*LIBRARY)


# layout

def well_layer(lyp):
    """Layer and datatype of the n-well in a KLayout layer file, read as the layout package reads it."""
    try:
        layers = builder.read_layers(Path(lyp))
    except builder.LayoutError as error:
        raise WellError(str(error)) from None
    if "NWell" not in layers:
        raise WellError(f"{lyp}: no {WELL_LAYER} entry")
    return layers["NWell"]


@dataclass
class Well:
    area_um2: float
    perimeter_um: float
    polygons: int


def well_geometry(gds, layer):
    """Merged area and perimeter of one layer over the whole hierarchy of the GDS's top cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise WellError(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise WellError(f"{gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WellError(f"{gds}: {len(tops)} top cells, expected one")
    index = layout.find_layer(*layer)
    if index is None:
        raise WellError(f"{gds}: no layer {layer[0]}/{layer[1]} ({WELL_LAYER})")
    region = db.Region(tops[0].begin_shapes_rec(index)).merged()
    if region.is_empty():
        raise WellError(f"{gds}: layer {layer[0]}/{layer[1]} ({WELL_LAYER}) holds no shape under {tops[0].name}")
    return Well(region.area() * layout.dbu ** 2, region.perimeter() * layout.dbu, region.count())


def well_of_gds(gds, lyp=None):
    """The merged NWell of a GDS's top cell, its layer taken from the kit's layer file unless lyp is given."""
    layer = well_layer(_kit_file(*builder.LAYER_FILE) if lyp is None else lyp)
    return well_geometry(gds, layer)


# kit model text

def evaluate(text, scope, where):
    """A SPICE parameter expression, with unit suffixes, in a scope of known names."""
    expression = text.strip().strip("'{}").replace("^", "**")

    def number(found):
        return repr(float(found.group(1)) * spice.SUFFIX.get((found.group(2) or "").lower(), 1.0))

    expression = NUMBER.sub(number, expression)
    try:
        tree = ast.parse(expression, mode="eval")
        return _value(tree.body, scope)
    except (SyntaxError, ValueError, TypeError, ZeroDivisionError, OverflowError) as error:
        raise WellError(f"{where}: cannot read {text!r} ({error})") from None


def _value(node, scope):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id.lower() not in scope:
            raise ValueError(f"unknown name {node.id}")
        return scope[node.id.lower()]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _value(node.operand, scope)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp):
        left, right = _value(node.left, scope), _value(node.right, scope)
        operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right, ast.Mult: lambda: left * right,
                      ast.Div: lambda: left / right, ast.Pow: lambda: left ** right}
        if type(node.op) in operations:
            return float(operations[type(node.op)]())
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and len(node.args) == 1 and not node.keywords:
        function = FUNCTIONS.get(node.func.id.lower())
        if function:
            return float(function(_value(node.args[0], scope)))
    if isinstance(node, ast.Compare) and len(node.ops) == 1:
        left, right = _value(node.left, scope), _value(node.comparators[0], scope)
        comparisons = {ast.Lt: left < right, ast.Gt: left > right, ast.LtE: left <= right, ast.GtE: left >= right,
                       ast.Eq: left == right, ast.NotEq: left != right}
        if type(node.ops[0]) in comparisons:
            return float(comparisons[type(node.ops[0])])
    raise ValueError(f"{type(node).__name__} is not handled")


@dataclass
class Statement:
    words: list
    pairs: list
    where: str
    conditions: tuple = ()


@dataclass
class Subckt:
    name: str
    ports: list
    params: list = field(default_factory=list)
    elements: list = field(default_factory=list)
    models: dict = field(default_factory=dict)


def read_library(path):
    """Every subcircuit of a SPICE library as its logical lines, each a list of (text, file:line) pieces."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WellError(f"{path}: {error.strerror}") from None
    library, name = {}, None
    for number, line in enumerate(lines, 1):
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        where = f"{path.name}:{number}"
        if text.startswith("+"):
            if name and library[name]:
                library[name][-1].append((text[1:], where))
            continue
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            name = words[1].lower()
            library[name] = []
        elif words[0].lower() == ".ends":
            name = None
        if name:
            library[name].append([(text, where)])
    return library


def parse_subckt(name, lines):
    """Ports, .params, elements, models and .if branches of one subcircuit."""
    subckt = None
    conditions = []
    for pieces in lines:
        head, where = pieces[0]
        keyword = head.split()[0].lower()
        if keyword in (".if", ".elseif"):
            if keyword == ".elseif" or len(pieces) > 1:
                raise WellError(f"{where}: {head!r} is not handled")
            conditions.append((head[len(keyword):].strip(), True, where))
            continue
        words, pairs = [], []
        for index, (text, line) in enumerate(pieces):
            more_words, more_pairs = _tokens(text, line)
            if index and more_words:
                raise WellError(f"{line}: cannot read {' '.join(more_words)!r} in a continuation")
            words += more_words
            pairs += more_pairs
        statement = Statement(words, pairs, where)
        if keyword == ".subckt":
            subckt = Subckt(name, [port.lower() for port in words[2:]], list(pairs))
        elif keyword in (".param", ".params"):
            subckt.params.extend(pairs)
        elif keyword == ".else":
            if not conditions:
                raise WellError(f"{where}: .else without .if")
            text, _, line = conditions.pop()
            conditions.append((text, False, line))
        elif keyword == ".endif":
            if not conditions:
                raise WellError(f"{where}: .endif without .if")
            conditions.pop()
        elif keyword == ".model":
            if len(words) < 3 or words[2].lower() != "d":
                raise WellError(f"{where}: {head!r} is not a diode model")
            subckt.models[words[1].lower()] = statement
        elif keyword.startswith(("d", "x")):
            statement.conditions = tuple(conditions)
            subckt.elements.append(statement)
        else:
            raise WellError(f"{where}: {words[0]} is not handled inside a subcircuit")
    return subckt


def _tokens(text, where):
    words, pairs = [], []
    position = 0
    while position < len(text):
        if text[position].isspace() or text[position] in "()":
            position += 1
            continue
        pair = PAIR.match(text, position)
        if pair:
            pairs.append((pair.group(1).lower(), pair.group(2), where))
            position = pair.end()
            continue
        word = WORD.match(text, position)
        if word and not pairs:
            words.append(word.group(0))
            position = word.end()
            continue
        raise WellError(f"{where}: cannot read {text[position:].strip()!r}")
    return words, pairs


def _scope(subckt, overrides, where):
    scope = {}
    for name, text, line in subckt.params:
        scope[name] = overrides[name] if name in overrides else evaluate(text, scope, line)
    unknown = sorted(set(overrides) - set(scope))
    if unknown:
        raise WellError(f"{where}: {subckt.name} has no parameter {', '.join(unknown)}")
    return scope


def _active(statement, scope):
    return all(bool(evaluate(text, scope, where)) == wanted for text, wanted, where in statement.conditions)


@dataclass
class Junction:
    """One diode of a kit device, with the nets of its anode and cathode and its ngspice parameters."""
    element: str
    model: str
    anode: str
    cathode: str
    area: float
    perimeter: float
    values: dict
    sources: dict


def junctions(path, device, overrides, nets):
    """The diodes that a device of the library becomes, down through its subcircuits.

    nets maps the device's ports to the nets they are placed on. A diode with both ends on one net
    carries no current and no charge, so it is left out."""
    library = read_library(path)
    parsed = {}
    found = []

    def expand(name, overrides, nets, path_name, where):
        if name not in library:
            raise WellError(f"{where}: no .subckt {name} in {Path(path).name}")
        if name not in parsed:
            parsed[name] = parse_subckt(name, library[name])
        subckt = parsed[name]
        if len(nets) != len(subckt.ports):
            raise WellError(f"{where}: {name} has {len(subckt.ports)} ports, {len(nets)} given")
        net_of = dict(zip(subckt.ports, nets))
        scope = _scope(subckt, overrides, where)
        for element in subckt.elements:
            if not _active(element, scope):
                continue
            instance = {key: evaluate(text, scope, line) for key, text, line in element.pairs}
            words = [word.lower() for word in element.words]
            local = [net_of.get(node, f"{path_name}.{words[0]}.{node}") for node in words[1:-1]]
            if words[0].startswith("x"):
                expand(words[-1], instance, local, f"{path_name}.{words[0]}", element.where)
                continue
            if len(local) != 2:
                raise WellError(f"{element.where}: a diode needs two nodes and a model")
            if local[0] == local[1]:
                continue
            model = subckt.models.get(words[-1])
            if model is None:
                raise WellError(f"{element.where}: model {element.words[-1]} is not in {name}")
            values, sources = dict(DEFAULTS), {}
            for key, text, line in model.pairs:
                key = ALIASES.get(key, key)
                if key in UNHANDLED:
                    raise WellError(f"{line}: {key} is not handled")
                values[key] = evaluate(text, scope, line)
                sources[key] = line
            if values["tlevc"] != 0:
                raise WellError(f"{model.where}: tlevc={values['tlevc']:g} is not handled")
            found.append(Junction(f"{path_name}.{words[0]}", words[-1], local[0], local[1],
                                  instance.get("area", 1.0), instance.get("pj", 0.0), values, sources))

    expand(device.lower(), overrides, [net.lower() for net in nets], device.lower(), Path(path).name)
    if not found:
        raise WellError(f"{Path(path).name}: {device} holds no diode between distinct nets")
    return found


# capacitance

def _temperature_update(capacitance, potential, grading, nominal_c, temp_c):
    """Zero-bias capacitance and built-in potential moved from tnom to the run's temperature, as ngspice does."""
    temp, nominal = temp_c + KELVIN, nominal_c + KELVIN

    def gap_term(kelvin):
        gap = 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108)
        arg = -gap / (2 * BOLTZMANN * kelvin) + 1.1150877 / (2 * BOLTZMANN * REFERENCE_K)
        return -2 * BOLTZMANN / CHARGE * kelvin * (1.5 * math.log(kelvin / REFERENCE_K) + CHARGE * arg)

    base = (potential - gap_term(nominal)) / (nominal / REFERENCE_K)
    capacitance /= 1 + grading * (400e-6 * (nominal - REFERENCE_K) - (potential - base) / base)
    potential = gap_term(temp) + temp / REFERENCE_K * base
    capacitance *= 1 + grading * (400e-6 * (temp - REFERENCE_K) - (potential - base) / base)
    return capacitance, potential


def junction_capacitance(junction, reverse_v, temp_c):
    """Depletion capacitance in F of one diode at a reverse bias, bottom and sidewall."""
    values = junction.values
    total = 0.0
    for unit, size, potential, grading, limit in (("cj", junction.area, "vj", "mj", "fc"),
                                                  ("cjsw", junction.perimeter, "php", "mjsw", "fcs")):
        if values[unit] == 0 or size == 0:
            continue
        zero_bias, built_in = _temperature_update(values[unit], values[potential], values[grading],
                                                  values["tnom"], temp_c)
        if -reverse_v >= values[limit] * built_in:
            raise WellError(f"{junction.element}: {-reverse_v:g} V forward is outside the depletion formula")
        total += zero_bias * size * (1 + reverse_v / built_in) ** -values[grading]
    return total


def well_junctions(path, well):
    found = junctions(path, DEVICE, device_overrides(well), DEVICE_NETS)
    for junction in found:
        if (junction.anode, junction.cathode) != (SUBSTRATE_NET.lower(), WELL_NET.lower()):
            raise WellError(f"{junction.element} runs from {junction.anode} to {junction.cathode}, "
                            f"not from {SUBSTRATE_NET} to {WELL_NET}")
    return found


def well_capacitance(found, well_v, temp_c):
    """Capacitance in F of the well to the substrate, with the substrate on 0 V."""
    return sum(junction_capacitance(junction, well_v, temp_c) for junction in found)


def device_overrides(well):
    return {DEVICE_AREA: well.area_um2 * 1e-12, DEVICE_PERIMETER: well.perimeter_um * 1e-6}


# wells of any size

class WellModel:
    """The kit's well junctions, read once, valued for a well of any area and perimeter."""

    def __init__(self, path=None):
        self.path = kit_library() if path is None else Path(path)

        # The tub's corner diode (doutcapcorner) has a fixed size of its own, so we read the tub at zero size
        # too and keep that offset. Unit area and unit perimeter alone would count the corner twice.
        bare, by_area, by_perimeter = (well_junctions(self.path, Well(area_um2, perimeter_um, 1))
                                       for area_um2, perimeter_um in ((0.0, 0.0), (1.0, 0.0), (0.0, 1.0)))
        if not len(bare) == len(by_area) == len(by_perimeter):
            raise WellError(f"{self.path.name}: {DEVICE} holds a different set of diodes at another size")
        self.terms = []
        for base, unit_area, unit_perimeter in zip(bare, by_area, by_perimeter):
            for other in (unit_area, unit_perimeter):
                if (other.element, other.model, other.values) != (base.element, base.model, base.values):
                    raise WellError(f"{self.path.name}: {base.element} {base.model} changes with the well's size "
                                    f"beyond its area and perimeter")
            self.terms.append((base,
                               unit_area.area - base.area, unit_perimeter.area - base.area,
                               unit_area.perimeter - base.perimeter, unit_perimeter.perimeter - base.perimeter))

    def junctions(self, area_um2, perimeter_um):
        """The diodes of a well of this size, as well_junctions gives them."""
        if not (area_um2 > 0 and perimeter_um > 0):
            raise WellError(f"{area_um2:g} um2 with a perimeter of {perimeter_um:g} um is not a well")
        found = []
        for base, area_by_area, area_by_perimeter, perimeter_by_area, perimeter_by_perimeter in self.terms:
            found.append(replace(
                base,
                area=base.area + area_by_area * area_um2 + area_by_perimeter * perimeter_um,
                perimeter=base.perimeter + perimeter_by_area * area_um2 + perimeter_by_perimeter * perimeter_um))
        return found

    def capacitance(self, area_um2, perimeter_um, well_v, temp_c):
        """Capacitance in F of a well to the substrate, the well well_v above the substrate."""
        return well_capacitance(self.junctions(area_um2, perimeter_um), well_v, temp_c)
