# ==========================================================================
# Makefile   build, tests and sign-off of the ortank macro
# ==========================================================================
SHELL      := /bin/bash
VENV       := build/venv
PYTHON     := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables test layout layout_png signoff check main crossings model pn datasheet model_temperature pn_crosscheck vddc_noise pushing clean

all: check

# ---- python environment --------------------------------------------------------
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/ready

# ---- sizing tables, rebuilt and compared with the committed copy ----------------
tables: setup
	$(PYTHON) tools/gmid_tables.py build/tables
	diff -r tables build/tables

# ---- product code tests ------------------------------------------------------------
test: setup
	$(PYTHON) -m unittest discover -s tests -t .

# ---- drawn core ---------------------------------------------------------------------
layout: build/gds/ortank_core.gds

build/gds/ortank_core.gds: tools/core_layout.py $(VENV)/ready
	@mkdir -p build/gds
	$(PYTHON) tools/core_layout.py $@

# Magic gives each finger of the core as a device of its own, which made every
# time step of the macro's benches about 45% dearer. The macro's configuration
# simulates this copy with the parallel fingers merged.
build/extracted/ortank_core.spice: build/gds/ortank_core.gds tools/merge_fingers.py $(VENV)/ready
	signoff extract signoff/ortank_core.toml ortank_core --to build/extracted/magic
	$(PYTHON) tools/merge_fingers.py build/extracted/magic/ortank_core.spice $@

layout_png: build/gds/ortank_core.gds
	$(PYTHON) tools/core_layout.py --png $< doc/core_layout.png

# ---- sign-off, every configuration -------------------------------------------------
signoff: setup layout build/extracted/ortank_core.spice
	@mkdir -p build/logs
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/logs/signoff-$$name.log; \
	  verdict=$$(tail -n 1 build/logs/signoff-$$name.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$verdict"; status=1 ;; \
	  esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

check: tables test signoff

# ---- main job: whole macro at typical -----------------------------------------------
main: setup
	signoff sim signoff/ortank.toml top --corner tt
	$(PYTHON) tools/main_plot.py build/signoff/ortank.sim.top/spec/top/tt build/main

# ---- crossings of the ranges, outside CI -------------------------------------------
# Each block's shortest bench once at each crossing; the results are kept in
# doc/crossings.rst.
crossings: setup layout
	signoff sim crossings/ortank_crossings.toml tuning startup wakeup buffer powerdown top loop harmonics \
	  --samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# ---- model and phase-noise estimate at one corner ------------------------------------
CORNER     ?= tt

model: setup layout build/extracted/ortank_core.spice
	signoff sim signoff/ortank.toml model --corner $(CORNER) -j 2

pn: setup layout build/extracted/ortank_core.spice
	signoff sim signoff/ortank.toml pn --corner $(CORNER) -j 2

# ---- datasheet tables and plots from the last sign-off run ---------------------------
# RUN names that run in every table and plot, for example "clean clone of 1a2b3c4".
datasheet: setup
	$(PYTHON) tools/datasheet.py build/signoff/ortank doc "$(RUN)"

# ---- model across temperature, outside CI -------------------------------------------
# The model at codes 0, 8 and 15 from -40 to 105 C at each process corner, the
# transistors at 27 C; the results are kept in doc/model_temperature.rst.
model_temperature: setup layout build/extracted/ortank_core.spice
	$(PYTHON) tools/model_temperature.py build/model_temperature doc/model_temperature.rst

# ---- phase-noise cross-check, outside CI --------------------------------------------
# Seeded white noise in transient against the pn bench's ISF estimate at tt,
# code 8; the result is kept in doc/pn_crosscheck.rst. The configuration is
# the macro's own with the cross-check bench added.
PN_CROSS   := build/pn_crosscheck

pn_crosscheck: setup layout build/extracted/ortank_core.spice
	@mkdir -p $(PN_CROSS)
	$(PYTHON) -c 'import tomllib; cells = tomllib.load(open("signoff/ortank.toml", "rb"))["library"]["cells"]; \
	  print(open("signoff/ortank.toml").read() + "\n[[bench]]\nname = \"pncross\"\n" \
	  "command = \"python3 -m ortank.pncross\"\ncell = [" + ", ".join(f"\"{c}\"" for c in cells) + "]")' \
	  > $(PN_CROSS)/ortank_pncross.toml
	signoff sim $(PN_CROSS)/ortank_pncross.toml pncross --corner tt --at code=8 -j 1 --out $(PN_CROSS)/sim

# ---- VDDC noise and the core's pushing, outside CI --------------------------------
# Each runs on the macro's own configuration with its bench added. vddc_noise
# first shows that the kit's poly resistors make thermal noise in .noise, then
# runs .noise on VDDC at the balanced operating point and prints the density at
# 1 and 10 MHz with the largest sources. pushing forces VDDC 40 mV apart in two
# warm runs and gives the supply's share of the phase noise. The results are
# kept in doc/vddc_noise.rst.
VDDC_NOISE := build/vddc_noise
PUSHING    := build/pushing
BENCH_CONFIG = cat signoff/ortank.toml > $(1); printf '%s\n' "" "[[bench]]" $(2) >> $(1)
CELL_LIST   = $$($(PYTHON) -c 'import tomllib; print(", ".join(f"\"{c}\"" for c in tomllib.load(open("signoff/ortank.toml", "rb"))["library"]["cells"]))')

vddc_noise: setup layout build/extracted/ortank_core.spice
	$(PYTHON) -m unittest tests.test_isf.PolyNoise
	@mkdir -p $(VDDC_NOISE)
	@$(call BENCH_CONFIG,$(VDDC_NOISE)/ortank_vddc_noise.toml,'name = "vddc_noise"' \
	  'deck = "benches/vddc_noise.sp"' 'post = "python3 -m ortank.benchpost vddc_noise"')
	signoff sim $(VDDC_NOISE)/ortank_vddc_noise.toml vddc_noise --corner tt,slow,fast --at code=0,8 \
	  -j 2 --out $(VDDC_NOISE)/sim
	@for run in $(VDDC_NOISE)/sim/spec/vddc_noise/*/; do echo "== $$(basename $$run)"; cat $$run/post.log; done

pushing: setup layout build/extracted/ortank_core.spice
	@mkdir -p $(PUSHING)
	@$(call BENCH_CONFIG,$(PUSHING)/ortank_pushing.toml,'name = "pushing"' \
	  'command = "python3 -m ortank.pushing"' "cell = [$(CELL_LIST)]")
	signoff sim $(PUSHING)/ortank_pushing.toml pushing --corner tt,fast --at code=0,8,15 \
	  -j 2 --out $(PUSHING)/sim

clean:
	rm -rf build
