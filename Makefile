KIT ?= sky130hd
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
LIBRARY := build/lib/$(KIT)/$(CORNER)/$(KIT)_$(CORNER).lib

.PHONY: setup build build-sample characterise liberty map xtalk xtalk-sample report unit check check-whole signoff \
	signoff-sample pending test test-whole release clean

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

# yosys maps designs/adder4_mux.v onto the written library and OpenSTA times it; the built checks run it too
map: setup
	$(BIN)/brisk-victim map --kit $(KIT) --corner $(CORNER)

xtalk: setup
	$(BIN)/brisk-victim xtalk --kit $(KIT) --corner $(CORNER) --jobs $(JOBS)

# CI's fixed sample of crosstalk victims, within its two-core budget
xtalk-sample: setup
	$(BIN)/brisk-victim xtalk --kit $(KIT) --corner $(CORNER) --jobs $(JOBS) --sample

report: setup
	$(BIN)/brisk-victim report --kit $(KIT) --corner $(CORNER)

build: characterise liberty xtalk

build-sample: characterise liberty xtalk-sample

unit: setup
	$(BIN)/python -m pytest -q -m "not built"

check: setup
	$(BIN)/python -m pytest -q -m "built and not whole"

check-whole: setup
	$(BIN)/python -m pytest -q -m built

# only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN exits 0 and must still fail here
signoff:
	signoff run signoff/$(KIT).toml | tee build/signoff-$(KIT).txt
	tail -n 1 build/signoff-$(KIT).txt | grep -q "^SIGNOFF PASS "

signoff-sample:
	signoff run signoff/$(KIT)-sample.toml | tee build/signoff-$(KIT)-sample.txt
	tail -n 1 build/signoff-$(KIT)-sample.txt | grep -q "^SIGNOFF PASS "

# the left-out crosstalk tables are judged on the build and sign-off that test or test-whole made
PENDING_OPTIONS ?= --signoff build/signoff/$(KIT)-sample --sample
test-whole: PENDING_OPTIONS = --signoff build/signoff/$(KIT)

pending: setup
	$(BIN)/brisk-victim pending $(PENDING_OPTIONS)

# CI: the whole timing library and the kit's sample of crosstalk victims
test: unit build-sample check signoff-sample pending

# every victim, by command outside CI
test-whole: unit build check-whole signoff pending

release: setup
	$(BIN)/brisk-victim release

clean:
	rm -rf build
