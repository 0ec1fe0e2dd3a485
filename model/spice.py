# ============================================================================
# spice.py   ngspice runs of the model's characterisation decks
# ============================================================================
"""Runs a characterisation deck through ngspice in its own folder, with the
corner's header and cell netlist that signoff hands a command bench, and
reads back the "name = value" lines that the deck prints."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "cells" / "cdsadc_core.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FATAL = re.compile(r"^\s*error\b|\berror:|timestep too small|no such vector", re.I)

# A singular matrix on the way to an operating point is a warning only,
# since ngspice then steps gmin or the sources. A search that fails falls
# back to a transient operating point, which can leave latches and
# references away from their DC state, so that is refused instead.
FALLBACK = re.compile(r"transient op", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class SpiceError(Exception):
    pass


@dataclass
class Corner:
    """What signoff sets for one run of a command bench."""
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        needed = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                  "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in needed if not environment.get(name)]
        if missing:
            raise SpiceError(f"not run by signoff: {', '.join(missing)} not set")
        try:
            vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
        except ValueError as error:
            raise SpiceError(f"unreadable corner: {error}") from None
        corner = cls(environment["SIGNOFF_CORNER"], vdd, temp, Path(environment["SIGNOFF_HEADER"]),
                     Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SpiceError(f"{path}: no such file")
        return corner


def spiceinit(pdk_root=None):
    """Start-up lines: one thread, the kit's compiled device models."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (folder / name).is_file():
            raise SpiceError(f"{folder / name}: no such file")
        lines.append(f"osdi {folder / name}")
    return "\n".join(lines) + "\n"


def preamble(corner, options=None, core=False):
    """Include lines of a deck: the corner's header, its cells, and the core
    above them when the deck instantiates cdsadc_core. Options given here
    follow the header's, so they override it."""
    lines = [f".include {Path(corner.header).resolve()}", f".include {Path(corner.netlist).resolve()}"]
    if core:
        lines.append(f".include {CORE}")
    if options:
        lines.append(f".option {options}")
    return "\n".join(lines) + "\n"


def parse_figures(text):
    """Every "name = number" line of a run's output, the last one of a name
    winning, as ngspice's print and echo write them."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise SpiceError(f"unreadable figure line: {line.strip()}") from None
    return found


def run(deck, name, folder, needed=()):
    """Runs deck (its text, title line first) as folder/name/name.sp and
    returns its figures. Fails on an ngspice error, a non-zero exit or a
    needed figure that is missing or not finite."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck.replace("$ROOT", str(ROOT)))
    completed = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (folder / f"{name}.log").write_text(log)
    if completed.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {completed.returncode} (see {folder / name}.log)")
    check_log(name, log)
    figures = parse_figures(log)
    for figure in needed:
        value = figures.get(figure)
        if value is None:
            raise SpiceError(f"{name}: no figure {figure}")
        if value != value or abs(value) == float("inf"):
            raise SpiceError(f"{name}: figure {figure} is {value}")
    return figures



def check_log(name, log):
    """Fails on an ngspice error, a stopped transient or an operating point
    that fell back to a transient one."""
    fatal = [line for line in log.splitlines() if FATAL.search(line) and not line.startswith("Circuit:")]
    if fatal:
        raise SpiceError(f"{name}: {fatal[0].strip()}")
    if FALLBACK.search(log):
        raise SpiceError(f"{name}: the operating point failed and fell back to a transient one")
