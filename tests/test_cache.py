import os

import pytest

from brisk_victim.cache import Cache, CacheError, included_files
from brisk_victim.waveform import MeasureError

NAMES = ("level_05", "level_50", "settle")
OUTPUT = "level_05 = 1.000000e-11\nlevel_50 = 3.000000e-11\nsettle = 1.000000e-03\n"


@pytest.fixture
def tree(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "top.spice").write_text('* top\n.include "nested/inner.spice"\n.lib tt\n.endl\n')
    (models / "nested").mkdir()
    (models / "nested" / "inner.spice").write_text(".param inner=1\n")
    (tmp_path / "cell.sp").write_text(".subckt cell A Y\n.ends\n")
    (tmp_path / "model.osdi").write_bytes(b"\x7fELF one")
    deck = f"* deck\n.include {models / 'top.spice'}\n.include {tmp_path / 'cell.sp'}\n.end\n"
    spiceinit = f"osdi {tmp_path / 'model.osdi'}\nset num_threads=1\n"
    return tmp_path, deck, spiceinit


def test_included_files_follow_nesting(tree):
    root, deck, _ = tree
    assert included_files(deck, root) == [root / "models" / "top.spice", root / "cell.sp",
                                          root / "models" / "nested" / "inner.spice"]
    with pytest.raises(CacheError, match=r"deck:2: included file .*absent.spice not found"):
        included_files("* deck\n.include absent.spice\n", root)


def test_key_changes_with_every_input(tree):
    root, deck, spiceinit = tree
    cache = Cache(root / "cache")
    base = cache.key(deck, spiceinit)
    assert Cache(root / "cache").key(deck, spiceinit) == base
    assert len(base) == 64

    seen = {base}
    assert cache.key(deck.replace("* deck", "* deck two"), spiceinit) not in seen
    assert cache.key(deck, spiceinit + "set ngbehavior=hsa\n") not in seen
    for path, content in ((root / "models" / "nested" / "inner.spice", ".param inner=2\n"),
                          (root / "cell.sp", ".subckt cell A Y\nr1 A Y 1\n.ends\n"),
                          (root / "model.osdi", b"\x7fELF two")):
        if isinstance(content, bytes):
            path.write_bytes(content)
        else:
            path.write_text(content)
        key = cache.key(deck, spiceinit)
        assert key not in seen, path
        seen.add(key)


def test_key_holds_no_build_folder_but_the_content_of_its_files(tmp_path):
    keys = []
    for name, cell in (("one", "r1 A Y 1"), ("two", "r1 A Y 1"), ("three", "r1 A Y 2")):
        build = tmp_path / name / "build"
        (build / "cells").mkdir(parents=True)
        (build / "cells" / "cell.sp").write_text(f".subckt cell A Y\n{cell}\n.ends\n")
        deck = f"* deck\n.include {build / 'cells' / 'cell.sp'}\n.end\n"
        keys.append(Cache(build / "cache").key(deck, "set num_threads=1\n"))
    # a copy of the build under another folder keys alike; another cell file does not
    assert keys[0] == keys[1] and keys[2] != keys[0]


def test_key_needs_the_tools_and_files(tree):
    root, deck, spiceinit = tree
    with pytest.raises(CacheError, match="no-such-ngspice"):
        Cache(root / "cache", command=("no-such-ngspice",)).key(deck, spiceinit)
    with pytest.raises(CacheError, match="OSDI file"):
        Cache(root / "cache").key(deck, f"osdi {root / 'absent.osdi'}\n")


def test_store_and_load(tree):
    root, deck, spiceinit = tree
    cache = Cache(root / "cache")
    key = cache.key(deck, spiceinit)
    assert cache.load(key) is None
    path = cache.store(key, OUTPUT, NAMES)
    assert path.name == f"{key}.txt"
    assert cache.load(key) == OUTPUT


@pytest.mark.parametrize("output", [OUTPUT.replace("settle = 1.000000e-03\n", ""),
                                    OUTPUT.replace("3.000000e-11", "failed"), ""])
def test_incomplete_output_is_not_stored(tree, output):
    root, _, _ = tree
    cache = Cache(root / "cache")
    key = "a" * 64
    with pytest.raises(MeasureError):
        cache.store(key, output, NAMES)
    assert not cache.path(key).exists()


def test_corrupted_entries_are_discarded(tree):
    root, _, _ = tree
    cache = Cache(root / "cache")
    first, second = "a" * 64, "b" * 64
    cache.store(first, OUTPUT, NAMES)

    # an entry under another key's name
    cache.path(second).parent.mkdir(parents=True, exist_ok=True)
    cache.path(second).write_text(cache.path(first).read_text())
    assert cache.load(second) is None
    assert not cache.path(second).exists()

    # a changed body
    cache.path(first).write_text(cache.path(first).read_text().replace("3.000000e-11", "3.000001e-11"))
    assert cache.load(first) is None
    assert not cache.path(first).exists()

    with pytest.raises(CacheError, match="not a SHA-256"):
        cache.load("../" + "a" * 61)


def test_store_is_atomic(tree, monkeypatch):
    root, _, _ = tree
    cache = Cache(root / "cache")
    key = "c" * 64

    def refuse(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(os, "replace", refuse)
    with pytest.raises(OSError, match="disk full"):
        cache.store(key, OUTPUT, NAMES)
    assert list(cache.path(key).parent.iterdir()) == []
