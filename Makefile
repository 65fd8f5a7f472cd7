CARGO ?= cargo

# an empty HOME (as in CI) hides cargo in /root/.cargo/bin and the toolchains in /root/.rustup
ifeq ($(shell command -v cargo),)
export PATH := /root/.cargo/bin:$(PATH)
endif
ifndef RUSTUP_HOME
ifeq ($(wildcard $(HOME)/.rustup/toolchains/*),)
ifneq ($(wildcard /root/.rustup/toolchains/*),)
export RUSTUP_HOME := /root/.rustup
endif
endif
endif

OLOBANK := target/release/olobank
CELLS := hv_nmos hv_pmos mirror pair replica ota cap_array tail_bank ladder_segment channel bias
# the cells of each sign-off configuration
ARRAYS := array4 array8 array10
ARRAY_CELLS := bias ladder_segment $(ARRAYS)
CHANNEL_CELLS := $(filter-out bias,$(CELLS))
# cells with transistors, each of which must sit in a guard ring
TRANSISTOR_CELLS := hv_nmos hv_pmos mirror pair replica ota tail_bank channel bias
PYTHON ?= python3
PYTESTS := $(wildcard tests/python/test_*.py)

.PHONY: all views gds netlists toolchain test format clippy cargo-test pytest guard-ring lef-read signoff area transconductor bias-temperature studies mismatch bench clean

all: views

$(OLOBANK): $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock
	$(CARGO) build --release --locked -p olobank

views: $(OLOBANK)
	$(OLOBANK) views --out build $(CELLS) $(ARRAYS) > /dev/null

gds netlists: views

# rustfmt and clippy for make test, and every crate in Cargo.lock
toolchain:
	rustup component list --installed | grep -q '^rustfmt' || rustup component add rustfmt
	rustup component list --installed | grep -q '^clippy' || rustup component add clippy
	$(CARGO) fetch --locked

test: format clippy cargo-test pytest guard-ring lef-read signoff area

format:
	$(CARGO) fmt --all --check

clippy:
	$(CARGO) clippy --workspace --all-targets --locked -- -D warnings

cargo-test:
	$(CARGO) test --workspace --locked

pytest: views
ifneq ($(PYTESTS),)
	$(PYTHON) -m pytest -q $(PYTESTS)
endif

guard-ring: views
	$(PYTHON) checks/guard_ring.py $(TRANSISTOR_CELLS:%=build/gds/%.gds)

# every LEF in build/lef read by OpenROAD after the kit's technology LEF, and the MACRO line of lef21 0.2 refused
lef-read: views
	$(PYTHON) checks/lef_read.py $(CELLS:%=build/lef/%.lef) $(ARRAYS:%=build/lef/%.lef) build/lef/*.lef
	$(PYTHON) checks/lef_read.py --refused tests/cases/lef/hv_nmos_macro_semicolon.lef

signoff: views
	signoff run signoff/channel.toml
	signoff run signoff/array.toml

# the generator's box of each cell against the area that the last signoff run reported
area: signoff
	$(OLOBANK) area build/signoff/channel/report.json $(CHANNEL_CELLS)
	$(OLOBANK) area build/signoff/array/report.json $(ARRAY_CELLS)

# characterisation of the extracted ota at every corner, failing on any missing figure
transconductor: views
	rm -f build/transconductor.csv
	bash -o pipefail -c 'signoff sim signoff/channel.toml transconductor | tee build/transconductor.txt'
	$(PYTHON) benches/sim_figures.py transconductor build/transconductor.txt --csv build/transconductor.csv

# the bias cell's I_ref and segment step at 0, 27 and 85 C at tt; no row reads them, so signoff run leaves them out
bias-temperature: views
	bash -o pipefail -c 'signoff sim signoff/array.toml temperature --corner tt | tee build/bias_temperature.txt'

# schematic studies of the channel, outside sign-off: an 8/4 um mirror at the three corners, and THD
# with vf fed through the replica against vf held, for the 4/4 um bank and the drawn channel at tt;
# then the sweep bench's envelopes on the extracted array4 (doc/sweep.png) and its sweep durations on
# the schematic array4
STUDY := build/study
studies: views
	$(OLOBANK) views --out $(STUDY)/mirror_8_4 --set mirror_w=8 --set mirror_l=4 channel replica > /dev/null
	$(PYTHON) benches/study.py $(STUDY)/mirror_8_4/lvs ac $(STUDY)/mirror_8_4/ac tt slow_cold fast_hot
	$(OLOBANK) views --out $(STUDY)/bank_4_4 --set tail_w=4 --set mirror_w=3 --set mirror_l=3 channel replica > /dev/null
	$(PYTHON) benches/study.py $(STUDY)/bank_4_4/lvs feed $(STUDY)/bank_4_4/feed tt
	$(PYTHON) benches/study.py build/lvs feed $(STUDY)/drawn/feed tt
	bash -o pipefail -c 'signoff sim --corner tt signoff/array.toml sweep | tee $(STUDY)/sweep.txt'
	$(PYTHON) benches/sweep_plot.py build/signoff/array.sim.sweep/spec/sweep/tt doc/sweep.png \
		"signoff sim --corner tt signoff/array.toml sweep" "$$(git describe --always --dirty)"
	bash -o pipefail -c '$(PYTHON) benches/sweep_study.py build/spice $(STUDY)/sweep $(JOBS) 16 10 8 4 2 1 | tee $(STUDY)/sweep_study.txt'

# the tail bank against mismatch: 40 fixed-seed samples of each variant's schematic at tt
JOBS ?= $(shell nproc)
mismatch: views
	$(PYTHON) benches/mismatch.py benches/mismatch_variants.toml $(STUDY)/mismatch 40 $(JOBS)
	cp $(STUDY)/mismatch/mismatch.csv doc/mismatch.csv

# wall time of olobank views against the kit's own PCells for the same transistors, outside make test
BENCH_ARRAYS := array10 array60
bench: $(OLOBANK)
	$(OLOBANK) views --out build $(BENCH_ARRAYS) > /dev/null
	$(PYTHON) benches/generation.py $(BENCH_ARRAYS) --out build/bench/generation.txt

clean:
	rm -rf build target
