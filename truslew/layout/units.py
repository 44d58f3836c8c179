"""Unit devices from the kit's Magic generators (devices.tcl), read back as klayout.db cells."""

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from truslew import kit
from truslew.layout.builder import TEXT_DATATYPE, LayoutError, boxes, layer

HERE = Path(__file__).parent
MAGIC_TIMEOUT_S = 300


@dataclass(frozen=True)
class Request:
    model: str
    w: float
    l: float

    @property
    def name(self):
        width = f"{self.w:g}".replace(".", "p")
        length = f"{self.l:g}".replace(".", "p")
        return f"{self.model}_w{width}_l{length}"


def magic_rcfile():
    try:
        return kit.tech_file("magic", f"{kit.NAME}.magicrc")
    except kit.KitError as error:
        raise LayoutError(str(error)) from None


def generate(requests, folder):
    """GDS of every requested unit in folder, by name."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    units = {request.name: request for request in requests}
    lines = [f"set outdir {{{folder}}}", "set units {"]
    for name, unit in sorted(units.items()):
        lines.append(f"    {{{name} {unit.model} {unit.w:g} {unit.l:g}}}")
    lines.append("}")
    script = folder / "units.tcl"
    script.write_text("\n".join(lines) + "\n")
    for name in units:
        (folder / f"{name}.gds").unlink(missing_ok=True)

    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic not found on PATH")
    environment = dict(os.environ, TRUSLEW_UNITS=str(script), PDK=kit.NAME)
    try:
        result = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), str(HERE / "devices.tcl")],
            cwd=folder, env=environment, capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise LayoutError(f"Magic took longer than {MAGIC_TIMEOUT_S} s; see {script}") from None
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    missing = [name for name in units if not (folder / f"{name}.gds").is_file()]
    if result.returncode != 0 or missing:
        raise LayoutError(f"Magic failed (exit {result.returncode}), missing {missing}; see {folder / 'magic.out'}")
    return {name: folder / f"{name}.gds" for name in units}


def read_cell(layout, path):
    """The top cell of a unit's GDS copied into layout, without Magic's labels."""
    source = db.Layout()
    source.read(str(path))
    top = source.top_cell()
    cell = layout.create_cell(Path(path).stem)
    cell.copy_tree(top)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == TEXT_DATATYPE:
            cell.shapes(index).clear()
    return cell


# transistor

@dataclass
class Mos:
    cell: db.Cell
    activ: db.DBox
    drain: db.DBox
    source: db.DBox
    gate: db.DBox
    implant: db.DBox
    extent: db.DBox


def read_mos(layout, path):
    cell = read_cell(layout, path)
    activ = boxes(layout, cell, "Activ")
    if len(activ) != 1:
        raise LayoutError(f"{path}: expected one Activ shape, found {len(activ)}")
    activ = activ[0]
    strips = {"D": None, "S": None, "G": None}
    for shape in boxes(layout, cell, "Metal2"):
        if shape.center().y > activ.top:
            strips["G"] = shape
        elif shape.center().x < activ.center().x:
            strips["D"] = shape
        else:
            strips["S"] = shape
    if any(shape is None for shape in strips.values()):
        raise LayoutError(f"{path}: drain, source and gate straps not all found on Metal2")
    implant = db.DBox()
    for shape in boxes(layout, cell, "pSD"):
        implant += shape
    return Mos(cell, activ, strips["D"], strips["S"], strips["G"], implant, cell.dbbox())


# rppd

@dataclass
class Resistor:
    cell: db.Cell
    ends: tuple  # Metal2 pads, lower then upper
    body: db.DBox
    extent: db.DBox


def read_resistor(layout, path):
    """An rppd with the EXTBlock that Magic leaves out, over its implant."""
    cell = read_cell(layout, path)
    pads = sorted(boxes(layout, cell, "Metal2"), key=lambda shape: shape.center().y)
    if len(pads) != 2:
        raise LayoutError(f"{path}: expected two Metal2 end pads, found {len(pads)}")
    implant = boxes(layout, cell, "pSD")
    body = boxes(layout, cell, "PolyRes")
    if len(implant) != 1 or len(body) != 1:
        raise LayoutError(f"{path}: expected one pSD and one PolyRes shape, found {len(implant)} and {len(body)}")
    cell.shapes(layer(layout, "EXTBlock")).insert(implant[0])
    return Resistor(cell, tuple(pads), body[0], cell.dbbox())


# cap_cmim

@dataclass
class Capacitor:
    cell: db.Cell
    mim: db.DBox
    bottom: db.DBox  # Metal5
    top: db.DBox  # TopMetal1
    extent: db.DBox


def read_capacitor(layout, path):
    cell = read_cell(layout, path)
    found = {name: boxes(layout, cell, name) for name in ("MIM", "Metal5", "TopMetal1")}
    for name, shapes in found.items():
        if len(shapes) != 1:
            raise LayoutError(f"{path}: expected one {name} shape, found {len(shapes)}")
    return Capacitor(cell, found["MIM"][0], found["Metal5"][0], found["TopMetal1"][0], cell.dbbox())
