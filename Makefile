# hiltile: build the cells, test, and sign off
CARGO ?= cargo
HILTILE := target/debug/hiltile
DESIGN := design/iamp
# a Python with KLayout's module, for the layout checks
PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all build cells checks check-centroid check-guardring check-balance test tables sizing variants signoff views clean bench

all: signoff

$(HILTILE): Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
	$(CARGO) build --locked --workspace

build: $(HILTILE)
	$(HILTILE) build $(DESIGN) --out build

# the cells alone, without the block, for the faults that plant a bug in one generator
cells: $(HILTILE)
	$(HILTILE) build $(DESIGN) --out build --cells

# own layout checks on every built cell
checks: check-centroid check-guardring

# the primitive checks read each cell alone; the tiled block holds them all as subcells
BLOCK_GDS := build/gds/iamp.gds

# resistor arrays hold no MOS devices, so the centroid check reads every other cell
RESISTOR_CELLS := iamp_r1 iamp_r2 iamp_vcm iamp_rloop
check-centroid: cells
	$(PYTHON) checks/centroid.py $(filter-out $(RESISTOR_CELLS:%=build/gds/%.gds) $(BLOCK_GDS),$(wildcard build/gds/*.gds))

# the MiM arrays hold no MOS or resistor body to guard
CAPACITOR_CELLS := iamp_tee_a iamp_tee_b iamp_gcap iamp_cmcap
check-guardring: cells
	$(PYTHON) checks/guardring.py $(filter-out $(CAPACITOR_CELLS:%=build/gds/%.gds) $(BLOCK_GDS),$(wildcard build/gds/*.gds))

# wiring balance of the matched cells from their extracted netlists; a miss fails unless
# signoff/pending lists it as checks:balance:CELL
BALANCED := iamp_cmfbpair iamp_cmfbload iamp_m5pair iamp_m3pair iamp_nmirror iamp_cascode iamp_pmirror iamp_nbias iamp_pbias \
	iamp_inquad iamp_shiftquad iamp
check-balance: build
	signoff extract signoff/iamp.toml $(BALANCED)
	python3 checks/balance.py --pending signoff/pending $(BALANCED:%=build/extracted/%.spice)

test: variants checks check-balance tables
	$(CARGO) test --locked --workspace
	$(PYTHON) tests/scripts/checks.py
	python3 tests/scripts/test_gmid.py
	python3 tests/scripts/test_sizing.py
	python3 tests/scripts/test_benches.py
	python3 tests/scripts/test_balance.py
	bash tests/scripts/test_build_time.sh
	bash tests/scripts/m1_vgs.sh
	bash tests/scripts/mos_bins.sh
	sizing/mos_bins.sh build/mos_bins

# gm/Id tables for hand sizing, one single-threaded ngspice run per table, so use make -j
TABLE_DEVICES := nfet_01v8 pfet_01v8
TABLE_PROCESSES := tt ss ff sf fs
TABLE_TEMPS := -40 27 85
TABLES := $(foreach device,$(TABLE_DEVICES),$(foreach process,$(TABLE_PROCESSES),\
	$(foreach temp,$(TABLE_TEMPS),build/tables/$(device)_$(process)_$(temp).csv)))

tables: $(TABLES)

build/tables/%.csv: sizing/gmid.sh sizing/gmid.sp.in
	sizing/gmid.sh $* build/tables

# hand sizing of the amplifier with its budget lines at every corner and crossing, kept out
# of CI; SIZING_JOBS sets how many points run at once
sizing: tables $(HILTILE)
	python3 sizing/iamp.py

# pair, mirror, pocket, resistor, switch, inverter and MiM cases beyond the amplifier's cells,
# through DRC, LVS and LEF
variants: $(HILTILE)
	$(HILTILE) build tests/cases/variants --out build/variants
	$(PYTHON) checks/centroid.py build/variants/gds/*.gds
	$(PYTHON) checks/guardring.py build/variants/gds/*.gds
	signoff run tests/cases/variants/variants.toml --only drc,lvs,lef
	$(HILTILE) build tests/cases/pocket --out build/pocket
	$(PYTHON) checks/centroid.py build/pocket/gds/*.gds
	$(PYTHON) checks/guardring.py build/pocket/gds/*.gds
	signoff run tests/cases/pocket/pocket.toml --only drc,lvs,lef
	$(HILTILE) build tests/cases/resarray --out build/resarray
	$(PYTHON) checks/guardring.py build/resarray/gds/*.gds
	signoff run tests/cases/resarray/resarray.toml --only drc,lvs,lef
	$(HILTILE) build tests/cases/switches --out build/switches
	$(PYTHON) checks/centroid.py build/switches/gds/*.gds
	$(PYTHON) checks/guardring.py build/switches/gds/*.gds
	signoff run tests/cases/switches/switches.toml --only drc,lvs,lef
	$(HILTILE) build tests/cases/mim --out build/mim
	$(PYTHON) checks/centroid.py build/mim/gds/*.gds
	signoff run tests/cases/mim/mim.toml --only drc,lvs,lef

signoff: checks
	signoff run signoff/iamp.toml

# refresh the committed views after a deliberate change, then commit them
views: build
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/

clean:
	rm -rf build target

# time of the whole block's build against the kit's Magic generator drawing one nfet
bench:
	$(CARGO) build --release --locked --workspace
	benches/build_time.sh target/release/hiltile
