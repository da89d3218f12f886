import gzip
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KITS = ROOT / "kits"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    vdd: float
    liberty: tuple[Path, ...]


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    library: str
    netlist: Path
    cells: tuple[str, ...]
    spiceinit: tuple[str, ...]
    instance: str
    nfet: frozenset[str]
    pfet: frozenset[str]
    supplies: dict[str, str]
    corners: dict[str, Corner]
    rename_prefix: str = ""
    drop_params: tuple[str, ...] = ()
    strip_dollar: bool = False
    scale: float = 1.0
    model_library: Path | None = None
    model_params: dict[str, float] = field(default_factory=dict)
    model_files: dict[str, Path] = field(default_factory=dict)
    lef: Path | None = None
    square_resistance: dict[str, float] = field(default_factory=dict)
    crosstalk: dict = field(default_factory=dict)
    source: Path | None = None

    def corner(self, name):
        if name not in self.corners:
            raise KitError(f"{self.source}: corner {name!r} is not described (known: {', '.join(self.corners)})")
        return self.corners[name]

    def supply_voltage(self, pin, corner):
        level = self.supplies[pin]
        return corner.vdd if level == "vdd" else float(level)

    def model_lines(self, corner_name):
        corner = self.corner(corner_name)
        if self.model_library is not None:
            lines = [f".param {key}={value}" for key, value in self.model_params.items()]
            return lines + expand_section(self.model_library, corner.section)
        if corner.section in self.model_files:
            return [f".include {self.model_files[corner.section]}"]
        raise KitError(f"{self.source}: no model file for section {corner.section!r}")

    def liberty_text(self, corner_name):
        return "\n".join(read_text(path) for path in self.corner(corner_name).liberty)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: file not found")
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as handle:
            return handle.read()
    return path.read_text()


def expand(text, source):
    def substitute(match):
        name = match.group(1) or match.group(2)
        if name not in os.environ:
            raise KitError(f"{source}: ${name} is not set")
        return os.environ[name]
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", substitute, text)


def expand_section(library, section):
    """The lines that `.lib LIBRARY SECTION` would read, with includes made absolute."""
    library = Path(library)
    lines = read_text(library).splitlines()
    inside = False
    found = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
            continue
        if keyword == ".endl" and inside:
            return found
        if not inside:
            continue
        if keyword == ".include":
            target = (library.parent / words[1].strip("\"'")).resolve()
            if not target.is_file():
                raise KitError(f"{library}:{number}: included file {target} not found")
            found.append(f".include {target}")
        elif keyword == ".param":
            found.append(line.strip())
        elif keyword.startswith("*"):
            continue
        else:
            raise KitError(f"{library}:{number}: unexpected line in section {section}: {line.strip()}")
    if inside:
        raise KitError(f"{library}: section {section} has no .endl")
    raise KitError(f"{library}: no section {section}")


def load_kit(name, kits=None):
    kits = Path(kits) if kits else KITS
    path = kits / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"{path}: unknown kit {name!r} (known: {', '.join(sorted(p.stem for p in kits.glob('*.toml')))})")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    try:
        devices = data["devices"]
        models = data.get("models", {})
        corners = {
            key: Corner(key, value["section"], float(value["temp"]), float(value["vdd"]),
                        tuple(Path(expand(item, path)) for item in value["liberty"]))
            for key, value in data["corners"].items()
        }
        return Kit(
            name=data["name"],
            signoff_kit=data["signoff_kit"],
            library=data["library"],
            netlist=Path(expand(data["netlist"], path)),
            cells=tuple(data["cells"]),
            spiceinit=tuple(expand(line, path) for line in data.get("spiceinit", [])),
            instance=devices["instance"].upper(),
            nfet=frozenset(devices["nfet"]),
            pfet=frozenset(devices["pfet"]),
            rename_prefix=devices.get("rename_prefix", ""),
            drop_params=tuple(item.lower() for item in devices.get("drop_params", [])),
            strip_dollar=bool(devices.get("strip_dollar", False)),
            scale=float(devices.get("scale", 1.0)),
            supplies=dict(data["supplies"]),
            corners=corners,
            model_library=Path(expand(models["library"], path)) if "library" in models else None,
            model_params=dict(models.get("params", {})),
            model_files={key: Path(expand(value, path)) for key, value in models.get("files", {}).items()},
            square_resistance={key: float(value) for key, value in devices.get("square_resistance", {}).items()},
            lef=Path(expand(data["lef"], path)) if "lef" in data else None,
            crosstalk=dict(data.get("crosstalk", {})),
            source=path,
        )
    except KeyError as error:
        raise KitError(f"{path}: missing key {error.args[0]!r}") from None
