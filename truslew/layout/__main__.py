"""truslew layout: the GDS of the OTA and of its matched cells from sizing.toml."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from truslew import sizing
from truslew.layout import mirror, ota, pair, rows, units
from truslew.layout.builder import DBU, LayoutError

# cells drawn alone, each with its plan
GROUP_CELLS = {pair.NAME: pair.plan, mirror.NAME: mirror.plan}
CELLS = [pair.NAME, mirror.NAME, ota.NAME]


def requests(design, cells):
    found = []
    for cell in cells:
        if cell in GROUP_CELLS:
            found.append(GROUP_CELLS[cell](design).unit)
        else:
            found += ota.requests(design)
    return found


def build(design, folder, cells=None):
    folder = Path(folder)
    cells = list(cells or CELLS)
    unknown = sorted(set(cells) - set(CELLS))
    if unknown:
        raise LayoutError(f"unknown cells {unknown}; the layout draws {CELLS}")
    needed = requests(design, cells)
    paths = units.generate(needed, folder / "units")
    written = []
    for cell in cells:
        layout = db.Layout()
        layout.dbu = DBU
        if cell in GROUP_CELLS:
            group = GROUP_CELLS[cell](design)
            top = rows.assemble(layout, group, units.read_mos(layout, paths[group.unit.name])).cell
        else:
            top = ota.assemble(layout, design, paths)
        for other in list(layout.top_cells()):
            if other.cell_index() != top.cell_index():
                layout.prune_cell(other.cell_index(), -1)
        target = folder / f"{cell}.gds"
        layout.write(str(target))
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="truslew layout")
    parser.add_argument("--sizing", default="design/ota/sizing.toml")
    parser.add_argument("--out", default="build/ota")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        written = build(sizing.load(args.sizing), args.out, args.cells)
    except (sizing.SizingError, LayoutError, OSError) as error:
        print(f"truslew layout: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
