# Benches' post scripts run as python3 -m apamir.post, from build/venv, which
# comes first on PATH. The layout script runs under the machine's KLayout Python
# ($PYTHON_EXE), beside the kit's PCells.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.ONESHELL:
.DELETE_ON_ERROR:

VENV := build/venv
PYTHON_PACKAGES := numpy scipy pytest matplotlib klayout
CONFIG := signoff/apamir.toml
CROSSINGS := crossings/apamir_crossings.toml
LIMITS := signoff/apamir.limits.toml
NODESET := nodeset/apamir_nodeset.toml
# Every DC bench without mismatch samples, and every transient bench
CROSSING_BENCHES := headroom gain stability itail modes mirror function enable supply powerup testmode shutdown hold bbm enpulse
NOISE_PARTS := noise/apamir_noise.toml
JOBS ?= 2
.DEFAULT_GOAL := test
CONFIGS = $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
BENCH ?=
CORNER ?= tt
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_GDS := build/layout/apamir_front.gds

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# The stock OpenROAD flow, for the flow bench, where this machine keeps it
export FLOW_HOME ?= /opt/orfs/flow
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: help test pytest function sim venv clean nodeset plots table datasheet crossings noise-parts layout layout-png flow ctrl-equiv model linearity logic

help:
	@echo "make test                      pytest, the layout and the model, then signoff run on each configuration in signoff/"
	@echo "make pytest                    the tests of the Python measurements"
	@echo "make layout                    build/layout/apamir_front.gds and its own rule figures"
	@echo "make layout-png                doc/img/apamir_front_layout.png from that GDS"
	@echo "make function                  the whole amplifier's transient at tt"
	@echo "make logic                     the control logic's reset test and its bench around the model"
	@echo "make sim BENCH=name CORNER=tt  one bench at one corner"
	@echo "make nodeset                   benches/apamir_nodeset*.inc from the settle bench at every corner and crossing"
	@echo "make plots                     doc/img from the last whole run"
	@echo "make table                     the README's table from the last whole run"
	@echo "make datasheet                 doc/datasheet.md's characteristics and pending rows from the last whole run"
	@echo "make crossings                 the short benches at every crossing, then doc/crossings.rst"
	@echo "make noise-parts               each block's share of the noise at 1 kHz, at the four corners"
	@echo "make flow                      rtl/apamir_ctrl.sv through the stock OpenROAD flow, its slack and violations"
	@echo "make ctrl-equiv                ip/apamir_ctrl.spice against the netlist of the last make flow, by Yosys"
	@echo "make model                     build/model/apamir.osdi from model/apamir.va (OpenVAF)"
	@echo "make linearity                 the model bench at each corner, then the model's full input-range sweep:"
	@echo "                               doc/linearity.rst, doc/img/gain_error.png, model_bandwidth.png, model_step.png"
	@echo "make venv, make clean"

test: pytest layout model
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

logic: venv model
	signoff sim $(CONFIG) logic --corner tt --out build/logic

# Every corner and crossing, at both common modes, in both views; JOBS runs at a time
nodeset: venv layout
	corners=$$( (python3 -m apamir.crossings names --config $(LIMITS)
	  python3 -m apamir.crossings names --config $(CROSSINGS)) | paste -sd, -)
	rm -rf build/nodeset
	# signoff sim ends with status 1 on every run that is not a sign-off; above 1 it stopped
	for view in extracted schematic; do
	  status=0
	  signoff sim $(NODESET) settle --corner $$corners --at vcm=0,0.3 $$([ $$view = schematic ] && echo --schematic) \
	    -j $(JOBS) --out build/nodeset/$$view || status=$$?
	  if [ "$$status" -gt 1 ]; then
	    echo "make nodeset: signoff sim stopped with status $$status ($$view)" >&2
	    exit 1
	  fi
	done
	python3 -m apamir.nodeset --out benches/apamir_nodeset.inc --amp-out benches/apamir_nodeset_amp.inc \
	  --bias-out benches/apamir_nodeset_bias.inc \
	  $$(for view in extracted schematic; do for run in build/nodeset/$$view/spec/settle/*/; do echo "$$view:$$run"; done; done)

plots: venv
	python3 -m apamir.plots --spec build/signoff/apamir/spec --out doc/img

table: venv
	python3 -m apamir.table --run build/signoff/apamir --readme README.md

datasheet: venv
	python3 -m apamir.datasheet --run build/signoff/apamir --datasheet doc/datasheet.md

# Not part of CI. signoff sim exits 1 when a row is missed, which is expected
# here; the table shows it. Any other status stops the target.
crossings: venv
	names=$$(python3 -m apamir.crossings names --config $(CROSSINGS))
	rm -rf build/crossings
	mkdir -p build/crossings
	# JOBS crossings at a time, each running its benches one after another: the transients take
	# minutes each, so a crossing's runs in parallel would wait on its longest
	echo "== crossings $$(echo $$names) (logs in build/crossings/NAME.log)"
	printf '%s\n' $$names | xargs -P $(JOBS) -I NAME sh -c \
	  'signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner NAME --samples 0 -j 1 --out build/crossings/NAME \
	     > build/crossings/NAME.log 2>&1; echo $$? > build/crossings/NAME.status'
	for corner in $$names; do
	  echo "== crossing $$corner"
	  grep '^row ' build/crossings/$$corner.log || true
	  status=$$(cat build/crossings/$$corner.status)
	  if [ "$$status" -gt 1 ]; then
	    echo "make crossings: signoff sim stopped with status $$status at $$corner" >&2
	    exit 1
	  fi
	done
	python3 -m apamir.crossings table --config $(CROSSINGS) --runs build/crossings --out doc/crossings.rst
	echo "make crossings: wrote doc/crossings.rst"

# Not part of CI
noise-parts: venv layout
	signoff sim $(NOISE_PARTS) noise_parts --corner tt,ss_cold,ff_hot,sf_hot -j $(JOBS) --out build/noise_parts
	for corner in tt ss_cold ff_hot sf_hot; do
	  echo "== $$corner"
	  grep '^# ' build/noise_parts/spec/noise_parts/$$corner/post.log
	done

flow:
	python3 -m apamir.flow --work build/flow

ctrl-equiv:
	python3 -m apamir.ctrl_equiv build/flow/results/ihp-sg13g2/apamir_ctrl/base/1_2_yosys.v

model: build/model/apamir.osdi

build/model/apamir.osdi: model/apamir.va
	mkdir -p build/model
	openvaf model/apamir.va -o $@

# Not part of CI. signoff sim exits 1 when a row is missed, which the document records; any
# other status stops the target, and apamir.linearity stops where a corner has no fitted card.
linearity: venv layout
	rm -rf build/linearity
	status=0
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot,sf_hot -j $(JOBS) --out build/linearity || status=$$?
	if [ "$$status" -gt 1 ]; then
	  echo "make linearity: signoff sim stopped with status $$status" >&2
	  exit 1
	fi
	python3 -m apamir.linearity --runs build/linearity --rst doc/linearity.rst --img doc/img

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
