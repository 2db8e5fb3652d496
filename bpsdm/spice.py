import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def corner_environment():
    names = dict(header="SIGNOFF_HEADER", netlist="SIGNOFF_NETLIST", folder="SIGNOFF_DIR", corner="SIGNOFF_CORNER",
                 temp="SIGNOFF_TEMP", vdd="SIGNOFF_VDD")
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise SpiceError(f"not set: {', '.join(missing)}")
    found = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("header", "netlist", "folder"):
        if not Path(found[key]).exists():
            raise SpiceError(f"{names[key]} names {found[key]}, which does not exist")
    found["temp"] = float(found["temp"])
    found["vdd"] = float(found["vdd"])
    return found


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise SpiceError(f"kit standard cells not found at {path}")
    return path


# A bench deck with its title, the corner's header and netlist, and its own includes of files above
# the leaf cells made absolute. ngspice keeps the first definition of a subcircuit, so the kit's
# standard cells come last and only fill in the cells that the netlist lacks.
def compose(deck_text, header, netlist, title=None):
    lines = deck_text.splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+\.\./cells/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            line = f".include {ROOT / 'cells' / match.group(1)}"
        body.append(line)
    heading = [title or lines[0], f".include {header}", f".include {netlist}", f".include {kit_cells()}"]
    return "\n".join(heading + body) + "\n"


def run(deck_text, folder, name, limit_lines=40):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-limit_lines:])
        raise SpiceError(f"ngspice stopped with status {result.returncode} on {deck}\n{tail}")
    fatal = [line for line in text.splitlines() if re.search(r"timestep too small|simulation\(s\) aborted",
                                                            line, re.IGNORECASE)]
    if fatal:
        raise SpiceError(f"{deck}: {fatal[0].strip()}")
    return text


def figures(text, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if name in found:
            raise SpiceError(f"{where}: {name} is printed twice")
        if not math.isfinite(number):
            raise SpiceError(f"{where}: {name} = {value} is not finite")
        found[name] = number
    return found


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{where}: no figure {', '.join(missing)}")
    return [found[name] for name in names]
