# hiltile: build the cells, test, and sign off
CARGO ?= cargo
HILTILE := target/debug/hiltile
DESIGN := design/iamp
# a Python with KLayout's module, for the layout checks
PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all build checks check-centroid check-guardring test variants signoff views clean

all: signoff

$(HILTILE): Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
	$(CARGO) build --locked --workspace

build: $(HILTILE)
	$(HILTILE) build $(DESIGN) --out build

# own layout checks on every built cell
checks: check-centroid check-guardring

check-centroid: build
	$(PYTHON) checks/centroid.py build/gds/*.gds

check-guardring: build
	$(PYTHON) checks/guardring.py build/gds/*.gds

test: variants checks
	$(CARGO) test --locked --workspace
	$(PYTHON) tests/scripts/checks.py
	bash tests/scripts/m1_vgs.sh
	bash tests/scripts/mos_bins.sh
	sizing/mos_bins.sh build/mos_bins

# pair sizes and shapes beyond the amplifier's cells, through DRC, LVS and LEF
variants: $(HILTILE)
	$(HILTILE) build tests/cases/variants --out build/variants
	$(PYTHON) checks/centroid.py build/variants/gds/*.gds
	$(PYTHON) checks/guardring.py build/variants/gds/*.gds
	signoff run tests/cases/variants/variants.toml --only drc,lvs,lef

signoff: checks
	signoff run signoff/iamp.toml

# refresh the committed views after a deliberate change, then commit them
views: build
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/

clean:
	rm -rf build target
