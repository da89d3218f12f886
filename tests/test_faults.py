import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CLI = "PYTHONPATH=src .venv/bin/python -m brisk_victim.cli"
LIBERTY = f"{CLI} liberty --kit sky130hd --corner tt"


def fault_entries(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text()).get("fault", [])


def crosstalk_entries(name="sky130hd-sample.toml"):
    return [entry for entry in fault_entries(name) if entry["fails"].startswith("spec:")]


def timing_entries():
    return [entry for entry in fault_entries("sky130hd-sample.toml") if entry["fails"].startswith("arcs:")]


def added_text(patch):
    return "\n".join(line[1:] for line in patch.read_text().splitlines()
                     if line.startswith("+") and not line.startswith("+++ "))


def test_whole_configuration_takes_the_sample_and_its_faults():
    # the whole sign-off adds benches and the faults whose rebuild CI's budget cannot hold to CI's sample, so it
    # judges every fault and each patch once
    whole = tomllib.loads((ROOT / "signoff" / "sky130hd.toml").read_text())
    assert whole["include"] == "signoff/sky130hd-sample.toml"
    patches = [entry["patch"] for name in ("sky130hd-sample.toml", "sky130hd.toml") for entry in fault_entries(name)]
    assert len(patches) == len(set(patches))


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.name)
def test_patch_says_it_is_deliberate_and_applies(patch, tmp_path):
    assert patch.read_text().startswith("deliberate test bug")
    touched = [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ ")]
    for name in touched:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    applied = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr


def test_every_patch_has_a_fault_entry_with_a_limited_build():
    entries = {Path(entry["patch"]).name: entry for name in ("sky130hd-sample.toml", "sky130hd.toml")
               for entry in fault_entries(name) if "patch" in entry}
    for patch in FAULTS:
        entry = entries[patch.name]
        assert entry["fails"].startswith(("spec:", "arcs:"))
        assert entry["build"].startswith(CLI + " ")
        if entry["fails"].startswith("spec:"):
            assert " xtalk " in entry["build"] and "--cell" in entry["build"]
            # only the exit status of written tables whose gate failed counts as built, never an error's
            assert entry["build"].endswith("|| test $? -eq 3")
        else:
            assert "||" not in entry["build"]


def test_sample_faults_rebuild_only_victims_that_ci_built():
    # a fault on a victim outside the sample would simulate that victim's whole study in the fault build
    sample = tomllib.loads((ROOT / "kits" / "sky130hd.toml").read_text())["crosstalk"]["sample"]
    assert crosstalk_entries()
    for entry in crosstalk_entries():
        words = entry["build"].split()
        assert words[words.index("--cell") + 1] in sample


def test_crosstalk_faults_of_both_configurations_rebuild_a_victim():
    victims = tomllib.loads((ROOT / "kits" / "sky130hd.toml").read_text())["crosstalk"]["victims"]
    entries = crosstalk_entries() + crosstalk_entries("sky130hd.toml")
    assert entries
    for entry in entries:
        words = entry["build"].split()
        assert words[words.index("--cell") + 1] in victims


def test_timing_faults_rebuild_at_most_their_cell_and_fail_its_arcs():
    cells = tomllib.loads((ROOT / "kits" / "sky130hd.toml").read_text())["cells"]
    assert timing_entries()
    for entry in timing_entries():
        cell, corner, *rest = entry["fails"].removeprefix("arcs:").split("/")
        assert cell in cells and corner == "tt" and rest
        assert cell in added_text(ROOT / entry["patch"])

        # the library is written last, and its gate's failure fails the build
        *characterise, write = entry["build"].split(" && ")
        assert write == LIBERTY
        assert characterise in ([], [f"{CLI} characterise --kit sky130hd --corner tt --cell {cell}"])
