"""ngspice runs"""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import UmdrilError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "umdril.limits.toml"
CONFIG = ROOT / "signoff" / "umdril.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|(\w+)\s*=\s*failed\s*$)", re.I)
ERROR = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (?:few|many) parameters for subcircuit|could not find a valid modelname")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Signoff:
    """What signoff gives a command bench in its environment."""
    netlist: str
    header: str
    folder: str
    vdd: float
    seed: int
    corner: str


def signoff_environment(needed=("NETLIST", "HEADER", "DIR", "VDD")):
    """The bench's netlist, header, run folder, supply, seed and corner from the $SIGNOFF_ variables. A needed one
    that is unset, or a supply that is no number, fails."""
    environment = {key: os.environ.get(f"SIGNOFF_{key}", "") for key in ("NETLIST", "HEADER", "DIR", "VDD", "SEED", "CORNER")}
    missing = [f"$SIGNOFF_{key}" for key in needed if not environment[key]]
    if missing:
        raise UmdrilError(f"not under signoff ({', '.join(missing)} unset): give --netlist, --corner and --folder")
    try:
        vdd = float(environment["VDD"])
    except ValueError:
        raise UmdrilError(f"$SIGNOFF_VDD is {environment['VDD']!r}, not a number") from None
    seed = int(environment["SEED"]) if environment["SEED"].strip().isdigit() else 1
    return Signoff(environment["NETLIST"], environment["HEADER"], environment["DIR"], vdd, seed, environment["CORNER"])


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: list
    body: list


def subcircuits(path):
    """{name in lower case: Subcircuit} of every .subckt in a netlist, with continued port lines joined and the
    parameters left out of the ports. A missing file, a nameless .subckt or one with no .ends fails."""
    path = Path(path)
    if not path.is_file():
        raise UmdrilError(f"{path}: no such netlist")
    lines = path.read_text(errors="replace").splitlines()
    found, number = {}, 0
    while number < len(lines):
        words = lines[number].split()
        number += 1
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise UmdrilError(f"{path}: a .subckt line with no name")
        name, ports = words[1], words[2:]
        while number < len(lines) and lines[number].startswith("+"):
            ports += lines[number][1:].split()
            number += 1
        body = []
        while number < len(lines) and (not lines[number].split() or lines[number].split()[0].lower() != ".ends"):
            body.append(lines[number])
            number += 1
        if number == len(lines):
            raise UmdrilError(f"{path}: .subckt {name} has no .ends")
        found[name.lower()] = Subcircuit(name, [port for port in ports if "=" not in port], body)
    return found


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise UmdrilError(f"PDK_ROOT ({root or 'unset'}) has no {MODELS}")
    return Path(root)


def corners(path=LIMITS):
    """The corners of the specification, in its order."""
    path = Path(path)
    if not path.is_file():
        raise UmdrilError(f"{path}: no specification to take the corners from")
    found = []
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise UmdrilError(f"{path}: a [[corner]] lacks name, process, vdd or temp ({error})") from None
    if not found:
        raise UmdrilError(f"{path}: no [[corner]]")
    return found


def liberty_corners(config=CONFIG, path=LIMITS):
    """The corners of the specification that the sign-off configuration gives a Liberty file, in the
    specification's order. A corner of the specification with no lib there is not characterised yet."""
    config = Path(config)
    if not config.is_file():
        raise UmdrilError(f"{config}: no sign-off configuration to take the Liberty corners from")
    try:
        entries = tomllib.loads(config.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise UmdrilError(f"{config}: not valid TOML ({error})") from None
    named = {entry.get("name") for entry in entries if entry.get("lib")}
    known = corners(path)
    unknown = named - {each.name for each in known}
    if unknown:
        raise UmdrilError(f"{config}: Liberty for corners that the specification does not name: {', '.join(sorted(map(str, unknown)))}")
    found = [each for each in known if each.name in named]
    if not found:
        raise UmdrilError(f"{config}: no [[corner]] with a lib")
    return found


def corner(name, path=LIMITS):
    for each in corners(path):
        if each.name == name:
            return each
    raise UmdrilError(f"{path}: no corner {name!r}")


def header(at):
    """Model, temperature and supply lines of a corner, as signoff writes them for its own runs."""
    models = pdk_root() / MODELS
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{at.process}",
        f".temp {at.temp:g}",
        f".param vdd={at.vdd:g}",
    ]) + "\n"


def prepare(folder):
    """Write the folder's .spiceinit (kit device models, one thread) and return the environment for ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((pdk_root() / OSDI).glob("*.osdi"))
    if not osdi:
        raise UmdrilError(f"{pdk_root() / OSDI}: no compiled device models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi '{path}'" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}


def run(deck, folder, name="run"):
    """Run one deck in its own folder and return its log. Any ngspice error or failed measure raises."""
    folder = Path(folder)
    environment = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise UmdrilError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = errors(text)
    if done.returncode != 0:
        problems.append(f"exit code {done.returncode}")
    if problems:
        raise UmdrilError(f"ngspice failed on {path}: {'; '.join(problems[:3])}; see {log}")
    return text


def errors(text):
    """Lines of a log that make a run worthless, failed measures among them."""
    found = []
    for line in text.splitlines():
        failed = FAILED.match(line)
        if failed:
            found.append(f"measure {next(filter(None, failed.groups()))} failed")
        elif ERROR.search(line):
            found.append(line.strip()[:200])
    return found


def values(text, names=None):
    """{name in lower case: value} of the 'name = number' lines of a log. A name asked for and not found raises."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    for key, number in found.items():
        if not math.isfinite(number):
            raise UmdrilError(f"ngspice printed {key} = {number}")
    if names is not None:
        missing = [key for key in names if key.lower() not in found]
        if missing:
            shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
            raise UmdrilError(f"ngspice printed no value for {shown}")
    return found
