# ==========================================================================
# simulate.py   ngspice runs of the model's block decks
# ==========================================================================

import math
import os
import re
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
BENCHES = PROJECT / "benches"
sys.path.insert(0, str(PROJECT / "characterizer"))

import ngspice_runner  # noqa: E402
from ngspice_runner import VALUE_LINE, ParseError, SimulationError, parse_values  # noqa: E402,F401

END_MARKER = "model_deck_done"

OSDI = ("libs.tech/ngspice/osdi/psp103.osdi", "libs.tech/ngspice/osdi/r3_cmc.osdi")

ERROR_PATTERN = re.compile(
    r"\berror\b|\bfatal\b|failed|aborted|too small|singular|no such vector"
    r"|unknown subckt|could not find|can't find|cannot|not converge",
    re.IGNORECASE,
)


# --------------------------------------------------------------------------
# corner set-up from signoff
# --------------------------------------------------------------------------

class Corner:
    """The corner's model lines and cells, as signoff hands them to a command bench."""

    def __init__(self, header, netlist, folder, name="", vdd=None, temperature=None):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.name = name
        self.vdd = vdd
        self.temperature = temperature
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        vdd = os.environ.get("SIGNOFF_VDD")
        temperature = os.environ.get("SIGNOFF_TEMP")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   os.environ["SIGNOFF_DIR"], os.environ.get("SIGNOFF_CORNER", ""),
                   float(vdd) if vdd else None, float(temperature) if temperature else None)

    def mismatch_header(self):
        """The corner's header with the MOS and resistor libraries in their mismatch sections."""
        text = self.header.read_text()
        changed, count = re.subn(r"(cornerMOSlv\.lib\s+mos_[a-z]+)\s*$", r"\1_mismatch", text,
                                 flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"{self.header}: no single cornerMOSlv.lib line to switch to mismatch")
        changed = re.sub(r"(cornerRES\.lib\s+res_[a-z]+)\s*$", r"\1_mismatch", changed,
                         flags=re.MULTILINE)
        path = self.folder / "header_mismatch.spice"
        path.write_text(changed)
        return path


# --------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------

def compose(template, corner, mismatch=False, stdcells=False, params=None):
    """Title of the bench deck, then the corner's models, cells and parameters, then its body."""
    lines = (BENCHES / template).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise SimulationError(f"{template} has no title line")
    header = corner.mismatch_header() if mismatch else corner.header
    includes = [f".include {header}", f".include {corner.netlist}"]
    if stdcells:
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        includes.append(f".include {root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    includes += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([lines[0], *includes, *lines[1:]]) + "\n"


def spiceinit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {root / path}" for path in OSDI]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# log checks
# --------------------------------------------------------------------------

def check_log(log, returncode=0):
    """Raise unless ngspice exited cleanly, reported nothing wrong and reached the model's marker."""
    ngspice_runner.check_log(log, returncode, END_MARKER, ERROR_PATTERN)


def parse_table(text, columns):
    """Rows of whitespace-separated numbers, as ngspice's wrdata writes them."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ParseError(f"line {number}: {len(fields)} fields, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ParseError(f"line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ParseError(f"line {number}: value not finite")
        rows.append(row)
    if not rows:
        raise ParseError("table is empty")
    return rows


# --------------------------------------------------------------------------
# runs
# --------------------------------------------------------------------------

class _Models:
    """What the characterizer's runner asks of a kit: the .spiceinit lines."""

    def spiceinit(self):
        return spiceinit()


def run_deck(deck, folder, timeout=900):
    """Run one deck with `ngspice -b` in its own folder and return the checked log."""
    try:
        return ngspice_runner.run_deck(deck, folder, _Models(), timeout, ERROR_PATTERN, END_MARKER)
    except SimulationError as error:
        raise SimulationError(f"{Path(folder).name}: {error}") from None


def run_and_parse(template, corner, names, mismatch=False, stdcells=False, params=None,
                  timeout=900):
    folder = corner.folder / Path(template).stem
    log = run_deck(compose(template, corner, mismatch, stdcells, params), folder, timeout)
    try:
        return parse_values(log, names)
    except ParseError as error:
        raise ParseError(f"{folder.name}: {error}") from None
