"""Schematic netlists of the OTA's cells, written from the sizing."""

import argparse
from pathlib import Path

import jinja2

from truslew import sizing

TEMPLATES = Path(__file__).parent / "templates"
CELLS = {
    "ota_pair": ("M1", "M2"),
    "ota_mirror": ("M3", "M4"),
    "ota": tuple(sizing.DEVICE_NAMES),
}


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def _environment():
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    environment.filters["um"] = _um
    return environment


def render_cell(design, cell):
    if cell not in CELLS:
        raise KeyError(f"no template for cell {cell!r}")
    names = {name.lower(): design.devices[name] for name in CELLS[cell]}
    template = _environment().get_template(f"{cell}.spice.j2")
    return template.render(source=Path(design.path).as_posix(), rz=design.rz, cc=design.cc, **names)


def write(design, folder, cells=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells or CELLS:
        target = folder / f"{cell}.spice"
        target.write_text(render_cell(design, cell))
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
