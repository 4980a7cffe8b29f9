# ------------------------------------------------------------------------------
# Makefile  sourcewake build, benches and tests
# ------------------------------------------------------------------------------

CONFIG   := signoff/sourcewake.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ibias vref divider comparator clamp driver switch
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
SIM      := signoff sim $(CONFIG)
RECORD   := build/records

ROW_BENCHES   := iq ramp trim coldstart cycle clamp clampstab startup delay ron
BLOCK_BENCHES := pvcell ibias_current vref_code vref_supply divider_step \
                 comparator_trip clamp_dc clamp_loop driver_edge driver_slow \
                 well_junction

.PHONY: all netlist test tcltest signoff run benches records \
        sweep-kpar product-ramp-hot clamp-codes iq-hot clean
all: netlist

# ---------------------------------------------------------------- netlists
netlist: $(NETLISTS)

# Cells are netlisted one at a time; xschem needs ~/.xschem even in batch.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

# ---------------------------------------------------------------- tests
test: netlist tcltest signoff

tcltest:
	tclsh tests/all.tcl

signoff: netlist
	signoff run $(CONFIG)

# ---------------------------------------------------------------- benches
# One bench at the typical corner: make bench-ramp
bench-%: netlist
	$(SIM) $* --corner tt

benches: netlist
	@for bench in $(ROW_BENCHES) $(BLOCK_BENCHES); do \
	  $(SIM) $$bench --corner tt || exit 1; \
	done

# Product cycle on the 10 uF store at 50 nA, typical corner
run: netlist
	$(SIM) cycle --corner tt --at iph=50n

# ---------------------------------------------------------------- recorded runs
# Longer sweeps outside CI; each leaves its output in build/records/.
records: sweep-kpar product-ramp-hot clamp-codes iq-hot

sweep-kpar: netlist
	@mkdir -p $(RECORD)
	$(SIM) pvcell --corner tt --at temp=27,70 --at kpar=0,0.1,0.2,0.3 \
	  | tee $(RECORD)/sweep-kpar.txt

product-ramp-hot: netlist
	@mkdir -p $(RECORD)
	$(SIM) cycle_hot --corner tt --at temp=70 --at iph=50n --at length=200 | tee $(RECORD)/product-ramp-hot.txt

clamp-codes: netlist
	@mkdir -p $(RECORD)
	$(SIM) clamp --corner tt --at code=0,15 | tee $(RECORD)/clamp-codes.txt
	$(SIM) clamp --corner ff --at code=0,15 | tee -a $(RECORD)/clamp-codes.txt

iq-hot: netlist
	@mkdir -p $(RECORD)
	$(SIM) iq --corner tt --at temp=70 | tee $(RECORD)/iq-hot.txt

clean:
	rm -rf build
