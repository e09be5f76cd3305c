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

# schematic studies, outside CI
STUDY := build/study
STUDY_KIT = $(PDK_ROOT)/sky130A/libs.tech/combined

.PHONY: study study-models study-decks study-length

study: study-decks study-length

study-models:
	@if [ -z "$(PDK_ROOT)" ]; then echo "study: PDK_ROOT is not set" >&2; exit 1; fi
	sh benches/study/models.sh "$(STUDY_KIT)" $(STUDY)

study-decks: study-models
	sh benches/study/run.sh $(STUDY)/chopped_drive benches/study/chopped_drive.sp
	sh benches/study/run.sh $(STUDY)/device_forms benches/study/device_forms.sp

study-length: study-models
	sh benches/study/lengths.sh $(STUDY)
