# hiltile: build the cells, test, and sign off
CARGO ?= cargo
HILTILE := target/debug/hiltile
DESIGN := design/iamp

.PHONY: all build test variants signoff views clean

all: signoff

$(HILTILE): Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
	$(CARGO) build --locked --workspace

build: $(HILTILE)
	$(HILTILE) build $(DESIGN) --out build

test: variants
	$(CARGO) test --locked --workspace
	bash tests/scripts/m1_vgs.sh
	bash tests/scripts/mos_bins.sh
	sizing/mos_bins.sh build/mos_bins

# pair sizes and shapes beyond the amplifier's cells, through DRC, LVS and LEF
variants: $(HILTILE)
	$(HILTILE) build tests/cases/variants --out build/variants
	signoff run tests/cases/variants/variants.toml --only drc,lvs,lef

signoff: build
	signoff run signoff/iamp.toml

# refresh the committed views after a deliberate change, then commit them
views: build
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/

clean:
	rm -rf build target
