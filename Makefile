CARGO ?= cargo
OLOBANK := target/release/olobank
CELLS := hv_nmos hv_pmos mirror pair replica ota cap_array tail_bank ladder_segment channel
# cells with transistors, each of which must sit in a guard ring
TRANSISTOR_CELLS := hv_nmos hv_pmos mirror pair replica ota tail_bank channel
PYTHON ?= python3
PYTESTS := $(wildcard tests/python/test_*.py)

.PHONY: all views gds netlists test format clippy cargo-test pytest guard-ring signoff area transconductor studies clean

all: views

$(OLOBANK): $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock
	$(CARGO) build --release --locked -p olobank

views: $(OLOBANK)
	$(OLOBANK) views --out build $(CELLS) > /dev/null

gds netlists: views

test: format clippy cargo-test pytest guard-ring signoff area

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

signoff: views
	signoff run signoff/channel.toml

# the generator's box of each cell against the area that the last signoff run reported
area: signoff
	$(OLOBANK) area build/signoff/channel/report.json $(CELLS)

# characterisation of the extracted ota at every corner, failing on any missing figure
transconductor: views
	rm -f build/transconductor.csv
	bash -o pipefail -c 'signoff sim signoff/channel.toml transconductor | tee build/transconductor.txt'
	$(PYTHON) benches/sim_figures.py transconductor build/transconductor.txt --csv build/transconductor.csv

# schematic studies of the channel, outside sign-off: an 8/4 um mirror, and gm4's tail unit at half width
STUDY := build/study
studies: views
	$(OLOBANK) views --out $(STUDY)/mirror_8_4 --set mirror_w=8 --set mirror_l=4 channel replica > /dev/null
	$(PYTHON) benches/study.py $(STUDY)/mirror_8_4/lvs ac $(STUDY)/mirror_8_4/ac tt slow_cold fast_hot
	mkdir -p $(STUDY)/gm4_tail_half/lvs
	cp build/lvs/replica.spice $(STUDY)/gm4_tail_half/lvs/
	sed -E 's/^(Xtail_\S+_t4_f0 t4 vf vss vss sg13_hv_nmos) w=4u /\1 w=2u /' build/lvs/channel.spice > $(STUDY)/gm4_tail_half/lvs/channel.spice
	! cmp -s build/lvs/channel.spice $(STUDY)/gm4_tail_half/lvs/channel.spice
	$(PYTHON) benches/study.py $(STUDY)/gm4_tail_half/lvs ac $(STUDY)/gm4_tail_half/ac tt slow_cold fast_hot

clean:
	rm -rf build target
