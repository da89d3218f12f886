KIT ?= sky130hd
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
LIBRARY := build/lib/$(KIT)/$(CORNER)/$(KIT)_$(CORNER).lib

.PHONY: setup build characterise liberty xtalk report unit check signoff pending test release clean

setup: $(BIN)/brisk-victim

$(BIN)/brisk-victim: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e ".[test]"
	touch $@

characterise: setup
	$(BIN)/brisk-victim characterise --kit $(KIT) --corner $(CORNER) --jobs $(JOBS)

liberty: setup
	$(BIN)/brisk-victim liberty --kit $(KIT) --corner $(CORNER)

xtalk: setup
	$(BIN)/brisk-victim xtalk --kit $(KIT) --corner $(CORNER) --jobs $(JOBS)

report: setup
	$(BIN)/brisk-victim report --kit $(KIT) --corner $(CORNER)

build: characterise liberty xtalk

unit: setup
	$(BIN)/python -m pytest -q -m "not built"

check: setup
	$(BIN)/python -m pytest -q -m built

# only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN exits 0 and must still fail here
signoff:
	signoff run signoff/$(KIT).toml | tee build/signoff-$(KIT).txt
	tail -n 1 build/signoff-$(KIT).txt | grep -q "^SIGNOFF PASS "

pending: setup
	$(BIN)/brisk-victim pending

test: unit build check signoff pending

release: setup
	$(BIN)/brisk-victim release

clean:
	rm -rf build
