# Apamir: micropower current-sense amplifier, gain 20 V/V, on IHP SG13G2.
#
#   make test                       pytest and the layout, then `signoff run` whole on each
#                                   configuration in signoff/ (not the *.limits.toml it includes),
#                                   then prints signoff/pending; fails unless every verdict is
#                                   SIGNOFF PASS or SIGNOFF OPEN
#   make layout                     build/layout/apamir_front.gds from layout/apamir_front.py, with
#                                   its own LU.b and wide-metal spacing figures
#   make layout-png                 doc/img/apamir_front_layout.png from that GDS
#   make pytest                     the tests of the Python measurements
#   make function                   the whole amplifier's transient at the typical corner
#   make sim BENCH=name CORNER=tt   one bench at one corner
#   make venv                       build/venv with numpy, scipy, pytest and matplotlib
#   make nodeset                    regenerate benches/apamir_nodeset.inc from bench gain at tt
#   make plots                      the datasheet's plots (docs/img) from the last whole run
#   make table                      the README's table of results from the last whole run
#
# The benches' post scripts run as `python3 -m apamir.post ...`; build/venv/bin
# comes first on PATH so that they find the venv's python3. The layout scripts
# run under the machine's KLayout Python ($PYTHON_EXE), beside the kit's PCells.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.ONESHELL:
.DELETE_ON_ERROR:

VENV := build/venv
PYTHON_PACKAGES := numpy scipy pytest matplotlib klayout
CONFIG := signoff/apamir.toml
CONFIGS = $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
BENCH ?=
CORNER ?= tt
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_GDS := build/layout/apamir_front.gds

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: test pytest function sim venv clean nodeset plots table layout layout-png

test: pytest layout
	@if [ -z "$(CONFIGS)" ]; then
	  echo "make test: signoff/ holds no configuration besides limits files: nothing was signed off" >&2
	  exit 1
	fi
	mkdir -p build
	failed=""
	for config in $(CONFIGS); do
	  name=$$(basename "$$config" .toml)
	  log=build/signoff-$$name.log
	  echo "== signoff run $$config (log in $$log)"
	  status=0
	  signoff run "$$config" 2>&1 | tee "$$log" || status=$$?
	  verdict=$$(grep -v '^[[:space:]]*$$' "$$log" | tail -n 1 || true)
	  case "$$verdict" in
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$$status" -eq 0 ] || failed="$$failed $$config(exit $$status)" ;;
	    *) failed="$$failed $$config($${verdict:-no verdict})" ;;
	  esac
	done
	echo "== signoff/pending: the rows not met and the parts not built, with their reasons"
	cat signoff/pending
	if [ -n "$$failed" ]; then
	  echo "make test: not signed off:$$failed" >&2
	  exit 1
	fi
	echo "make test: every configuration passed or is open"

layout:
	@if [ -z "$(KLAYOUT_PYTHON)" ] || [ -z "$${PDK_ROOT:-}" ]; then
	  echo "make layout: needs PYTHON_EXE (a Python with the klayout module) and PDK_ROOT" >&2
	  exit 1
	fi
	"$(KLAYOUT_PYTHON)" layout/apamir_front.py --out $(LAYOUT_GDS)

layout-png: layout
	"$(KLAYOUT_PYTHON)" layout/picture.py $(LAYOUT_GDS) doc/img/apamir_front_layout.png

pytest: venv
	python3 -m pytest -q -p no:cacheprovider tests

function: venv
	signoff sim $(CONFIG) function --corner tt

nodeset: venv
	signoff sim $(CONFIG) gain --corner tt --at vcm=0 --samples 0
	python3 -m apamir.nodeset build/signoff/apamir.sim.gain/spec/gain/tt_vcm_0.0/opstate.txt > build/apamir_nodeset.inc
	mv build/apamir_nodeset.inc benches/apamir_nodeset.inc

plots: venv
	python3 -m apamir.plots --spec build/signoff/apamir/spec --out docs/img

table: venv
	python3 -m apamir.table --run build/signoff/apamir --readme README.md

sim: venv
	@if [ -z "$(BENCH)" ]; then echo "usage: make sim BENCH=name [CORNER=tt]" >&2; exit 2; fi
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

venv: $(VENV)/.installed

$(VENV)/.installed:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet $(PYTHON_PACKAGES)
	touch $@

clean:
	rm -rf build
