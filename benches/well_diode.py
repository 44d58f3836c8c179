"""The input pair's n-well against the substrate: its size, its junction capacitance and its cost in slew."""

import argparse
import ast
import math
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from truslew import kit
from truslew.layout import builder
from variant import CONFIG, ROOT, StudyError, from_root, load_config, run_study, simulate, write_variant

WELL_LAYER = "NWell.drawing"
CORNER = "ss_3v0_125c"
BENCH = "slew"
BIAS_BENCH = "tail_op"
TOP = "ota"
WELL_NET = "tail"
SUBSTRATE_NET = "VSS"
SLEW_FIGURES = ("sr_rise_vus", "sr_fall_vus")
PHASE_FIGURES = ("sr_rise_phase_vus", "sr_fall_phase_vus")
BIAS_FIGURES = ("vtail_rest", "vtail_high")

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

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?(?![\w.])", re.IGNORECASE)
PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=']+)")
WORD = re.compile(r"[^\s=]+(?=\s|$)")
FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "log": math.log, "exp": math.exp, "abs": abs}


# layout

def well_layer(lyp):
    """Layer and datatype of the n-well in a KLayout layer file, read as the layout package reads it."""
    try:
        layers = builder.read_layers(Path(lyp))
    except builder.LayoutError as error:
        raise StudyError(str(error)) from None
    if "NWell" not in layers:
        raise StudyError(f"{lyp}: no {WELL_LAYER} entry")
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
        raise StudyError(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise StudyError(f"{gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StudyError(f"{gds}: {len(tops)} top cells, expected one")
    index = layout.find_layer(*layer)
    if index is None:
        raise StudyError(f"{gds}: no layer {layer[0]}/{layer[1]} ({WELL_LAYER})")
    region = db.Region(tops[0].begin_shapes_rec(index)).merged()
    if region.is_empty():
        raise StudyError(f"{gds}: layer {layer[0]}/{layer[1]} ({WELL_LAYER}) holds no shape under {tops[0].name}")
    return Well(region.area() * layout.dbu ** 2, region.perimeter() * layout.dbu, region.count())


# kit model text

def evaluate(text, scope, where):
    """A SPICE parameter expression, with unit suffixes, in a scope of known names."""
    expression = text.strip().strip("'{}").replace("^", "**")

    def number(found):
        return repr(float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0))

    expression = NUMBER.sub(number, expression)
    try:
        tree = ast.parse(expression, mode="eval")
        return _value(tree.body, scope)
    except (SyntaxError, ValueError, TypeError, ZeroDivisionError, OverflowError) as error:
        raise StudyError(f"{where}: cannot read {text!r} ({error})") from None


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
        raise StudyError(f"{path}: {error.strerror}") from None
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
                raise StudyError(f"{where}: {head!r} is not handled")
            conditions.append((head[len(keyword):].strip(), True, where))
            continue
        words, pairs = [], []
        for index, (text, line) in enumerate(pieces):
            more_words, more_pairs = _tokens(text, line)
            if index and more_words:
                raise StudyError(f"{line}: cannot read {' '.join(more_words)!r} in a continuation")
            words += more_words
            pairs += more_pairs
        statement = Statement(words, pairs, where)
        if keyword == ".subckt":
            subckt = Subckt(name, [port.lower() for port in words[2:]], list(pairs))
        elif keyword in (".param", ".params"):
            subckt.params.extend(pairs)
        elif keyword == ".else":
            if not conditions:
                raise StudyError(f"{where}: .else without .if")
            text, _, line = conditions.pop()
            conditions.append((text, False, line))
        elif keyword == ".endif":
            if not conditions:
                raise StudyError(f"{where}: .endif without .if")
            conditions.pop()
        elif keyword == ".model":
            if len(words) < 3 or words[2].lower() != "d":
                raise StudyError(f"{where}: {head!r} is not a diode model")
            subckt.models[words[1].lower()] = statement
        elif keyword.startswith(("d", "x")):
            statement.conditions = tuple(conditions)
            subckt.elements.append(statement)
        else:
            raise StudyError(f"{where}: {words[0]} is not handled inside a subcircuit")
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
        raise StudyError(f"{where}: cannot read {text[position:].strip()!r}")
    return words, pairs


def _scope(subckt, overrides, where):
    scope = {}
    for name, text, line in subckt.params:
        scope[name] = overrides[name] if name in overrides else evaluate(text, scope, line)
    unknown = sorted(set(overrides) - set(scope))
    if unknown:
        raise StudyError(f"{where}: {subckt.name} has no parameter {', '.join(unknown)}")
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
            raise StudyError(f"{where}: no .subckt {name} in {Path(path).name}")
        if name not in parsed:
            parsed[name] = parse_subckt(name, library[name])
        subckt = parsed[name]
        if len(nets) != len(subckt.ports):
            raise StudyError(f"{where}: {name} has {len(subckt.ports)} ports, {len(nets)} given")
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
                raise StudyError(f"{element.where}: a diode needs two nodes and a model")
            if local[0] == local[1]:
                continue
            model = subckt.models.get(words[-1])
            if model is None:
                raise StudyError(f"{element.where}: model {element.words[-1]} is not in {name}")
            values, sources = dict(DEFAULTS), {}
            for key, text, line in model.pairs:
                key = ALIASES.get(key, key)
                if key in UNHANDLED:
                    raise StudyError(f"{line}: {key} is not handled")
                values[key] = evaluate(text, scope, line)
                sources[key] = line
            if values["tlevc"] != 0:
                raise StudyError(f"{model.where}: tlevc={values['tlevc']:g} is not handled")
            found.append(Junction(f"{path_name}.{words[0]}", words[-1], local[0], local[1],
                                  instance.get("area", 1.0), instance.get("pj", 0.0), values, sources))

    expand(device.lower(), overrides, [net.lower() for net in nets], device.lower(), Path(path).name)
    if not found:
        raise StudyError(f"{Path(path).name}: {device} holds no diode between distinct nets")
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
            raise StudyError(f"{junction.element}: {-reverse_v:g} V forward is outside the depletion formula")
        total += zero_bias * size * (1 + reverse_v / built_in) ** -values[grading]
    return total


def well_junctions(path, well):
    found = junctions(path, DEVICE, device_overrides(well), DEVICE_NETS)
    for junction in found:
        if (junction.anode, junction.cathode) != (SUBSTRATE_NET.lower(), WELL_NET.lower()):
            raise StudyError(f"{junction.element} runs from {junction.anode} to {junction.cathode}, "
                            f"not from {SUBSTRATE_NET} to {WELL_NET}")
    return found


def well_capacitance(found, well_v, temp_c):
    """Capacitance in F of the well to the substrate, with the substrate on 0 V."""
    return sum(junction_capacitance(junction, well_v, temp_c) for junction in found)


def device_overrides(well):
    return {DEVICE_AREA: well.area_um2 * 1e-12, DEVICE_PERIMETER: well.perimeter_um * 1e-6}


# variant netlists and decks

def corner_temperature(corners, name):
    for corner in corners:
        if corner.get("name") == name:
            return float(corner["temp"])
    raise StudyError(f"no corner {name} in the specification")


def write_netlists(config, folder, well):
    """The schematic netlists again, with the well's junction added to the top cell."""
    library = config.settings.get("library", {})
    pattern = library.get("schematic", "")
    if "{cell}" not in pattern:
        raise StudyError("the configuration's [library] schematic has no {cell}")
    area = device_overrides(well)
    line = (f"XWELL {' '.join(DEVICE_NETS)} {DEVICE} "
            f"{DEVICE_AREA}={area[DEVICE_AREA]:.9g} {DEVICE_PERIMETER}={area[DEVICE_PERIMETER]:.9g}")
    for cell in library.get("cells", []):
        source = ROOT / pattern.format(cell=cell)
        if not source.is_file():
            raise StudyError(f"{source}: no schematic netlist, run `make netlist benches`")
        target = folder / f"{cell}.spice"
        if cell != TOP:
            shutil.copyfile(source, target)
            continue
        lines = source.read_text().splitlines()
        ends = [index for index, text in enumerate(lines) if text.split()[:2] == [".ends", TOP]]
        if len(ends) != 1:
            raise StudyError(f"{source}: expected one '.ends {TOP}', found {len(ends)}")
        if not any(WELL_NET in text.split() for text in lines[:ends[0]]):
            raise StudyError(f"{source}: no net {WELL_NET} in {TOP}")
        lines[ends[0]:ends[0]] = ["* input pair n-well to substrate, drawn size of the pair's NWell", line]
        target.write_text("\n".join(lines) + "\n")
    return line


def write_bias_deck(config, path):
    """The slew bench with its control block swapped for the tail voltage before and after the rising step."""
    decks = {bench.get("name"): bench.get("deck") for bench in config.settings.get("bench", [])}
    if BENCH not in decks:
        raise StudyError(f"the configuration has no bench {BENCH}")
    source = ROOT / decks[BENCH]
    try:
        lines = source.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{source}: {error.strerror}, run `make netlist benches`") from None
    keywords = [text.split()[0].lower() if text.split() else "" for text in lines]
    if keywords.count(".control") != 1 or keywords.count(".endc") != 1:
        raise StudyError(f"{source}: expected one .control block")
    start, end = keywords.index(".control"), keywords.index(".endc")

    # the bench's own transient, and the time at which it reads the settled high output
    analyses = [text for text in lines[start:end] if text.split()[:1] == ["tran"]]
    settled = [re.search(r"\bat=(\S+)", text) for text in lines[start:end]
               if text.split()[:3] == ["meas", "tran", "out_high"]]
    if len(analyses) != 1 or len(settled) != 1 or not settled[0]:
        raise StudyError(f"{source}: expected one tran line and one 'meas tran out_high ... at=T'")

    control = [
        ".control",
        "set num_threads=1",
        "op",
        f"let vtail_rest = v(xdut.{WELL_NET})",
        "echo vtail_rest = $&vtail_rest",
        analyses[0],
        f"meas tran vtail_high find v(xdut.{WELL_NET}) at={settled[0].group(1)}",
        ".endc",
    ]
    title = f"* tail voltage in the {BENCH} bench"
    path.write_text("\n".join([title] + lines[1:start] + control + lines[end + 1:]) + "\n")


# report

def report(gds, corner, layer, well, bias, capacitance, temp_c, base, loaded, found, instance):
    rows = [
        (f"NWell {layer[0]}/{layer[1]} area", f"{well.area_um2:.2f}", "um2"),
        (f"NWell {layer[0]}/{layer[1]} perimeter", f"{well.perimeter_um:.2f}", "um"),
        ("NWell polygons", f"{well.polygons}", ""),
        ("V(tail) before the rising step", f"{bias['vtail_rest']:.3f}", "V"),
        ("V(tail) after the rising step", f"{bias['vtail_high']:.3f}", "V"),
        (f"C well before the step, {temp_c:g} C", f"{capacitance['rest'] * 1e15:.1f}", "fF"),
        (f"C well after the step, {temp_c:g} C", f"{capacitance['high'] * 1e15:.1f}", "fF"),
        (f"C well before the step, {capacitance['tnom_c']:g} C (tnom)", f"{capacitance['tnom'] * 1e15:.1f}", "fF"),
    ]
    width = max(len(row[0]) for row in rows) + 2
    lines = [f"{gds}, {BENCH} bench on the schematic at {corner}", ""]
    lines += [f"{name:<{width}}{value:>10} {unit}".rstrip() for name, value, unit in rows]
    lines += ["", f"{'V/us':<{width}}{'without':>10}{'with':>10}{'change':>10}"]
    for name in SLEW_FIGURES + PHASE_FIGURES:
        if name in base and name in loaded:
            change = 100 * (loaded[name] / base[name] - 1)
            lines.append(f"{name:<{width}}{base[name]:>10.3f}{loaded[name]:>10.3f}{change:>9.1f}%")
    lines += ["", f"well diode: {instance}", "kit data:"]
    for junction in found:
        items = [f"{key}={junction.values[key]:.6g} ({junction.sources[key]})"
                 for key in ("cj", "mj", "vj", "cjsw", "mjsw", "php", "tnom") if key in junction.sources]
        if junction.values["cj"] or junction.values["cjsw"]:
            size = f"area {junction.area:.6g}, pj {junction.perimeter:.6g}"
            lines.append(f"  {junction.element} {junction.model}, {size}: " + ", ".join(items))
    return "\n".join(lines) + "\n"


def run(args):
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        lyp = kit.tech_file(*builder.LAYER_FILE)
        models = kit.tech_file("ngspice", "models", "diodes.lib")
    except kit.KitError as error:
        raise StudyError(str(error)) from None

    # well size
    layer = well_layer(lyp)
    well = well_geometry(args.gds, layer)
    print(f"NWell {layer[0]}/{layer[1]}: {well.area_um2:.2f} um2, perimeter {well.perimeter_um:.2f} um, "
          f"{well.polygons} polygon(s)")

    # The model is read before any simulation, so a kit it cannot follow stops the run early.
    found = well_junctions(models, well)

    # variant netlists and configurations
    config = load_config(args.config)
    temp_c = corner_temperature(config.corners, args.corner)
    instance = write_netlists(config, out, well)
    deck = out / f"{BIAS_BENCH}.spice"
    write_bias_deck(config, deck)

    # Both runs take a design name of their own, so neither empties the team's run folders.
    name = f"{config.name}-well"
    plain = write_variant(config, out / "without.toml", name)
    variant = write_variant(config, out / "with.toml", name, table="library",
                            keys={"schematic": f"{from_root(out)}/{{cell}}.spice"},
                            bench={"name": BIAS_BENCH, "deck": from_root(deck)})

    # tail bias and capacitance
    bias = simulate(variant, BIAS_BENCH, args.corner, out / f"{BIAS_BENCH}.log", BIAS_FIGURES, schematic=True)
    tnom_c = found[0].values["tnom"]
    capacitance = {
        "rest": well_capacitance(found, bias["vtail_rest"], temp_c),
        "high": well_capacitance(found, bias["vtail_high"], temp_c),
        "tnom": well_capacitance(found, bias["vtail_rest"], tnom_c),
        "tnom_c": tnom_c,
    }
    print(f"V(tail) {bias['vtail_rest']:.3f} V before the step: {capacitance['rest'] * 1e15:.1f} fF at {temp_c:g} C")

    # slew without and with the well
    base = simulate(plain, BENCH, args.corner, out / f"{BENCH}_without.log", schematic=True)
    loaded = simulate(variant, BENCH, args.corner, out / f"{BENCH}_with.log", schematic=True)
    for figures, label in ((base, "without"), (loaded, "with")):
        missing = [name for name in SLEW_FIGURES if name not in figures]
        if missing:
            raise StudyError(f"the {BENCH} run {label} the well printed no {', '.join(missing)}")

    table = report(args.gds, args.corner, layer, well, bias, capacitance, temp_c, base, loaded, found, instance)
    (out / "report.txt").write_text(table)
    print(table, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/well_diode.py")
    parser.add_argument("--gds", required=True, help="layout of the input pair")
    parser.add_argument("--out", required=True, help="folder for the variant netlists, configurations and report")
    parser.add_argument("--config", default=CONFIG, help=f"sign-off configuration from the root (default {CONFIG})")
    parser.add_argument("--corner", default=CORNER, help=f"corner of the specification (default {CORNER})")
    return run_study(parser, run, argv)


if __name__ == "__main__":
    sys.exit(main())
