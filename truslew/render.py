"""Schematic netlists and xschem views of the OTA's cells, written from the sizing."""

import argparse
import functools
import sys
from pathlib import Path

import jinja2

from truslew import sizing

TEMPLATES = Path(__file__).parent / "templates"

# devices of each cell in netlist order
CELLS = {
    "ota_pair": ("M2", "M1"),
    "ota_mirror": ("M3", "M4"),
    "ota": tuple(sizing.DEVICE_NAMES),
}

# cells whose nets are named as their ports, in capitals
MATCHED = ("ota_pair", "ota_mirror")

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


def _nets(cell, device):
    """Drain, gate, source and bulk of a device as its cell names them."""
    drain, gate, source = sizing.cell_nets(device) if cell in MATCHED else sizing.CONNECTIONS[device]
    return drain, gate, source, source


def _render(template, design, cell):
    # Headers name the sizing file only, so a copy rendered from build/ matches the committed one.
    return _environment().get_template(template).render(
        source=Path(design.path).name,
        devices={name: design.devices[name] for name in CELLS[cell]},
        nets={name: _nets(cell, name) for name in CELLS[cell]},
        passives=sizing.PASSIVE_CONNECTIONS,
        rz=design.rz,
        cc=design.cc,
    )


def render_cell(design, cell):
    if cell not in CELLS:
        raise KeyError(f"no template for cell {cell!r}")
    return _render(f"{cell}.spice.j2", design, cell)


def render_view(design, view):
    if view not in VIEWS:
        raise KeyError(f"no template for view {view!r}")
    return _render(f"{view}.j2", design, "ota")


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
    try:
        written = write(sizing.load(args.sizing), args.out)
    except (sizing.SizingError, OSError) as error:
        print(f"truslew netlist: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
