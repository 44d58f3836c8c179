"""xschem in batch: the one runner that turns a schematic into a SPICE netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from truslew import kit

TIMEOUT_S = 60

# xschem exits 0 after a missing symbol and reports it only in its log and as a comment in the netlist
LOG_TROUBLE = re.compile(r"error|warning|not found|unable|missing", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def netlist(schematic, folder, subckt=False, library=()):
    """Netlist a schematic with xschem in its own run folder and return the netlist's path.

    With subckt the top level is written as a .subckt, as for a cell. Folders in
    library are searched for symbols after the kit's.
    """
    program = shutil.which("xschem")
    if program is None:
        raise NetlistError("xschem is not on PATH")
    try:
        rcfile = kit.tech_file("xschem", "xschemrc")
    except kit.KitError as error:
        raise NetlistError(str(error)) from None
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise NetlistError(f"{schematic}: not found")
    for path in library:
        if not Path(path).is_dir():
            raise NetlistError(f"{path}: symbol folder not found")

    folder = Path(folder).resolve()
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    output = folder / "netlist"
    output.mkdir(parents=True, exist_ok=True)
    result_path = output / f"{schematic.stem}.spice"
    result_path.unlink(missing_ok=True)

    # undo kept in memory, so that parallel runs share no undo files
    setup = f"set undo_type memory; set top_is_subckt {int(subckt)}"
    command = [program, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", setup]
    command += ["--netlist_path", str(output), "--netlist_filename", result_path.name, str(schematic)]

    # The kit's xschemrc reads PWD and XSCHEM_USER_LIBRARY_PATH, so both are set along with a private HOME.
    environment = dict(os.environ, HOME=str(home), PDK=kit.NAME, PWD=str(folder))
    environment["XSCHEM_USER_LIBRARY_PATH"] = ":".join(str(Path(path).resolve()) for path in library)
    try:
        result = subprocess.run(
            command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT_S
        )
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem took longer than {TIMEOUT_S} s on {schematic}") from None
    log = result.stdout + result.stderr
    (folder / "xschem.log").write_text(log)
    if result.returncode:
        raise NetlistError(f"xschem exited with {result.returncode} on {schematic}:\n{log}")
    trouble = [line for line in log.splitlines() if LOG_TROUBLE.search(line)]
    if trouble:
        raise NetlistError(f"xschem reports on {schematic}:\n" + "\n".join(trouble))
    if not result_path.is_file():
        raise NetlistError(f"xschem wrote no {result_path.name} for {schematic}")
    text = result_path.read_text()
    missing = [line for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise NetlistError(f"{result_path}: " + "\n".join(missing))
    if not any(line.strip() and not line.startswith("*") for line in text.splitlines()):
        raise NetlistError(f"{result_path}: no instance or command")
    return result_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m truslew.schematic")
    parser.add_argument("schematic")
    parser.add_argument("--out", required=True, help="the netlist to write")
    parser.add_argument("--symbols", action="append", default=[], help="a folder of own symbols")
    parser.add_argument("--subckt", action="store_true", help="write the top level as a .subckt")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        written = netlist(args.schematic, out.parent / "run" / out.stem, args.subckt, args.symbols)
    except (NetlistError, OSError) as error:
        print(f"truslew schematic: {error}", file=sys.stderr)
        return 1
    shutil.copy(written, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
