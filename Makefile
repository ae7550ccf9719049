# ==============================================================================
# Makefile                     apasync build, benches and sign-off
# ==============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
SIGNOFF ?= signoff
CONFIG  ?= signoff/apasync.toml
CORNER  ?= typ
BENCH   ?= power

.PHONY: all setup tools stimulus check-generated test main sim blocks crossings layout picture signoff check clean

all: check

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
# A distribution's Python refuses pip, so the packages go into a virtual
# environment. It is put first on PATH, so the benches' python3 is its own.
BASE_PYTHON := $(shell command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

setup: $(VENV)/installed tools

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

tools:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }

# ------------------------------------------------------------------------------
# Generated stimulus
# ------------------------------------------------------------------------------
stimulus: setup
	$(PYTHON) -m apasync_bench.stimulus benches/stimulus

# The generated files must equal what their generators write now.
check-generated: setup
	rm -rf build/generated
	$(PYTHON) -m apasync_bench.stimulus build/generated/stimulus
	diff -r build/generated/stimulus benches/stimulus

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

main: setup layout
	$(SIGNOFF) sim $(CONFIG) power --corner typ

sim: setup layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Block benches of the sub-DAC at every corner, outside sign-off
blocks: setup
	for corner in typ slow cold fast; do \
	  for bench in subdac subdac_static subdac_decoder; do \
	    $(SIGNOFF) sim benches/blocks.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# Each block's shortest bench at the range crossings, outside sign-off
crossings: setup layout
	$(SIGNOFF) sim benches/crossings.toml node subdac skew step \
	  --corner slow_cold,fast_hot_low,slow_low_passives,fast_high_passives \
	  --out build/sim/crossings

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/apasync_mux.gds

build/layout/apasync_mux.gds: layout/apasync_mux.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/apasync_mux.py

# doc/apasync_mux.png is committed and made here
picture: build/layout/apasync_mux.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py \
	  -rd gds=build/layout/apasync_mux.gds -rd png=doc/apasync_mux.png

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
# Every configuration in signoff/ runs whole. OPEN (failures all pending) and
# PASS exit 0, so the make target fails on FAIL and ERROR alone.
signoff: setup check-generated layout
	@echo "== signoff/pending"; cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
