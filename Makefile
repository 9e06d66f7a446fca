# omsticks — the nouns a course uses.
#   make            set up, build every cell, run the sign-off (DRC, LVS, extraction, SPICE)
#   make test       set up, run the test suite (what .ci/run calls)
#   make lab1 ...   build and check one lab's reference cell
#   make drc / lvs / pex / sim / lib / grade LAB=N SUBMISSION=DIR
SHELL := /bin/bash
PY311 ?= python3
PY312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12) python3.12)
VENV := .venv
HDLVENV := .venv-hdl
KPEXVENV := .venv-kpex
PY := $(VENV)/bin/python
OMS := $(VENV)/bin/omsticks
BUILD ?= build
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMSTICKS_HDL_PYTHON := $(abspath $(HDLVENV))/bin/python
export OMSTICKS_KPEX := $(abspath $(KPEXVENV))/bin/kpex


.PHONY: study
.PHONY: all setup test drc lvs pex sim cells signoff clean bench lib block damage grade skew mc cdl release unmet abut help grade-class handout tiles tile-lef tile-mc
all: setup signoff tiles

setup: $(VENV)/.ok $(HDLVENV)/.ok $(KPEXVENV)/.ok

$(VENV)/.ok: pyproject.toml
	$(PY311) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# hdl21 + ihp-hdl21 in a venv of their own (the cells' schematic netlists)
$(HDLVENV)/.ok:
	$(PY311) -m venv $(HDLVENV)
	$(HDLVENV)/bin/pip install -q hdl21 ihp-hdl21
	touch $@

# klayout-pex needs Python 3.12
$(KPEXVENV)/.ok:
	$(PY312) -m venv $(KPEXVENV)
	$(KPEXVENV)/bin/pip install -q klayout-pex
	touch $@

test: setup
	$(PY) -m pytest -q -n $(JOBS) --dist loadfile --durations=15 tests

help:
	@echo "omsticks: the nouns a course uses"
	@echo "  make setup           the three venvs (omsticks, hdl21, klayout-pex)"
	@echo "  make / make signoff  build every cell and sign it off (DRC, LVS, extraction, SPICE, XOR)"
	@echo "  make test            the test suite (what CI runs)"
	@echo "  make drc|lvs|pex|sim one sign-off step for every cell"
	@echo "  make lib             Liberty, Verilog, LEF and docs/compare.md"
	@echo "  make tiles           sign off every race tile (tiles/: DRC, LVS, extraction, every vector)"
	@echo "  make tile-lef        lib/omsticks_tiles.lef from the tile descriptions"
	@echo "  make tile-mc         the tile Monte Carlo of rl_race5, rl_race5f and rl_race5g (MCTILES=...)"
	@echo "  make block           the OpenROAD periphery block (route, DRC, LVS, STA)"
	@echo "  make abut KIND=row   the any-neighbour DRC of one template's cells"
	@echo "  make labN            grade lab N's reference and write its datasheet (build/labs/labN)"
	@echo "  make grade LAB=N SUBMISSION=DIR          grade one submission"
	@echo "  make grade-class LAB=N CLASS=DIR         grade a class (grades.csv, reports, Slurm script)"
	@echo "  make handout LAB=N OUT=DIR               what students get: skeleton, spec, docs"
	@echo "  make skew mc cdl     the full Lab 2 race studies"
	@echo "  make damage          the damage suite;  make unmet: the unmet figures;  make release TAG=..."

# the Lab 2 race tests alone (skew searches at ss, Monte Carlo, the Lab 2 grader's skew
# check): about 2 minutes on 4 cores; part of `make test` too
study: setup
	$(PY) -m pytest -q -n $(JOBS) --durations=15 -m study tests

# Lab 2 measurements (build/lab2/*.json, read by `make lab2`'s datasheet): the WTAC's
# smallest resolved skew at ss/tt/ff, the Monte Carlo failure rate of the worst patterns
# (the nominal pattern search first, then 800 samples per point: zero failures in 765 are
# needed for a 95 % upper bound below the 0.5 % aim; a point clearly above it stops after
# 100; 5 corners, every switch sizing, ideal taps 5-40 ps and chains of the rl_cdl,
# rl_cdlsp and rl_cdldr elements; it resumes where a stopped run was), and the CDL choice
# (rl_cdl chain against a kit rppd ladder, and the CDL elements compared)
skew: setup
	$(PY) -m omsticks.race skew --jobs $(JOBS)
mc: setup
	$(PY) -m omsticks.race mc --samples 800 --jobs $(JOBS) --delays 5 10 15 20 30 40 cdl rl_cdlsp rl_cdldr --decided-after 100
cdl: setup
	$(PY) -m omsticks.race.cdl --samples 500 --jobs $(JOBS)

cells: setup
	$(OMS) build --jobs $(JOBS) --out $(BUILD)

signoff: setup
	$(OMS) signoff --jobs $(JOBS) --out $(BUILD)

# the any-neighbour DRC of one template's cells alone (KIND=row or slice): every ordered pair
# side by side in rows sharing rails, plain and mirrored (make drc includes the row cells')
KIND ?= row
abut: setup
	$(OMS) abut $(KIND) --out $(BUILD)

drc: setup
	$(OMS) signoff --only drc --jobs $(JOBS) --out $(BUILD)
lvs: setup
	$(OMS) signoff --only lvs --jobs $(JOBS) --out $(BUILD)
pex: setup
	$(OMS) signoff --only pex --jobs $(JOBS) --out $(BUILD)
sim: setup
	$(OMS) signoff --only sim --jobs $(JOBS) --out $(BUILD)

# a lab: grade its reference and write its datasheet page (build/labs/labN/datasheet.md)
lab%: setup
	$(OMS) grade --lab $* --datasheet $(BUILD)/labs/lab$*

# Lab 2's datasheet reads the race studies (build/lab2/*.json).  On a fresh clone `make lab2`
# makes a QUICK variant of each that is missing (20 Monte Carlo samples a point, the datasheet
# says so, a few minutes); `make skew mc cdl` makes the full ones (about 90 min on 8 cores).
lab2: setup build/lab2/skew.json build/lab2/mc.json build/lab2/cdl.json
	$(OMS) grade --lab 2 --datasheet $(BUILD)/labs/lab2
build/lab2/skew.json: | setup
	@echo "quick variant for make lab2: the WTAC skew search (make skew is the same study)"
	$(PY) -m omsticks.race skew --jobs $(JOBS)
build/lab2/mc.json: | setup
	@echo "QUICK variant for make lab2: 20 samples a point, unit and sized-bal switches, 2 patterns a tap count bisected (make mc: 500, all sizings, 6)"
	$(PY) -m omsticks.race mc --samples 20 --jobs $(JOBS) --delays 20 40 cdl --sizing unit sized-bal --top 2
build/lab2/cdl.json: | setup
	@echo "QUICK variant for make lab2: 20 samples a line (make cdl: 500)"
	$(PY) -m omsticks.race.cdl --samples 20 --jobs $(JOBS)

lib: setup
	$(OMS) lib --jobs $(JOBS)

# race tiles (tiles/<name>/<name>.tile, docs/tiles.md): layout, schematic, DRC, LVS,
# extraction and every input vector against the Verilog model at tt and ss
tiles: setup
	$(OMS) tile signoff --jobs $(JOBS) --out $(BUILD)/tiles

# the tile Monte Carlo (issue 15): each tile's closest vectors under mismatch on its extracted
# netlist, 500 samples a corner at tt, ss, ff, sf, fs (build/tiles/mc/<tile>.json); a corner
# whose failure rate is clearly above 0.5 % stops after 100
MCTILES ?= rl_race5 rl_race5f rl_race5g
tile-mc: setup
	$(OMS) tile mc $(MCTILES) --samples 500 --jobs $(JOBS) --decided-after 100

# lib/omsticks_tiles.lef from the tile descriptions
tile-lef: setup
	$(OMS) tile lef

block: setup
	$(OMS) block --jobs $(JOBS)

damage: setup
	$(OMS) damage --jobs $(JOBS)

grade: setup
	$(OMS) grade --lab $(LAB) $(SUBMISSION)
grade-class: setup
	$(OMS) grade-class --lab $(LAB) --jobs $(JOBS) $(CLASS)
handout: setup
	$(OMS) handout --lab $(LAB) -o $(OUT)

bench: setup
	$(PY) bench/bench_signoff.py
	$(PY) bench/bench_compact.py
	$(PY) bench/bench_tile.py

# the figures the project aims for and does not reach yet (docs/unmet.md)
unmet: setup
	$(PY) -c "from omsticks import release; print(release.render(release.read()))"

# tag a release: refused while docs/unmet.md lists any figure
release: setup
	$(PY) -m omsticks.release $(TAG)

clean:
	rm -rf $(BUILD)
