"""Schematic netlists and xschem views of the OTA's cells, written from the sizing."""

import argparse
import functools
from pathlib import Path

import jinja2

from truslew import sizing

TEMPLATES = Path(__file__).parent / "templates"
CELLS = {
    "ota_pair": ("M1", "M2"),
    "ota_mirror": ("M3", "M4"),
    "ota": tuple(sizing.DEVICE_NAMES),
}

# xschem schematic and symbol of the whole OTA
VIEWS = ("ota.sch", "ota.sym")


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# Passive sizes go to the schematic as 1e-6 because the kit symbols compute their labels with Tcl expr, which does not read 1u.
def _metres(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "e-6"


@functools.cache
def _environment():
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    environment.filters["um"] = _um
    environment.filters["metres"] = _metres
    return environment


def _render(template, design, devices):
    # Headers name the sizing file only, so a copy rendered from build/ matches the committed one.
    names = {name.lower(): design.devices[name] for name in devices}
    return _environment().get_template(template).render(source=Path(design.path).name, rz=design.rz, cc=design.cc, **names)


def render_cell(design, cell):
    if cell not in CELLS:
        raise KeyError(f"no template for cell {cell!r}")
    return _render(f"{cell}.spice.j2", design, CELLS[cell])


def render_view(design, view):
    if view not in VIEWS:
        raise KeyError(f"no template for view {view!r}")
    return _render(f"{view}.j2", design, CELLS["ota"])


def write(design, folder, cells=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells or list(CELLS)
    written = []
    for cell in cells:
        target = folder / f"{cell}.spice"
        target.write_text(render_cell(design, cell))
        written.append(target)

    if "ota" in cells:
        for view in VIEWS:
            target = folder / view
            target.write_text(render_view(design, view))
            written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="truslew netlist")
    parser.add_argument("--sizing", default="design/ota/sizing.toml")
    parser.add_argument("--out", default="build/ota")
    args = parser.parse_args(argv)
    for path in write(sizing.load(args.sizing), args.out):
        print(path)


if __name__ == "__main__":
    main()
