import os
import re
import subprocess
from pathlib import Path

ROOT = Path.cwd()


class DeckError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set; run this bench through signoff")
    return Path(value)


def kit_cells(names):
    """The kit's standard cells that a deck places, copied from its SPICE library."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise DeckError(f"{library}: the kit's cell library is missing")
    text = library.read_text()
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise DeckError(f"{library}: no subcircuit {name}")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def expand(path):
    """A deck's lines with the project's own includes written out in place.

    d_cosim and ngspice's .include take $ROOT literally, so the project's path is put in.
    """
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT) + "/"):
            lines.extend(expand(Path(words[1])))
        else:
            lines.append(line)
    return lines


def compose(deck, run, includes, parameters=None):
    """The deck with the corner's header and the cells in front of its body.

    parameters replaces the deck's own .param line of each name given.
    """
    lines = expand(deck)
    title, body = lines[0], lines[1:]
    for name, value in (parameters or {}).items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=", re.IGNORECASE)
        found = [i for i, line in enumerate(body) if pattern.match(line)]
        if len(found) != 1:
            raise DeckError(f"{deck}: {len(found)} .param lines for {name}, one expected")
        body[found[0]] = f".param {name}={value}"
    text = [title, *[f".include {path}" for path in includes], *body]
    path = run / f"{deck.stem}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(deck, run):
    log = run / f"{deck.stem}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=out, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", text, re.MULTILINE):
        raise DeckError(f"{log}: ngspice failed (exit {status})")
    return log
