# hiltile: build the cells, test, and sign off
CARGO ?= cargo
HILTILE := target/debug/hiltile
DESIGN := design/iamp

.PHONY: all build test signoff views clean

all: signoff

$(HILTILE): Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
	$(CARGO) build --locked --workspace

build: $(HILTILE)
	$(HILTILE) build $(DESIGN) --out build

test:
	$(CARGO) test --locked --workspace

signoff: build
	signoff run signoff/iamp.toml

# refresh the committed views after a deliberate change, then commit them
views: build
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/

clean:
	rm -rf build target
