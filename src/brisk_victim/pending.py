import csv
import json
import math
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


def xtalk_rows(rows):
    """Crosstalk rows xtalk:KIT/CORNER/CELL/KIND/... with their key's fields, whose fields after the kind are the
    table's key columns (delta_delay: pin, output, sense, side, input edge, direction, victim and aggressor
    transition, net; glitch_peak and glitch_width: output, side, net)."""
    found = []
    for row in rows:
        if row.name != "xtalk":
            continue
        parts = row.key[len("xtalk:"):].split("/")
        fields = XTALK_FIELDS.get(parts[3]) if len(parts) > 3 else None
        if ":" in row.key[len("xtalk:"):] or fields is None or len(parts) != 4 + fields or not all(parts):
            raise PendingError(f"{row.source}:{row.line}: crosstalk row {row.key} is not "
                               f"xtalk:KIT/CORNER/CELL/KIND followed by the table's key columns")
        found.append((row, parts))
    return found


def xtalk_left_out(rows, kit_name, corner_name):
    """Keys of the crosstalk tables that the writer leaves out."""
    return {row.key for row, parts in xtalk_rows(rows) if parts[0] == kit_name and parts[1] == corner_name}


XTALK_FIELDS = {"delta_delay": 9, "glitch_peak": 3, "glitch_width": 3}
# a table that passes its held-out gate but misses at a committed playback point is left out by a row whose reason
# starts so, because the study itself never sees the bench's runs
PLAYBACK_MISS = "misses at playback"

# the playback bench writes the worst of each left-out table it played back to this file in its own sign-off folder
PLAYED_BACK = "left-out.csv"
PLAYED_COLUMNS = ["key", "kind", "points", "worst_ratio"]


def played_back(folder):
    """Worst played-back error over the bound per left-out table key, from every playback bench's file under a
    sign-off folder (build/signoff/NAME/spec/BENCH/CORNER/)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PendingError(f"{folder}: no sign-off folder")
    found = {}
    for path in sorted(folder.glob(f"spec/*/*/{PLAYED_BACK}")):
        records = list(csv.reader(path.read_text().splitlines()))
        if not records or records[0] != PLAYED_COLUMNS:
            raise PendingError(f"{path}: the header is not {','.join(PLAYED_COLUMNS)}")
        for number, record in enumerate(records[1:], 2):
            where = f"{path}:{number}"
            if len(record) != len(PLAYED_COLUMNS):
                raise PendingError(f"{where}: {len(record)} fields where the header has {len(PLAYED_COLUMNS)}")
            key, kind, points, ratio = record
            try:
                points, ratio = int(points), float(ratio)
            except ValueError:
                raise PendingError(f"{where}: garbled figure of {key}") from None
            if points < 1 or not math.isfinite(ratio) or ratio < 0.0 or kind not in ("delta_delay", "glitch_peak") \
                    or not key.startswith("xtalk:") or key.split("/")[3:4] != [kind]:
                raise PendingError(f"{where}: garbled figure of {key}")
            if key in found:
                raise PendingError(f"{where}: {key} was played back twice, also at {found[key][1]}")
            found[key] = (ratio, where)
    return found


def held_out_verdict(path, key):
    """Whether a table passed its held-out gate, and its worst held-out error over the bound, from the results of a
    crosstalk build."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no crosstalk results")
    try:
        verdict = json.loads(path.read_text())["verdicts"][key]
    except json.JSONDecodeError:
        raise PendingError(f"{path}: garbled crosstalk results") from None
    except (KeyError, TypeError):
        raise PendingError(f"{path}: no verdict of {key}") from None
    try:
        passed, problems, worst = verdict["passed"], verdict["problems"], verdict["worst"]
        ratio = None if worst is None else float(worst["ratio"])
    except (KeyError, TypeError, ValueError):
        raise PendingError(f"{path}: garbled verdict of {key}") from None
    if not isinstance(passed, bool) or not isinstance(problems, list) \
            or (ratio is not None and not math.isfinite(ratio)) \
            or passed != (not problems and ratio is not None and ratio <= 1.0):
        raise PendingError(f"{path}: garbled verdict of {key}")
    return passed, ratio


def stale_xtalk(rows, scope, results, signoff):
    """Lines to print and failures for the crosstalk rows. A row fails once its table is within its bound, at
    playback for a row that names a miss at playback and at its held-out gate for any other, and when that figure is
    garbled or missing. scope gives each kit's victims and those the build took, results(kit, corner, cell) the
    path of a victim's crosstalk results, and signoff the sign-off folder of the same build."""
    lines, failures, figures = [], [], None
    for row, parts in xtalk_rows(rows):
        kit_name, corner_name, cell = parts[:3]
        victims, built = scope[kit_name]
        if cell not in victims:
            failures.append(f"{row.key}: {cell} is not a crosstalk victim of {kit_name}, so no build checks its row")
            continue
        if cell not in built:
            lines.append(f"not checked by this sample: {row.key}")
            continue
        try:
            if row.reason.startswith(PLAYBACK_MISS):
                figures = played_back(signoff) if figures is None else figures
                if row.key not in figures:
                    raise PendingError(f"no played-back figure in {signoff}")
                ratio, where = figures[row.key]
                if ratio <= 1.0:
                    failures.append(f"{row.key}: played back at {ratio:.3g} of its bound ({where}); remove its row")
                else:
                    lines.append(f"misses at playback by {ratio:.3g} times its bound: {row.key}")
            else:
                passed, ratio = held_out_verdict(results(kit_name, corner_name, cell), row.key)
                if passed:
                    failures.append(f"{row.key}: its gate passed at every held-out point and judged node, worst "
                                    f"{ratio:.3g}; remove its row")
                elif ratio is None:
                    lines.append(f"misses its gate with no figure: {row.key}")
                else:
                    lines.append(f"misses its gate by {ratio:.3g} times its bound: {row.key}")
        except PendingError as error:
            failures.append(f"{row.key}: {error}")
    return lines, failures
