CARGO ?= cargo
# the project's python runs under the interpreter that carries the klayout module
PYTHON ?= $(or $(PYTHON_EXE),python3)
BIN := target/release/hue-ladder
DESIGNS := $(sort $(wildcard designs/*.toml))

.PHONY: all check test signoff netlists clean

all:
	$(CARGO) build --release --locked
	$(BIN) build $(DESIGNS) --out build

# copy the netlists that make writes into the committed folder
netlists: all
	mkdir -p netlists
	cp build/netlists/*.spice netlists/

test: all
	$(CARGO) test --release --locked
	$(PYTHON) -m unittest tests/test_pending_history.py
	$(PYTHON) checks/pending_history.py

signoff: all
	signoff run signoff/rectifier.toml

check: test signoff

clean:
	rm -rf build
