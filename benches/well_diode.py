"""The input pair's n-well against the substrate: its size, its junction capacitance and its cost in slew."""

import argparse
import re
import shutil
import sys
from pathlib import Path

from truslew import kit
from truslew.layout import builder
from truslew.well import (DEVICE, DEVICE_AREA, DEVICE_NETS, DEVICE_PERIMETER, WELL_NET, WellError, device_overrides,
                          kit_library, well_capacitance, well_geometry, well_junctions, well_layer)
from variant import CONFIG, ROOT, StudyError, from_root, load_config, run_study, simulate, write_variant

CORNER = "ss_3v0_125c"
BENCH = "slew"
BIAS_BENCH = "tail_op"
TOP = "ota"
SLEW_FIGURES = ("sr_rise_vus", "sr_fall_vus")
PHASE_FIGURES = ("sr_rise_phase_vus", "sr_fall_phase_vus")
BIAS_FIGURES = ("vtail_rest", "vtail_high")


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


def study(args):
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        lyp = kit.tech_file(*builder.LAYER_FILE)
    except kit.KitError as error:
        raise StudyError(str(error)) from None
    models = kit_library()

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


def run(args):
    # The well's own errors end the study the way its own do, in one line with exit code 1.
    try:
        study(args)
    except WellError as error:
        raise StudyError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/well_diode.py")
    parser.add_argument("--gds", required=True, help="layout of the input pair")
    parser.add_argument("--out", required=True, help="folder for the variant netlists, configurations and report")
    parser.add_argument("--config", default=CONFIG, help=f"sign-off configuration from the root (default {CONFIG})")
    parser.add_argument("--corner", default=CORNER, help=f"corner of the specification (default {CORNER})")
    return run_study(parser, run, argv)


if __name__ == "__main__":
    sys.exit(main())
