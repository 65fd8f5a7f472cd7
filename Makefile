CARGO ?= cargo
OLOBANK := target/release/olobank
CELLS := hv_nmos hv_pmos mirror pair replica ota
SCHEMATICS := channel
PYTHON ?= python3
PYTESTS := $(wildcard tests/python/test_*.py)

.PHONY: all views gds netlists test cargo-test pytest guard-ring signoff area transconductor clean

all: views

$(OLOBANK): $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock
	$(CARGO) build --release --locked -p olobank

views: $(OLOBANK)
	$(OLOBANK) views --out build $(CELLS) $(SCHEMATICS) > /dev/null

gds netlists: views

test: cargo-test pytest guard-ring signoff area

cargo-test:
	$(CARGO) test --workspace --locked

pytest: views
ifneq ($(PYTESTS),)
	$(PYTHON) -m pytest -q $(PYTESTS)
endif

guard-ring: views
	$(PYTHON) checks/guard_ring.py $(CELLS:%=build/gds/%.gds)

signoff: views
	signoff run signoff/channel.toml

# the generator's box of each cell against the area that the last signoff run reported
area: signoff
	$(OLOBANK) area build/signoff/channel/report.json $(CELLS)

# characterisation of the extracted ota at every corner; figures land in each corner's post.log
transconductor: views
	signoff sim signoff/channel.toml transconductor

clean:
	rm -rf build target
