# ==========================================================================
# macro_plan.py   macro bench schedule and ternary match reference
# ==========================================================================
"""The cycle-by-cycle plan of the macro bench, read from tests/cases, and the expected flags."""

import dataclasses
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATTERN = ROOT / "tests" / "cases" / "macro_pattern.txt"
SEARCHES = ROOT / "tests" / "cases" / "macro_searches.txt"

WORDS = 16
BITS = 16

# timing, ns
PERIOD = 5.0
HIGH = 2.5            # clk high phase
RESET_RELEASE = 2.5   # rst_n rises between reset and the first rising edge
HOLD = 0.8            # we, se, wa, wd, wc change this long after clk falls
EDGE = 0.05           # 0 to 100% edge of every bench input
SAMPLE = 4.8          # flags are read this long after the launching edge
SEARCH_KINDS = ("search", "energy", "refused_cal", "refused_we")


class CaseError(ValueError):
    """A case file that can't be read."""


@dataclasses.dataclass
class Cycle:
    """One clock cycle, launched by rising edge number index (edges at index x PERIOD)."""

    index: int
    we: int = 0
    address: int = 0
    data: int = 0
    care: int = 0
    se: int = 0
    key: int = 0
    key_care: int = 0
    kind: str = ""
    note: str = ""

    @property
    def edge(self):
        return self.index * PERIOD


def parse_trits(text, where):
    """'10x1...' with bit 15 first, to (value, care)."""
    if len(text) != BITS or set(text) - set("01x"):
        raise CaseError(f"{where}: {text!r} is not {BITS} trits of 0, 1 and x")
    value = care = 0
    for trit in text:
        value, care = value << 1 | (trit == "1"), care << 1 | (trit != "x")
    return value, care


def _lines(path):
    if not path.exists():
        raise CaseError(f"{path} is missing")
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if line.strip() and not line.lstrip().startswith("#"):
            yield f"{path.name}:{number}", line.split(None, 2)


def read_pattern(path=PATTERN):
    words = {}
    for where, fields in _lines(path):
        if len(fields) != 2 or not fields[0].isdigit() or not 0 <= int(fields[0]) < WORDS:
            raise CaseError(f"{where}: expected an address below {WORDS} and {BITS} trits")
        words[int(fields[0])] = parse_trits(fields[1], where)
    if sorted(words) != list(range(WORDS)):
        raise CaseError(f"{path.name}: every address 0 to {WORDS - 1} needs exactly one line")
    return [words[address] for address in range(WORDS)]


def read_searches(path=SEARCHES):
    searches = []
    for where, fields in _lines(path):
        if len(fields) < 2 or fields[0] not in SEARCH_KINDS:
            raise CaseError(f"{where}: expected a kind ({', '.join(SEARCH_KINDS)}) and {BITS} trits")
        key, key_care = parse_trits(fields[1], where)
        searches.append((fields[0], key, key_care, fields[2] if len(fields) > 2 else ""))
    for kind in ("refused_cal", "refused_we", "energy"):
        if sum(search[0] == kind for search in searches) != 1:
            raise CaseError(f"{path.name}: exactly one search of kind {kind} is needed")
    return searches


def matches(stored, key, key_care):
    """Ternary NOR match: a bit misses only where both the stored word and the key care and differ."""
    value, care = stored
    return (value ^ key) & care & key_care == 0


def expected_flags(cycle, pattern):
    """The flags that the cycle must leave: zero unless it is an accepted search."""
    if cycle.kind not in ("search", "energy"):
        return [0] * WORDS
    return [int(matches(word, cycle.key, cycle.key_care)) for word in pattern]


def schedule(pattern=None, searches=None):
    """Cycle 1 carries the search refused for calibration, cycles 2 to 17 the writes (the last with
    the search refused for we), then the accepted searches."""
    pattern = read_pattern() if pattern is None else pattern
    searches = read_searches() if searches is None else searches
    cycles = []
    refused_cal = next(search for search in searches if search[0] == "refused_cal")
    refused_we = next(search for search in searches if search[0] == "refused_we")
    accepted = [search for search in searches if search[0] in ("search", "energy")]

    kind, key, key_care, note = refused_cal
    cycles.append(Cycle(1, se=1, key=key, key_care=key_care, kind=kind, note=note))
    for address, (value, care) in enumerate(pattern):
        cycles.append(Cycle(2 + address, we=1, address=address, data=value, care=care))
    kind, key, key_care, note = refused_we
    last = cycles[-1]
    last.se, last.key, last.key_care, last.kind, last.note = 1, key, key_care, kind, note
    for kind, key, key_care, note in accepted:
        cycles.append(Cycle(len(cycles) + 1, se=1, key=key, key_care=key_care, kind=kind, note=note))
    return cycles


def stop_time(cycles):
    return (cycles[-1].index + 1) * PERIOD
