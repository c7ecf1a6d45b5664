# blquad flow.  `make` runs the whole flow at the CI corners (tt/27 C is the datasheet's typical)
# and writes datasheet/datasheet.md; `make test` is what CI runs.  `make release` = full form.
PY    := .venv/bin/python
RUN   ?= schematic
FORM  ?= short
REFERENCE := ../shared/references/000_155ecbdf94bbf94a.txt

.PHONY: all venv netlists sim check datasheet test unit faults release clean

all: datasheet

venv: .venv/.stamp
.venv/.stamp: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e '.[test]'
	touch $@

# The reference HSPICE deck (appendix A of the thesis), copied by command, never retyped.
tests/fixtures/reference_deck.txt:
	sed -n '/^Quarternary Schmitt trigger/,/MOS-MODEL/p' $(REFERENCE) > $@

netlists: venv
	$(PY) -m blquad netlists

sim: venv tests/fixtures/reference_deck.txt
	$(PY) -m blquad sim --form $(FORM) --run $(RUN)

# The datasheet is written even when a row fails; the check after it sets the exit status.
datasheet: sim
	$(PY) -m blquad datasheet --run $(RUN)
	$(PY) -m blquad check --run $(RUN)

check: venv
	$(PY) -m blquad check --run $(RUN)

unit: venv
	$(PY) -m pytest -q

# Each planted fault must make the spec check fail (the command exits 0 only then).
faults: venv
	$(PY) -m blquad fault feedback_2

test: unit
	$(PY) -m blquad netlists --check
	$(MAKE) sim check faults

release:
	$(MAKE) datasheet FORM=full RUN=release

clean:
	rm -rf build
