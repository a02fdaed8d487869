# Build, test and sign off the tia front end
CARGO ?= cargo
PYTHON3 ?= python3
TILESIZER := target/release/tilesizer

.PHONY: build layout test signoff cases clean

build:
	$(CARGO) build --release --locked

layout: build
	$(TILESIZER) layout tia

test: layout
	$(CARGO) test --release --locked
	$(TILESIZER) check tia
	$(PYTHON3) -m docutils --halt=warning doc/design_review.rst /dev/null

signoff: layout
	signoff run signoff/tia.toml

# The planted layout cases in build/cases, to look at; the tests draw their own
cases: layout
	klayout -b -r tests/cases/make_cases.py -rd src=build/gds/tia.gds -rd out=build/cases

clean:
	rm -rf build
