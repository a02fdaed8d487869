# Build, test and sign off the tia front end
CARGO ?= cargo
PYTHON3 ?= python3
TILESIZER := target/release/tilesizer
# The sources that shape the characterisation tables; a change to one sweeps again
LUT_SOURCES := src/spice.rs src/pdk.rs src/lut/mod.rs src/lut/sweep.rs src/lut/table.rs

.PHONY: build layout lut size test signoff cases plots pictures clean

build:
	$(CARGO) build --release --locked

# Every drawn cell from the design file, and the abstract of the top cell
layout: size
	$(TILESIZER) layout tia
	$(TILESIZER) lef tia

# The gm/ID tables of both hv devices at the six corners, on all cores
lut: build/lut/manifest.json

build/lut/manifest.json: $(LUT_SOURCES) | build
	$(TILESIZER) charac --pdk ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos

# The default design from the tables: build/tia.spice, build/tia/design.json and report.md
size: lut
	$(TILESIZER) size tia --rf 5k --cpd 5p --ib 40u --x 0.1 --k 7

test: layout lut size
	$(CARGO) test --release --locked
	$(TILESIZER) check tia
	$(TILESIZER) check lut
	$(TILESIZER) check op
	$(TILESIZER) check stability
	$(TILESIZER) check supply
	signoff extract signoff/tia.toml tia_core iref
	cat build/extracted/tia_core.spice build/extracted/iref.spice > build/extracted/loop.spice
	$(TILESIZER) check stability --extracted --netlist build/extracted/loop.spice
	$(TILESIZER) check wiring --nets inp,inn,g8a,g8b
	$(PYTHON3) -m docutils --halt=warning doc/design_review.rst /dev/null
	$(PYTHON3) doc/plots/test_datasheet.py
	$(PYTHON3) -m unittest doc/plots/test_recovery_sweep.py

signoff: layout size
	signoff run signoff/tia.toml

# The planted layout cases in build/cases, to look at; the tests draw their own
cases: layout
	klayout -b -r tests/cases/make_cases.py -rd src=build/gds/tia.gds -rd out=build/cases

# The datasheet figures in doc/img from the last sign-off run, with matplotlib in a venv of its
# own, and the recovery against pulse height at tt and ss_cold on the schematic of the sized
# design, with and without dynamic biasing (84 tran runs, four at a time)
plots: size
	test -x build/plotenv/bin/python || $(PYTHON3) -m venv build/plotenv
	build/plotenv/bin/python -m pip install --quiet matplotlib==3.10.8
	build/plotenv/bin/python doc/plots/datasheet.py build/signoff/tia --out doc/img
	build/plotenv/bin/python doc/plots/recovery_sweep.py --jobs 4 --out doc/img/recovery_pulse.png \
		--label "schematic build/tia.spice of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- src benches || echo -dirty)"

# A picture of each drawn cell in doc/img, which names the commit that drew it. A tree whose
# sources differ from that commit marks it -dirty, since the picture would not match it.
PICTURE_CELLS := tia_input tia_fb iref tia_core tia
pictures: layout
	commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- src Cargo.toml Cargo.lock Makefile || echo -dirty); \
	for cell in $(PICTURE_CELLS); do \
		klayout -b -r doc/plots/cell_picture.py -rd gds=build/gds/tia.gds -rd cell=$$cell \
			-rd out=doc/img/$${cell}_layout.png -rd commit=$$commit || exit 1; \
	done

clean:
	rm -rf build
