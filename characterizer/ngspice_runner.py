# ==========================================================================
# ngspice_runner.py   kit paths, batch runs and log parsing
# ==========================================================================

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path


class SimulationError(RuntimeError):
    pass


class ParseError(ValueError):
    pass


class UnknownKitError(ValueError):
    pass


# --------------------------------------------------------------------------
# kits
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    mos_library: Path
    cap_library: Path
    osdi: tuple
    nmos: str
    pmos: str
    mim: str

    def spiceinit(self):
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {path}" for path in self.osdi]
        return "\n".join(lines) + "\n"


KITS = {
    "ihp-sg13g2": {
        "mos_library": "libs.tech/ngspice/models/cornerMOSlv.lib",
        "cap_library": "libs.tech/ngspice/models/cornerCAP.lib",
        "osdi":        ("libs.tech/ngspice/osdi/psp103.osdi",
                        "libs.tech/ngspice/osdi/r3_cmc.osdi"),
        "nmos":        "sg13_lv_nmos",
        "pmos":        "sg13_lv_pmos",
        "mim":         "cap_cmim",
    },
}


def kit_models(name, pdk_root=None):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise UnknownKitError(f"unknown kit {name!r} (known: {known})")
    entry = KITS[name]
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    kit = Kit(
        name=name,
        root=root,
        mos_library=root / entry["mos_library"],
        cap_library=root / entry["cap_library"],
        osdi=tuple(root / path for path in entry["osdi"]),
        nmos=entry["nmos"],
        pmos=entry["pmos"],
        mim=entry["mim"],
    )
    for path in (kit.mos_library, kit.cap_library, *kit.osdi):
        if not path.is_file():
            raise FileNotFoundError(f"kit {name}: missing {path}")
    return kit


# --------------------------------------------------------------------------
# log checks
# --------------------------------------------------------------------------

DONE_MARKER = "characterizer_done"

ERROR_PATTERN = re.compile(
    r"\berror\b|\bfatal\b|failed|aborted|too small|singular|no such vector"
    r"|unknown subckt|could not find|can't find|cannot",
    re.IGNORECASE,
)

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


def check_log(log, returncode=0, marker=DONE_MARKER, pattern=ERROR_PATTERN):
    """Raise unless ngspice exited cleanly, reported nothing wrong and reached the marker."""
    complaints = [line.strip() for line in log.splitlines() if pattern.search(line)]
    if returncode != 0:
        detail = complaints[0] if complaints else "no error line in the log"
        raise SimulationError(f"ngspice exited with status {returncode}: {detail}")
    if complaints:
        raise SimulationError(f"ngspice reported: {complaints[0]}")
    if not any(line.strip() == marker for line in log.splitlines()):
        raise SimulationError("ngspice log ends before the end marker (truncated or aborted run)")


def parse_values(log, names):
    """Read `name = number` lines for every wanted name; all must be there exactly once."""
    wanted = set(names)
    values = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.group(1), match.group(2)
        if name in values:
            raise ParseError(f"{name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ParseError(f"{name}: cannot read {text!r} as a number") from None
        if not math.isfinite(value):
            raise ParseError(f"{name}: value {text!r} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise ParseError(f"{len(missing)} value(s) missing from the log: {shown}")
    return values


# --------------------------------------------------------------------------
# runs
# --------------------------------------------------------------------------

def run_deck(deck, folder, kit, timeout=600, pattern=ERROR_PATTERN, marker=DONE_MARKER):
    """Run one deck with `ngspice -b` in its own folder and return the checked log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    (folder / "deck.cir").write_text(deck)

    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.cir"],
            cwd=folder, capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s in {folder}") from None

    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    check_log(log, result.returncode, marker, pattern)
    return log


def run_and_parse(deck, folder, kit, names, timeout=600):
    return parse_values(run_deck(deck, folder, kit, timeout), names)


def simulator_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    raise SimulationError("ngspice -v printed no version")
