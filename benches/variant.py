"""Sign-off runs on a copy of the configuration with a few settings changed, for the studies in benches/."""

import json
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from truslew import kit, spice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ota.toml"

HEADER = re.compile(r"^\s*\[")
KEY = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

TABLES = ("library", "cell")


class StudyError(RuntimeError):
    pass


# configuration

@dataclass
class Config:
    path: Path
    text: str
    settings: dict
    corners: list

    @property
    def name(self):
        return self.settings.get("name", self.path.stem)


def _read_toml(path):
    try:
        text = path.read_text()
        return text, tomllib.loads(text)
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def load_config(path):
    """A configuration, its path given from the root, with the corners of its include."""
    path = ROOT / path
    text, settings = _read_toml(path)
    corners = list(settings.get("corner", []))
    if "include" in settings:
        corners += _read_toml(ROOT / settings["include"])[1].get("corner", [])
    return Config(path, text, settings, corners)


def number(text):
    """A SPICE value with its scale suffix; ValueError if it is not one."""
    return spice.value(text)


def from_root(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _toml_value(text):
    try:
        return tomllib.loads(f"value = {text}")["value"]
    except tomllib.TOMLDecodeError:
        return None


def _keys(lines, start, end):
    return {found.group(1): index for index in range(start, end) if (found := KEY.match(lines[index]))}


def _table(lines, headers, table, entry):
    """Header line and key lines of [table], or of the [[table]] whose name is entry."""
    header = f"[[{table}]]" if entry is not None else f"[{table}]"
    found = []
    for start, end in zip(headers, headers[1:]):
        if lines[start].split("#")[0].strip() != header:
            continue
        keys = _keys(lines, start + 1, end)
        if entry is None or ("name" in keys and _toml_value(KEY.match(lines[keys["name"]]).group(2)) == entry):
            found.append((start, keys))
    where = header if entry is None else f"{header} {entry}"
    if len(found) != 1:
        raise StudyError(f"the configuration has {len(found)} tables {where}, expected one")
    return found[0]


def variant_config(text, name, table=None, entry=None, keys=None, bench=None):
    """The configuration's text under another design name, with keys of one table set and one bench added.

    table is "library" or "cell", and entry picks a [[cell]] by its name. bench holds the keys of a
    [[bench]] table that is added at the end.
    """
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if HEADER.match(line)] + [len(lines)]

    # keys of the table
    if keys:
        if table not in TABLES:
            raise StudyError(f"a variant cannot change the table [{table}]")
        start, present = _table(lines, headers, table, entry)
        added = []
        for key, value in keys.items():
            line = f"{key} = {json.dumps(value)}"
            if key in present:
                lines[present[key]] = line
            else:
                added.append(line)
        after = present["name"] if entry is not None else start
        lines[after + 1:after + 1] = added

    # the added bench
    if bench:
        if "name" not in bench:
            raise StudyError("an added [[bench]] needs a name")
        if any(other.get("name") == bench["name"] for other in tomllib.loads(text).get("bench", [])):
            raise StudyError(f"the configuration has a bench {bench['name']} already")
        lines += ["", "[[bench]]"] + [f"{key} = {json.dumps(value)}" for key, value in bench.items()]

    # the design's name
    top = [index for index in range(headers[0]) if (found := KEY.match(lines[index])) and found.group(1) == "name"]
    if top:
        lines[top[0]] = f"name = {json.dumps(name)}"
    else:
        lines.insert(0, f"name = {json.dumps(name)}")
    changed = "\n".join(lines) + "\n"

    # The edit is made on the text so that comments and order survive, and checked on the parse.
    try:
        parsed = tomllib.loads(changed)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"the changed configuration does not parse: {error}") from None
    wanted = [parsed.get("name") == name]
    if keys:
        if entry is None:
            found = parsed.get(table, {})
        else:
            found = next((item for item in parsed.get(table, []) if item.get("name") == entry), {})
        wanted += [found.get(key) == value for key, value in keys.items()]
    if bench:
        wanted.append(bench in parsed.get("bench", []))
    if not all(wanted):
        raise StudyError(f"could not make the variant {name} of the configuration")
    return changed


def write_variant(config, path, name, table=None, entry=None, keys=None, bench=None):
    """A variant of the configuration written to path. Paths in it are read from the root, as signoff runs there.

    name must differ from the configuration's own, because signoff empties build/signoff/NAME.sim.BENCH
    before a run, and the team's runs of the same bench live there.
    """
    if name == config.name:
        raise StudyError(f"a variant needs a design name of its own, not {name}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(variant_config(config.text, name, table, entry, keys, bench))

    # signoff reads the variant itself, so a misspelt key fails before any run
    done, last = signoff(["validate", from_root(path)], path.with_suffix(".validate.log"))
    if done.returncode != 0:
        raise StudyError(f"signoff refuses the variant {from_root(path)}: {last}")
    return path


# sign-off runs

def read_figures(output, bench, corner, names=None):
    """Figures of the line 'BENCH CORNER: name=value, ...' that signoff sim prints, every one or those named."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise StudyError(f"signoff printed {len(lines)} lines for {bench} at {corner}, expected one")
    rest = lines[0][len(prefix):].strip()
    printed = {}
    for item in rest.split(","):
        key, equals, value = item.strip().partition("=")
        if not equals or not re.fullmatch(r"\w+", key):
            raise StudyError(f"signoff gave no figures: {rest}")
        printed[key] = value

    # signoff prints name=none for a figure that was not measured
    figures = {}
    for name in printed if names is None else names:
        if name not in printed:
            raise StudyError(f"{bench} printed no {name} at {corner}")
        if not NUMBER.fullmatch(printed[name]):
            raise StudyError(f"{bench} printed {name}={printed[name]} at {corner}")
        figures[name] = float(printed[name])
    return figures


def signoff(arguments, log):
    """One signoff command run from the root, with its output kept in the log, and its last line."""
    command = ["signoff", *arguments]
    environment = dict(os.environ)
    environment.setdefault("PDK", kit.NAME)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise StudyError(f"{command[0]}: {error.strerror}") from None
    Path(log).write_text(done.stdout + done.stderr)
    lines = (done.stdout + done.stderr).strip().splitlines()
    return done, lines[-1] if lines else "no output"


def simulate(config, bench, corner, log, names=None, schematic=False):
    """The figures of one bench at one corner, every one printed or those named."""
    arguments = ["sim", from_root(config), bench, "--corner", corner] + ["--schematic"] * schematic
    done, last = signoff(arguments, log)

    # A missed row exits 1 and still prints its figures. A refused netlist also exits 1, but prints none.
    if done.returncode not in (0, 1):
        raise StudyError(f"signoff {' '.join(arguments)} exited {done.returncode}: {last}")
    try:
        return read_figures(done.stdout, bench, corner, names)
    except StudyError as error:
        raise StudyError(f"{error} (see {from_root(log)})") from None


def run_study(parser, run, argv=None):
    """Parse the command line and run. A StudyError ends the script with one line on stderr and exit code 1."""
    args = parser.parse_args(argv)
    try:
        run(args)
    except StudyError as error:
        print(f"{Path(parser.prog).name}: {error}", file=sys.stderr)
        return 1
    return 0
