CARGO ?= cargo
# the project's python runs under the interpreter that carries the klayout module
PYTHON ?= $(or $(PYTHON_EXE),python3)
BIN := target/release/hue-ladder
DESIGNS := $(sort $(wildcard designs/*.toml))

.PHONY: all check test signoff netlists clean guard-rings reference decks settle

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
	$(PYTHON) -m unittest tests/test_guard_ring.py
	$(PYTHON) -m unittest tests/test_reference.py
	$(PYTHON) -m unittest tests/test_second_method.py
	$(PYTHON) -m unittest tests/test_mismatch_study.py
	$(PYTHON) -m unittest tests/test_device_stress.py
	$(PYTHON) -m unittest tests/test_topology_wells.py
	$(PYTHON) -m unittest tests/test_topology_cells.py
	$(PYTHON) -m unittest tests/test_decks.py
	$(PYTHON) -m unittest tests/test_settle_table.py
	$(PYTHON) -m unittest tests/test_netlist_edit.py
	$(PYTHON) -m unittest tests/test_drive_drop.py
	$(PYTHON) -m unittest tests/test_sizing_study.py
	$(PYTHON) -m unittest tests/test_latch_study.py
	sh benches/decks.sh build/decks
	for deck in build/decks/*.sp; do cmp $$deck benches/$$(basename $$deck) || exit 1; done
	$(PYTHON) benches/study/topology_cells.py | cmp - benches/study/topology_cells.spice
	$(PYTHON) checks/pending_history.py

# the bench decks typed out from their template
decks:
	sh benches/decks.sh

# the table of settled values from long runs of the extracted ladders at every corner, outside CI
settle: all
	sh benches/settle.sh

# every deep n-well closed by its tapped ring on the net that its description names
guard-rings: all
	$(PYTHON) checks/guard_ring.py $(DESIGNS) --gds-dir build/gds

# netgen comparison of the committed netlists with the references, and a steady
# run of three reference split stages, which must settle
REFERENCE_CELLS := conv_stage_first conv_stage_upper
SPLIT_REFERENCE_CELLS := split_stage_first split_stage_upper plain_stage_last

REFERENCE_RUN := build/reference-run

reference: all
	@status=0; for cell in $(REFERENCE_CELLS); do \
		sh checks/netgen_compare.sh netlists/$$cell.spice reference/conv_stage.spice $$cell || status=1; \
	done; for cell in $(SPLIT_REFERENCE_CELLS); do \
		sh checks/netgen_compare.sh netlists/$$cell.spice reference/split_stage.spice $$cell || status=1; \
	done; exit $$status
	@if [ -z "$(PDK_ROOT)" ]; then echo "reference: PDK_ROOT is not set" >&2; exit 1; fi
	sh benches/study/models.sh "$(STUDY_KIT)" $(REFERENCE_RUN)
	sh benches/study/topology_point.sh $(REFERENCE_RUN) ref3 ref3 tt 0.5 50k 3 4 out

signoff: all
	signoff run signoff/rectifier.toml

check: test guard-rings reference signoff

clean:
	rm -rf build

# schematic studies, outside CI
STUDY := build/study
STUDY_KIT = $(PDK_ROOT)/sky130A/libs.tech/combined

.PHONY: study study-models study-decks study-length study-topology

study: study-decks study-length study-topology

study-models:
	@if [ -z "$(PDK_ROOT)" ]; then echo "study: PDK_ROOT is not set" >&2; exit 1; fi
	sh benches/study/models.sh "$(STUDY_KIT)" $(STUDY)

study-decks: study-models
	sh benches/study/run.sh $(STUDY)/chopped_drive benches/study/chopped_drive.sp
	sh benches/study/run.sh $(STUDY)/device_forms benches/study/device_forms.sp

study-length: study-models
	sh benches/study/lengths.sh $(STUDY)

# JOBS points side by side, one ngspice thread each
study-topology: study-models
	JOBS=$(or $(JOBS),2) sh benches/study/topology.sh $(STUDY)
