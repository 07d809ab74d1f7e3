# icemargin

PYTHON ?= python3
CORNER ?= ss_1v62_85
CORNERS := tt_1v80_25 ss_1v62_85 ff_1v98_m40 sf_1v62_85 fs_1v62_m40
CONFIG := signoff/icemargin.toml

# sign-off runs at once: the cores, and no more than about 3.5 GB of memory a macro run
JOBS ?= $(shell cores=$$(nproc); memory=$$(awk '/^MemAvailable:/ {print int($$2 / 3670016)}' /proc/meminfo); \
	n=$$cores; [ $$memory -lt $$n ] && n=$$memory; [ $$n -lt 1 ] && n=1; echo $$n)

# abc can hang where TERM is unset and TMPDIR is long
export TMPDIR := /tmp
export TERM ?= xterm

.PHONY: all setup control netlists cell mc trim band test signoff plots clean gds layout model

all: control

# Python packages the product imports
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@touch $@

# control logic, synthesised onto sky130_fd_sc_hd, placed and routed by the stock flow,
# and written as SPICE with its extracted wire loads and its cells extracted from their layouts
control: build/control/icemargin_control.spice

build/control/icemargin_control.spice: rtl/icemargin_control.sv flow/control_synth.tcl flow/config.mk \
		flow/icemargin_control.sdc flow/dont_touch.tcl flow/pre_cts.tcl flow/post_cts.tcl flow/final_sta.tcl \
		icemargin/control_netlist.py icemargin/logic_flow.py icemargin/kit_cells.py
	@mkdir -p build/control
	$(PYTHON) -m icemargin.logic_flow --work build/control
	$(PYTHON) -m icemargin.kit_cells build/control/icemargin_control_routed.json build/control/kit_cells.spice
	$(PYTHON) -m icemargin.control_netlist build/control/icemargin_control_routed.json $@ \
	  --spef build/control/flow/results/sky130hd/icemargin_control/base/6_final.spef \
	  --cell-library build/control/kit_cells.spice

# generated netlists, typed out again from their scripts
netlists:
	$(PYTHON) spice/icemargin_array.py
	$(PYTHON) spice/icemargin_decoder.py

# butterfly curves, read SNM, threshold sensitivities and the second finger's gain
cell: setup
	$(PYTHON) -m icemargin.cell_study

# fixed-seed mismatch run of read SNM, write margin and sense offset at one corner
mc: setup
	$(PYTHON) -m icemargin.mismatch_report $(CORNER)

# trim code and bitline split at every corner
trim: setup control
	@for corner in $(CORNERS); do \
	  echo "trim at $$corner"; \
	  signoff sim $(CONFIG) trim --corner $$corner --out build/trim/$$corner || exit 1; \
	done
	@echo "| Corner | Code | Split (mV) |"; echo "|---|---|---|"; \
	for corner in $(CORNERS); do \
	  code=$$(awk -F, '$$1=="trim_code"{print $$3}' build/trim/$$corner/spec/values.csv); \
	  split=$$(awk -F, '$$1=="bitline_split"{print $$3}' build/trim/$$corner/spec/values.csv); \
	  echo "| $$corner | $$code | $$split |"; \
	done | tee build/trim/codes.md

# solver band: the trim read at one corner with the macro decks' settings and with tight ones
band: setup control
	signoff sim $(CONFIG) trim --corner $(CORNER) --out build/band/$(CORNER)/macro
	ICEMARGIN_SOLVER=tight signoff sim $(CONFIG) trim --corner $(CORNER) --out build/band/$(CORNER)/tight
	$(PYTHON) -m icemargin.band build/band/$(CORNER)/macro/spec/trim/$(CORNER) build/band/$(CORNER)/tight/spec/trim/$(CORNER)

# real-number model: fit from block runs at typical, and its access time against the extracted transistors
model: setup control gds
	signoff sim $(CONFIG) model --corner tt_1v80_25 --out build/model
	cp build/model/spec/model/tt_1v80_25/icemargin_model_params.svh model/

# product tests
test: setup control
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration; only SIGNOFF PASS is signed off
signoff: setup control gds
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

clean:
	rm -rf build

# every datasheet plot in doc/ from one sign-off run
RUN ?= build/signoff/icemargin
plots: setup
	$(PYTHON) -m icemargin.plots $(RUN)

# drawn array, and the bit cell with two and with one pull-down finger a side for its area
gds:
	$(PYTHON) layout/icemargin_array.py build/layout/icemargin_array.gds
	$(PYTHON) layout/icemargin_array.py --cell-only build/layout/icemargin_bitcell_2f.gds
	$(PYTHON) layout/icemargin_array.py --cell-only --fingers 1 build/layout/icemargin_bitcell_1f.gds

# DRC, LVS and capacitance extraction of the drawn array, then its bitline coupling
layout: gds
	signoff run signoff/icemargin_array.toml
	$(PYTHON) layout/bitline_coupling.py build/signoff/icemargin_array/netlists/icemargin_array.spice
