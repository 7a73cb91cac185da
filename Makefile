CELLS := ev_tap_dh ev_decap_dh ev_guard_dh ev_clamp_rc_dh ev_clamp_rc_dh_x2 ev_clamp_fb_dh ev_clamp_ggn_dh ev_scr_qn_dh
KLAYOUT ?= klayout
FLOW_HOME ?= /opt/orfs/flow

# python3 on PATH is used as it is when it has every package. Otherwise build/venv goes first on PATH, so that
# recipes, scripts and signoff's bench commands all start the same interpreter.
VENV := build/venv
BASE_PYTHON := $(shell command -v python3)
READY := $(shell python3 -c "import klayout.db, pytest, matplotlib" 2>/dev/null && echo yes)
ifneq ($(READY),yes)
export PATH := $(abspath $(VENV))/bin:$(PATH)
VENV_STAMP := $(VENV)/installed
endif

GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard evrac/*.py evrac/primitives/*.py evrac/cells/*.py)

.PHONY: cells lef lib template handcheck corners tlu macromodel drc lvs pex spacing block test pytest signoff deps clean

cells: deps $(GDS) build/lef/evrac.lef

build/gds/%.gds: $(SOURCES)
	$(KLAYOUT) -zz -r evrac/build.py -rd cell=$*

build/lef/evrac.lef: $(GDS) evrac/lef.py
	python3 evrac/lef.py build/gds $@

# committed abstract, compared with the built one by signoff's rebuilt check
lef: build/lef/evrac.lef
	cp build/lef/evrac.lef lef/evrac.lef

# leakage of the extracted cells at the locked corners
build/lib: $(GDS) build/lef/evrac.lef $(wildcard cells/*.spice) evrac/characterise.py evrac/spice.py signoff/evrac.limits.toml signoff/evrac.toml
	signoff extract signoff/evrac.toml
	python3 evrac/characterise.py build/extracted build/lef/evrac.lef build/lib
	touch $@

# committed Liberty, compared with the built files by signoff's rebuilt check
lib: build/lib
	cp build/lib/*.lib lib/

template:
	$(KLAYOUT) -zz -r evrac/stdcell.py

handcheck: cells
	signoff run signoff/evrac.toml --only spec
	python3 -m evrac.handcheck

# the datasheet's figures and plot, from a spec run of the current cells
corners: cells
	signoff run signoff/evrac.toml --only spec
	python3 -m evrac.datasheet

# the transient-latchup study: five resistances, bisection, and the planted feedback fault
tlu: cells
	signoff extract signoff/evrac.toml
	python3 -m evrac.tlu

# the ESD macromodel studies: tlp sweeps and the ballast case of ev_clamp_ggn_dh, scr_hold sweeps of ev_scr_qn_dh,
# and every assumed parameter halved and doubled, into doc/macromodel.rst and its plots
macromodel: deps
	python3 -m evrac.macromodel

drc: cells
	signoff run signoff/evrac.toml --only drc

lvs: cells
	signoff run signoff/evrac.toml --only lvs

pex: cells
	signoff extract signoff/evrac.toml

# the own spacing check on a placed clamp group
spacing: deps
	python3 evrac/placement.py tests/cases/spacing/clamp_group.place build/spacing/clamp_group.gds
	python3 evrac/spacing.py build/spacing/clamp_group.gds

# the test block from a clean folder, then the own spacing rule on its GDS
BLOCK_RESULTS := build/block/results/ihp-sg13g2/evrac_block/base

block: cells
	rm -rf build/block
	mkdir -p build/block
	cd build/block && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		NUM_CORES=$$(nproc) > flow.log 2>&1 || { tail -40 flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/
	python3 evrac/spacing.py build/block/6_final.gds

test: cells
	@start=$$(date +%s); $(MAKE) --no-print-directory block; status=$$?; echo "== block: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; status=$$?; echo "== pytest: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; status=$$?; echo "== signoff: $$(( $$(date +%s) - start )) s"; exit $$status

pytest: deps
	python3 -m pytest -q tests

signoff: cells build/lib
	signoff run signoff/evrac.toml

deps: $(VENV_STAMP)
	@command -v $(KLAYOUT) >/dev/null || { echo "error: klayout: not on PATH, allowed: KLayout 0.30 or newer"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff: not on PATH, allowed: the machine's sign-off command"; exit 1; }

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	@test -n "$(BASE_PYTHON)" || { echo "error: python3: not on PATH, allowed: Python 3.11 or newer"; exit 1; }
	@$(BASE_PYTHON) -m venv $(VENV) || { echo "error: venv: $(BASE_PYTHON) cannot make $(VENV), allowed: a python3 with its venv module (Debian's python3-venv)"; exit 1; }
	@$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt \
		|| { echo "error: pip: requirements.txt did not install into $(VENV), allowed: a machine that reaches PyPI"; exit 1; }
	touch $@

clean:
	rm -rf build
