import re
from dataclasses import dataclass
from pathlib import Path

from .kit import ROOT

PENDING = ROOT / "signoff" / "pending"
PROJECT_NAMES = ("release1", "release2", "omit", "xtalk")
ACCURACY_CHECKS = ("reference", "arcs", "spec")
ACCURACY_WORDS = re.compile(r"median|unseen|playback|paths?\b|delta_delay|glitch_peak", re.IGNORECASE)
MEASURED = re.compile(r"\d(\.\d+)?\s*(%|ps|mV|fF)")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int
    source: str = "signoff/pending"

    @property
    def name(self):
        return self.key.split(":", 1)[0]

    @property
    def check(self):
        parts = self.key.split(":")
        return parts[1] if len(parts) > 1 else ""

    @property
    def item(self):
        parts = self.key.split(":", 2)
        return parts[2] if len(parts) > 2 else ""


def read(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: the pending list is missing")
    rows = []
    seen = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        key, reason = words[0], (words[1].strip() if len(words) > 1 else "")
        if ":" not in key:
            raise PendingError(f"{path}:{number}: key {key!r} has no NAME:CHECK form")
        if len(reason.split()) < 3:
            raise PendingError(f"{path}:{number}: {key} needs a reason of three words or more")
        if key in seen:
            raise PendingError(f"{path}:{number}: {key} stands twice")
        seen.add(key)
        rows.append(Row(key, reason, number, str(path)))
    return rows


def accuracy_rows(rows):
    """Rows that would excuse an accuracy gate: never allowed on the list."""
    found = []
    for row in rows:
        if row.name not in PROJECT_NAMES and row.check in ACCURACY_CHECKS:
            found.append(row)
        elif row.name in ("release1", "release2") and ACCURACY_WORDS.search(row.key) \
                and not row.reason.lower().startswith(("not built", "tool:")):
            found.append(row)
    return found


def problems(rows, path=PENDING):
    messages = [f"{path}:{row.line}: {row.key} is an accuracy gate and can't stand on the pending list"
                for row in accuracy_rows(rows)]
    for row in rows:
        if row.name in ("release1", "release2") and not row.reason.lower().startswith(("not built", "tool:")):
            messages.append(f"{path}:{row.line}: {row.key}: a release row says 'not built' or 'tool:' first")
        if row.name in ("omit", "xtalk") or (row.check == "liberty" and row.item.endswith("/present")):
            if not MEASURED.search(row.reason):
                messages.append(f"{path}:{row.line}: {row.key}: a part left out names its measured error")
    return messages


def left_out(rows, kit_name, corner_name):
    """Cells and timing groups that the writer leaves out, by the pending list's own rows."""
    cells, groups = set(), set()
    for row in rows:
        if row.name == kit_name and row.check == "liberty":
            parts = row.item.split("/")
            if len(parts) == 3 and parts[1] == corner_name and parts[2] == "present":
                cells.add(parts[0])
        elif row.name == "omit":
            parts = row.check.split("/") if row.check else []
            if len(parts) != 6:
                raise PendingError(f"{row.source}:{row.line}: omit row {row.key} is not "
                                   f"omit:KIT/CORNER/CELL/PIN/OUTPUT/SENSE")
            if parts[0] == kit_name and parts[1] == corner_name:
                groups.add(tuple(parts[2:]))
    return cells, groups


def group_key(kit_name, corner_name, cell, pin, output, sense):
    return f"omit:{kit_name}/{corner_name}/{cell}/{pin}/{output}/{sense}"


def xtalk_left_out(rows, kit_name, corner_name):
    """Keys of the crosstalk tables that the writer leaves out, from rows xtalk:KIT/CORNER/CELL/KIND/... whose fields
    after the kind are the table's key columns (delta_delay: pin, output, sense, side, input edge, direction, victim
    and aggressor transition, net; glitch_peak and glitch_width: output, side, net)."""
    found = set()
    for row in rows:
        if row.name != "xtalk":
            continue
        parts = row.key[len("xtalk:"):].split("/")
        fields = XTALK_FIELDS.get(parts[3]) if len(parts) > 3 else None
        if ":" in row.key[len("xtalk:"):] or fields is None or len(parts) != 4 + fields or not all(parts):
            raise PendingError(f"{row.source}:{row.line}: crosstalk row {row.key} is not "
                               f"xtalk:KIT/CORNER/CELL/KIND followed by the table's key columns")
        if parts[0] == kit_name and parts[1] == corner_name:
            found.add(row.key)
    return found


XTALK_FIELDS = {"delta_delay": 9, "glitch_peak": 3, "glitch_width": 3}
# a table that passes its held-out gate but misses at a committed playback point is left out by a row whose reason
# starts so, because the study itself never sees the bench's runs
PLAYBACK_MISS = "misses at playback"
