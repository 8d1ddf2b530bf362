# rukeep: build the library from source, and test it.
#   make        -- everything: venv, netlists, layouts, DRC, LVS, abutment, XOR, reports
#   make test   -- the build above, then every test (what .ci/run calls)
SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
JOBS ?= $(shell $(PYTHON_BASE) -c 'import os; print(len(os.sched_getaffinity(0)))')
# the one pool of running programs (rukeep/jobs.py): the build and the tests never run more than
# JOBS programs at once (ngspice, the kit's decks, extraction, the flow), whatever their threads
export RUKEEP_JOBS := $(JOBS)
export RUKEEP_SLOTS := $(CURDIR)/build/slots
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
export TMPDIR := /tmp
# one thread per ngspice/klayout job: the build runs jobs in parallel itself
export OMP_NUM_THREADS := 1
# the same maths on every host (rukeep/__init__.py: SAME_MATH), for the build's and the tests' own
# Python too, not only the programs they start
export GLIBC_TUNABLES := $(shell $(PYTHON_BASE) -c 'import os, rukeep; print(os.environ["GLIBC_TUNABLES"])')
# klayout-pex (parasitic extraction, rukeep/pex.py) needs Python 3.12: its own venv
PEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
PEXVENV := build/pexvenv
KPEX_PIN := klayout-pex==0.6.12

.PHONY: all library block test clean spec cases ci-cost

all: library

$(VENV)/.installed: requirements.txt
	rm -rf $(VENV)
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

$(PEXVENV)/.installed:
	rm -rf $(PEXVENV)
	$(PEX_PYTHON) -m venv $(PEXVENV)
	$(PEXVENV)/bin/pip install -q $(KPEX_PIN)
	touch $@

library: $(VENV)/.installed $(PEXVENV)/.installed
	$(PY) -m rukeep.build -j $(JOBS)

# the rk_aon block from every cell: ORFS place and route, STA, gate-level sim, kit DRC/LVS
# (tests/test_block.py runs the same flow, and its damaged cases, under make test)
block: library
	$(PY) -m rukeep.block

# one test file per worker: the block flows (mostly one core) run beside the independent check
# last: every committed view and report must be what this run wrote (rukeep/committed.py), tests
# passed or not
test: library
	s=0; $(PY) -m pytest -q -p no:cacheprovider -n $(JOBS) --dist loadfile tests || s=$$?; \
	  $(PY) -m rukeep.committed || s=1; exit $$s

# the sign-off spec: tests/fixtures/spec/ is a copy of ../shared/spec/ (never retyped; CI checks they are equal)
SPEC_SRC ?= ../shared/spec
spec:
	rm -rf tests/fixtures/spec
	cp -r $(SPEC_SRC) tests/fixtures/spec
	chmod -R u+w tests/fixtures/spec

# the cases with known answers: tests/fixtures/cases/ is a copy of ../shared/cases/ (never edited; .ci/run
# checks they are equal where ../shared is beside the checkout); the tests run each one
CASES_SRC ?= ../shared/cases
cases:
	rm -rf tests/fixtures/cases
	cp -r $(CASES_SRC) tests/fixtures/cases
	chmod -R u+w tests/fixtures/cases

# what CI costs per step (reports/ci.md): .ci/run on a clean clone of HEAD, pinned to CI_CORES, with the
# CPU meter of rukeep/cicost.py in the clone's venv; the log and the table land in build/ci-cost/
CI_CORES ?= 0,1
ci-cost: $(VENV)/.installed
	rm -rf build/ci-cost && mkdir -p build/ci-cost
	git clone -q . build/ci-cost/clone
	$(MAKE) -C build/ci-cost/clone build/venv/.installed
	build/ci-cost/clone/build/venv/bin/python -m rukeep.cicost install build/ci-cost/clone/build/venv
	cd build/ci-cost/clone && CI=true HOME=$$(mktemp -d) CIMETER_LOG=$(CURDIR)/build/ci-cost/cpu.jsonl \
	  taskset -c $(CI_CORES) bash .ci/run > $(CURDIR)/build/ci-cost/ci.out 2>&1; echo "exit $$?" >> $(CURDIR)/build/ci-cost/ci.out
	$(PY) -m rukeep.cicost table build/ci-cost/cpu.jsonl > build/ci-cost/table.md
	tail -n 3 build/ci-cost/ci.out; cat build/ci-cost/table.md

clean:
	rm -rf build
