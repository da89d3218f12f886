import pytest

from brisk_victim.kit import load_kit


@pytest.fixture(scope="session")
def sky130():
    return load_kit("sky130hd")


@pytest.fixture(scope="session")
def asap7():
    return load_kit("asap7")
