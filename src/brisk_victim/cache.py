import hashlib
import re
import subprocess
from pathlib import Path

from .netlist import write_atomic
from .waveform import parse_measures

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)
OSDI = re.compile(r"^\s*osdi\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)


class CacheError(Exception):
    pass


def direct_includes(text, folder, source):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = INCLUDE.match(line)
        if not match:
            continue
        if match.group(1).lower() == "lib" and len(line.split()) < 3:
            continue
        path = (Path(folder) / match.group(2).strip("\"'")).resolve()
        if not path.is_file():
            raise CacheError(f"{source}:{number}: included file {path} not found")
        found.append(path)
    return found


def included_files(text, base, children=None):
    """Every file the deck text reads through .include and .lib, nested includes followed, in order."""
    children = children or (lambda path: direct_includes(path.read_text(errors="replace"), path.parent, path))
    found = []
    pending = direct_includes(text, base, "deck")
    while pending:
        path = pending.pop(0)
        if path in found:
            continue
        found.append(path)
        pending += children(path)
    return found


def osdi_files(spiceinit):
    found = []
    for number, line in enumerate(spiceinit.splitlines(), 1):
        match = OSDI.match(line)
        if match:
            path = Path(match.group(1).strip("\"'"))
            if not path.is_file():
                raise CacheError(f".spiceinit:{number}: OSDI file {path} not found")
            found.append(path)
    return found


def file_tag(path):
    status = path.stat()
    return path, status.st_ino, status.st_size, status.st_mtime_ns, status.st_ctime_ns


class Cache:
    def __init__(self, root, command=("ngspice",)):
        self.root = Path(root)
        self.command = tuple(command)
        self.digests = {}
        self.children = {}
        self.version_line = None

    def version(self):
        if self.version_line is None:
            try:
                completed = subprocess.run([*self.command, "--version"], capture_output=True, text=True,
                                           stdin=subprocess.DEVNULL)
            except OSError as error:
                raise CacheError(f"{self.command[0]}: {error}") from None
            lines = [line.strip("* ") for line in completed.stdout.splitlines() if "ngspice-" in line]
            if completed.returncode != 0 or not lines:
                raise CacheError(f"{' '.join(self.command)} --version gave no version line "
                                 f"(exit {completed.returncode})")
            self.version_line = lines[0]
        return self.version_line

    def digest(self, path):
        tag = file_tag(path)
        if tag not in self.digests:
            self.digests[tag] = hashlib.sha256(path.read_bytes()).hexdigest()
        return self.digests[tag]

    def includes(self, path):
        tag = file_tag(path)
        if tag not in self.children:
            self.children[tag] = direct_includes(path.read_text(errors="replace"), path.parent, path)
        return self.children[tag]

    def key(self, deck_text, spiceinit, base="."):
        hasher = hashlib.sha256()

        # the build folder's own path is left out, because a copy of the project (a fault build) renders the same
        # decks under another folder; every included file still enters by its content
        build = str(self.root.resolve().parent)

        def add(label, value):
            data = value.encode() if isinstance(value, str) else value
            hasher.update(f"{label} {len(data)}\n".encode())
            hasher.update(data)

        add("deck", deck_text.replace(build, "$BUILD"))
        for path in included_files(deck_text, base, self.includes):
            add("include", f"{str(path).replace(build, '$BUILD')} {self.digest(path)}")
        add("spiceinit", spiceinit)
        for path in osdi_files(spiceinit):
            add("osdi", f"{path} {self.digest(path)}")
        add("version", self.version())
        return hasher.hexdigest()

    def path(self, key):
        if not re.fullmatch(r"[0-9a-f]{64}", key):
            raise CacheError(f"cache key {key!r} is not a SHA-256 hex digest")
        return self.root / key[:2] / f"{key}.txt"

    def load(self, key):
        """Stored measure output, or None; an entry that does not check out is removed."""
        path = self.path(key)
        if not path.is_file():
            return None
        text = path.read_text(errors="replace")
        head, _, body = text.partition("\n")
        check, _, body = body.partition("\n")
        if head != f"key {key}" or check != f"body {hashlib.sha256(body.encode()).hexdigest()}":
            path.unlink(missing_ok=True)
            return None
        return body

    def store(self, key, text, names):
        """Store one point's measure output; MeasureError when any of names is absent or failed."""
        parse_measures(text, names)
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        write_atomic(path, f"key {key}\nbody {hashlib.sha256(text.encode()).hexdigest()}\n{text}")
        return path
