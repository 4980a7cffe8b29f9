# ------------------------------------------------------------------------------
# Makefile  sourcewake build, benches and tests
# ------------------------------------------------------------------------------

CONFIG   := signoff/sourcewake.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ibias vref divider comparator clamp driver switch
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS)) \
            $(patsubst %,build/xschem/%.lvs.spice,comparator driver switch)
SIM      := signoff sim $(CONFIG)
MODEL    := build/model/sourcewake.osdi
RECORD   := build/records

ROW_BENCHES   := iq ramp trim coldstart cycle clamp clampstab startup delay ron \
                 slopes en_slow model
BLOCK_BENCHES := pvcell ibias_current vref_code vref_supply divider_step \
                 comparator_trip clamp_dc clamp_loop driver_edge driver_slow \
                 well_junction switch_leak

.PHONY: all netlist model test tcltest signoff run benches records \
        sweep-kpar product-ramp-hot clamp-codes iq-hot en-toggle \
        mismatch photocurrent product-coldstart release-crossings \
        divider-corners slopes-matrix crossings model-cycle clean
all: netlist model

# ---------------------------------------------------------------- netlists
netlist: $(NETLISTS)

# Cells are netlisted one at a time; xschem needs ~/.xschem even in batch.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

# The drawn cells are matched without their wire-load estimates (cparasitic),
# which the extracted netlist replaces with the drawn wiring.
build/xschem/%.lvs.spice: build/xschem/%.spice
	grep -v ' cparasitic ' $< > $@

# ---------------------------------------------------------------- model
# The model bench loads the compiled model itself, so every target that can
# run it builds the model first.
model: $(MODEL)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@

# ---------------------------------------------------------------- tests
# Every configuration in signoff/ is run, each ending in its own verdict line;
# a failed one does not stop the others.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlist model tcltest ruletest layout rules signoff

tcltest:
	tclsh tests/all.tcl

signoff: netlist model layout
	@status=0; for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# ---------------------------------------------------------------- benches
# One bench at the typical corner: make bench-ramp
bench-%: netlist model layout
	$(SIM) $* --corner tt

benches: netlist model layout
	@for bench in $(ROW_BENCHES) $(BLOCK_BENCHES); do \
	  $(SIM) $$bench --corner tt || exit 1; \
	done

# Product cycle on the 10 uF store at 50 nA, typical corner
run: netlist model layout
	$(SIM) cycle --corner tt --at iph=50n

# ---------------------------------------------------------------- recorded runs
# Longer sweeps outside CI; each leaves its output in build/records/.
records: sweep-kpar product-ramp-hot clamp-codes iq-hot product-coldstart \
         release-crossings divider-corners slopes-matrix model-cycle

sweep-kpar: netlist model layout
	@mkdir -p $(RECORD)
	$(SIM) pvcell --corner tt --at temp=27,70 --at kpar=0,0.1,0.2,0.3 \
	  | tee $(RECORD)/sweep-kpar.txt

product-ramp-hot: netlist model layout
	@mkdir -p $(RECORD)
	$(SIM) cycle_hot --corner tt --at temp=70 --at iph=50n --at length=200 | tee $(RECORD)/product-ramp-hot.txt

clamp-codes: netlist model layout
	@mkdir -p $(RECORD)
	$(SIM) clamp --corner tt --at code=0,15 | tee $(RECORD)/clamp-codes.txt
	$(SIM) clamp --corner ff --at code=0,15 | tee -a $(RECORD)/clamp-codes.txt

iq-hot: netlist model layout
	@mkdir -p $(RECORD)
	$(SIM) iq --corner tt --at temp=70 | tee $(RECORD)/iq-hot.txt

# The 10 uF store from 0 V on the stack alone at 50 nA, tt at 0, 27, 70 C
product-coldstart: netlist model layout
	@mkdir -p $(RECORD)
	$(SIM) product_coldstart --corner tt --at iph=50n --at temp=0,27,70 \
	  | tee $(RECORD)/product-coldstart.txt

# Wake and release at the crossings ss, 70 C and ff, 0 C, 30 samples each
release-crossings: netlist model layout
	@mkdir -p $(RECORD)
	$(SIM) ramp --corner ss --at temp=70 --samples 30 | tee $(RECORD)/release-crossings.txt
	$(SIM) ramp --corner ff --at temp=0 --samples 30 | tee -a $(RECORD)/release-crossings.txt

# The divider's step at the capacitor corners crossed against the transistors
divider-corners: netlist model layout
	@mkdir -p $(RECORD)
	signoff sim signoff/records/crossings.toml divider_step \
	  --corner tt,ss,ff,ss_capbcs,ff_capwcs | tee $(RECORD)/divider-corners.txt

# Each block's shortest bench at the crossed corners. The divider's bench
# sweeps storage itself, down to 0.5 V, so it takes no low-storage corner.
CROSSING_BENCHES := ibias_current vref_code comparator_trip clamp_dc driver_edge \
                    switch_leak
crossings: netlist model layout
	@mkdir -p $(RECORD)
	@rm -f $(RECORD)/crossings.txt
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/records/crossings.toml $$bench \
	    --corner ss_hot,ff_cold,ff_hot_low,ss_capbcs,ff_capwcs \
	    >> $(RECORD)/crossings.txt 2>&1 || status=1; \
	done; \
	signoff sim signoff/records/crossings.toml divider_step \
	  --corner ss_hot,ff_cold,ss_capbcs,ff_capwcs \
	  >> $(RECORD)/crossings.txt 2>&1 || status=1; \
	cat $(RECORD)/crossings.txt; exit $${status:-0}

# Every slope of the slopes bench at every corner, both ends of temperature
slopes-matrix: netlist model layout
	@mkdir -p $(RECORD)
	$(SIM) slopes --corner tt,ss,ff --at temp=0,70 \
	  --at slope=0.1,20,1000,10000,step | tee $(RECORD)/slopes-matrix.txt

# EN taken low and high again at three storage levels
en-toggle: netlist model layout
	@mkdir -p $(RECORD)
	$(SIM) en_toggle --corner tt --at level=0.5,0.95,1.2 | tee $(RECORD)/en-toggle.txt

# 100 fixed seeds of the untrimmed ramp, against the 12 samples in CI
mismatch: netlist model layout
	@mkdir -p $(RECORD)
	$(SIM) ramp --corner tt --samples 100 | tee $(RECORD)/mismatch.txt

# Cold start and cycle at the four photocurrents, both ends of temperature
photocurrent: netlist model layout
	@mkdir -p $(RECORD)
	@for corner in tt ss ff; do \
	  $(SIM) coldstart --corner $$corner --at temp=0,70 --at iph=50n,100n,200n,500n; \
	  $(SIM) cycle --corner $$corner --at temp=0,70 --at iph=50n,100n,200n,500n; \
	done | tee $(RECORD)/photocurrent.txt

# The behavioural model's cycles on the 10 uF store at 50 nA, tt, 27 C, and
# its picture. The model bench runs first and its printed parameters are
# passed to the cycle deck; the record is the model's, not the transistors'.
model-cycle: SHELL := /bin/bash
model-cycle: .SHELLFLAGS := -o pipefail -c
model-cycle: netlist model layout
	@mkdir -p $(RECORD)
	@rm -f $(RECORD)/model-cycle.txt $(RECORD)/model-cycle-waves.txt
	echo "Behavioural model record, not the transistors': tt, 27 C, 10 uF store at 50 nA" \
	  | tee $(RECORD)/model-cycle.txt
	$(SIM) model --corner tt | tee -a $(RECORD)/model-cycle.txt
	parameters=$$(grep -o 'param_[a-z_]*=[-+0-9.eE]*' $(RECORD)/model-cycle.txt \
	  | sed 's/^param_/--at /'); \
	test -n "$$parameters" || { echo "model-cycle: the model bench printed no parameters"; exit 1; }; \
	$(SIM) model_cycle --corner tt $$parameters | tee -a $(RECORD)/model-cycle.txt
	$(or $(PYTHON_EXE),python3) scripts/plot_model_cycle.py

clean:
	rm -rf build

# ---------------------------------------------------------------- layout
# Magic is given the kit's start-up file, so an empty HOME is fine, but it
# crashes with HOME unset, which then points at the build folder. A script
# that stops half-way leaves no GDS, which the test catches.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := switch driver comparator

.PHONY: layout layout-png
layout: $(patsubst %,build/layout/%.gds,$(LAYOUTS))

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	HOME="$${HOME:-$(CURDIR)/build/layout}" \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

# Committed pictures for the datasheet
layout-png: layout
	$(or $(PYTHON_EXE),python3) layout/pictures.py $(LAYOUTS)

# ---------------------------------------------------------------- layout rules
RULES_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: ruletest rules
ruletest:
	$(RULES_PYTHON) tests/rules_test.py

rules:
	$(RULES_PYTHON) layout/rules.py build/layout/comparator.gds \
	  build/layout/driver.gds build/layout/switch.gds

# Leaf cell pictures for the documents, drawn through a private Xvfb
cell-pictures:
	scripts/render_cells.sh
