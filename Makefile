SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
BIN := target/release/zone-drift
JOBS ?= $(shell nproc)
SET ?= kit
export TIMEFORMAT := stage time %0R s

REPORTS := build/reports
KIT_LIBS = $(wildcard build/lib/kit/*/zone_drift_kit_*.lib)
OWN_LIBS = $(wildcard build/lib/own/*/zone_drift_own_*.lib)
DRIFT := build/drift
CASES := tests/cases/drift
# record of a run of the drift set, saved under a name by `save`
record = build/runs/$$(cat $(DRIFT)/$(1).run)/manifest.json
save = cp build/runs/drift.last $(DRIFT)/$(1).run
report = build/report/drift-$$(cat $(DRIFT)/$(1).run)-$$(cat $(DRIFT)/$(2).run).csv
# the nfet threshold moves every arc edge of einvp_1 and its pull-down, while its pull-up and the
# fall capacitance of A stay within tolerance
MODEL_FLAGS := */combinational/fall,*/combinational/rise,*/three_state_enable/fall,*/three_state_enable/rise,*/three_state_disable/fall,*/three_state_disable/rise,*/resistance/fall,*/z_capacitance/fall,*/z_capacitance/rise,*/enable_capacitance/fall,*/enable_capacitance/rise,*/input_capacitance/rise

.PHONY: all bin lib own-lib signoff-all merge test unit lock ci-lib ci-own mapping verilog sample sample-lib fault-pulldown drift-sample drift first-pass prune signoff checks bench fault-einvn fault-corner-key flagged pending clean

all: lib

bin:
	cargo build --release --locked

# characterise the embedded default spec and merge the fragments; points already in build/cache are not simulated again
lib: bin
	$(BIN) run -j $(JOBS) --build build --set kit
	$(MAKE) --no-print-directory merge SET=kit

# the own drivers at every corner of spec/own.toml, for the release configuration
own-lib: bin
	$(BIN) run spec/own.toml -j $(JOBS) --build build --set own
	$(MAKE) --no-print-directory merge SET=own

# the release configurations on the full build of each set
signoff-all:
	signoff run signoff/kit.toml | tail -n 1
	signoff run signoff/own.toml | tail -n 1

# one library per corner of the set's last run, from the fragments that its record names
merge:
	$(BIN) merge build/runs/$$(cat build/runs/$(SET).last)/manifest.json --set $(SET) --build build

test: bin
	time $(MAKE) --no-print-directory unit
	time $(MAKE) --no-print-directory lock
	time $(MAKE) --no-print-directory ci-lib
	time $(MAKE) --no-print-directory ci-own
	time $(MAKE) --no-print-directory mapping
	time $(MAKE) --no-print-directory drift
	time $(MAKE) --no-print-directory first-pass
	time $(MAKE) --no-print-directory prune
	time $(MAKE) --no-print-directory signoff
	time $(MAKE) --no-print-directory checks
	$(MAKE) --no-print-directory pending

# the lib tests run without the PDK and ngspice, so that one needing either fails here
unit:
	cargo fmt --check
	env -u PDK_ROOT PATH="$$(dirname "$$(command -v cargo)"):/usr/bin:/bin" cargo test --release --locked --lib
	cargo test --release --locked --test '*'

# each configuration reads signoff/pending under its own name
lock:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config --only lock | tail -n 1; \
	done

ci-lib:
	rm -rf build/cells/kit build/lib/kit build/runs $(REPORTS)
	$(BIN) run spec/ci.toml -j $(JOBS) --build build --set kit
	$(MAKE) --no-print-directory merge SET=kit

# the own drivers at tt, the CI sample of the own library, then the sample library of zd_ebufn_4
# at tt from the same points, which signoff's rebuilt check compares with lib/
ci-own:
	rm -rf build/cells/own build/lib/own build/cells/sample build/lib/sample
	$(BIN) run spec/own-ci.toml -j $(JOBS) --build build --set own
	$(MAKE) --no-print-directory merge SET=own
	$(MAKE) --no-print-directory sample

# the bus onto each kit corner's library and onto the own and sample libraries, each with the
# own gates at tt, and the proof of each mapped netlist against the RTL
OWN_GATES := build/lib/own/tt_025C_1v80/zone_drift_own_tt_025C_1v80.lib
CI_CORNERS := $(shell awk '/^\[/ { section = $$0 } section == "[[corner]]" && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' spec/ci.toml)
MAPPED_LIBS := $(foreach corner,$(CI_CORNERS),build/lib/kit/$(corner)/zone_drift_kit_$(corner).lib) \
  $(OWN_GATES) build/lib/sample/tt_025C_1v80/zone_drift_sample_tt_025C_1v80.lib
mapping:
	[ -n "$(CI_CORNERS)" ] || { echo "mapping: spec/ci.toml names no corner"; exit 1; }
	for lib in $(MAPPED_LIBS); do \
	  name=$$(basename $$lib .lib); \
	  synth/mapping.sh $$lib $(OWN_GATES) build/mapping/$${name#zone_drift_}; \
	done

# the specify blocks of the own cells' Verilog models from the CI sample's library at tt
verilog: bin
	$(BIN) specify spec/own-ci.toml $(OWN_GATES)

sample:
	$(BIN) run spec/own-sample.toml -j $(JOBS) --build build --set sample
	$(MAKE) --no-print-directory merge SET=sample

# renews the committed sample library after a change that moves its figures
sample-lib: bin sample
	cp build/lib/sample/tt_025C_1v80/zone_drift_sample_tt_025C_1v80.lib lib/

# drift reports of einvp_1 at tt against runs on its final index that change one input each, or
# two, and the reltol study; the base points come from the cache of ci-lib
drift: bin
	rm -rf $(DRIFT) build/report build/runs/drift.last
	mkdir -p $(DRIFT) build/report
	bash $(CASES)/edit_models.sh $(DRIFT)/models
	$(BIN) run $(CASES)/einvp_1_tt.toml -j $(JOBS) --set drift && $(call save,base)
	$(BIN) run $(CASES)/einvp_1_tt.toml -j $(JOBS) --set drift --index $(call record,base) && $(call save,control)
	$(BIN) run $(CASES)/einvp_1_tt.toml -j $(JOBS) --set drift --index $(call record,base) --option reltol=1e-4 && $(call save,reltol)
	$(BIN) run $(CASES)/einvp_1_ff.toml -j $(JOBS) --set drift --index $(call record,base) && $(call save,corner)
	$(BIN) run $(CASES)/einvp_1_edited_models.toml -j $(JOBS) --set drift --index $(call record,base) && $(call save,models)
	$(BIN) run $(CASES)/einvp_1_ff.toml -j $(JOBS) --set drift --index $(call record,base) --option reltol=1e-4 && $(call save,two)
	$(BIN) drift $(call record,base) $(call record,control) -j $(JOBS) --expect none
	$(BIN) drift $(call record,base) $(call record,reltol) -j $(JOBS) --expect options
	$(BIN) drift $(call record,base) $(call record,corner) -j $(JOBS) --expect corner
	$(BIN) drift $(call record,base) $(call record,models) -j $(JOBS) --expect models --expect-files continuous/parameters_fet_tt.spice \
	  --flagged $(MODEL_FLAGS)
	$(BIN) drift $(call record,base) $(call record,two) -j $(JOBS) --expect options,corner --shares-of $(call report,base,reltol)
	$(BIN) run $(CASES)/reltol_study.toml -j $(JOBS) --set drift --frozen && $(call save,study)
	$(BIN) run $(CASES)/reltol_study.toml -j $(JOBS) --set drift --index $(call record,study) --option reltol=1e-4 && $(call save,study_fine)
	$(BIN) drift $(call record,study) $(call record,study_fine) -j $(JOBS) --expect options --rows build/report/reltol-rows.txt
	cp $(call report,study,study_fine) build/report/reltol.csv

# every corner's library through signoff's arcs and reference checks; only its data is taken,
# so a FAIL (exit 1) passes here and the reconciliation insists that the arcs check ran
first-pass:
	mkdir -p $(REPORTS)
	status=0; signoff run signoff/kit-first.toml --only arcs,reference > $(REPORTS)/signoff-kit-first.txt || status=$$?; \
	  tail -n 1 $(REPORTS)/signoff-kit-first.txt; \
	  [ $$status -le 1 ] || { cat $(REPORTS)/signoff-kit-first.txt; exit 1; }
	$(BIN) reconcile build/signoff/kit-first/report.json -j $(JOBS) --spec spec/ci.toml --out $(REPORTS)/reconciled-first.csv --lib $(KIT_LIBS)
	status=0; signoff run signoff/own-ci-first.toml --only arcs > $(REPORTS)/signoff-own-ci-first.txt || status=$$?; \
	  tail -n 1 $(REPORTS)/signoff-own-ci-first.txt; \
	  [ $$status -le 1 ] || { cat $(REPORTS)/signoff-own-ci-first.txt; exit 1; }
	$(BIN) reconcile build/signoff/own-ci-first/report.json -j $(JOBS) --spec spec/own-ci.toml --out $(REPORTS)/reconciled-own-first.csv --lib $(OWN_LIBS)

# arcs outside the bound leave the libraries, then the medians of every corner are taken without them
prune:
	$(BIN) prune build/signoff/kit-first/report.json --reconciled $(REPORTS)/reconciled-first.csv --lib $(KIT_LIBS) --out $(REPORTS)/removed.csv
	$(BIN) medians build/signoff/kit-first/models/reference.*.csv --removed $(REPORTS)/removed.csv --out $(REPORTS)/medians.csv
	$(BIN) first-index $(KIT_LIBS) --spec spec/ci.toml
	$(BIN) prune build/signoff/own-ci-first/report.json --reconciled $(REPORTS)/reconciled-own-first.csv --lib $(OWN_LIBS) --out $(REPORTS)/removed-own.csv
	$(BIN) first-index $(OWN_LIBS) --spec spec/own-ci.toml

signoff:
	signoff run signoff/kit.toml | tee $(REPORTS)/signoff-kit.txt
	signoff run signoff/own-ci.toml | tee $(REPORTS)/signoff-own-ci.txt

checks:
	for csv in build/signoff/kit/models/reference.*.csv; do $(BIN) median $$csv --max 25; done
	$(BIN) reconcile build/signoff/kit/report.json -j $(JOBS) --spec spec/ci.toml --out $(REPORTS)/reconciled.csv --rows $(REPORTS)/tool-rows.txt --lib $$(grep -o 'build/lib/kit/[^"]*\.lib' signoff/kit.toml)
	$(BIN) reconcile build/signoff/own-ci/report.json -j $(JOBS) --spec spec/own-ci.toml --out $(REPORTS)/reconciled-own.csv --rows $(REPORTS)/tool-rows-own.txt --lib $(OWN_LIBS)
	$(BIN) pending signoff/pending --lib $(KIT_LIBS) $(OWN_LIBS) --misses build/cells/kit/*/*.misses.csv build/cells/own/*/*.misses.csv $(REPORTS)/removed.csv $(REPORTS)/removed-own.csv --reconciled $(REPORTS)/reconciled.csv $(REPORTS)/reconciled-own.csv --medians $(REPORTS)/medians.csv --reltol build/report/reltol.csv
	$(BIN) slew-test $(KIT_LIBS) $(OWN_LIBS) --out $(REPORTS)/slew.csv
	$(BIN) specify spec/own-ci.toml $(OWN_GATES) --check
	$(BIN) histograms --kit build/signoff/kit/models/reference.*.csv --direct build/cells/kit/*/*.direct.csv --drift build/report/reltol.csv --out build/report

# cost of the CI sample from an empty cache: points by role, processes, load and point CPU seconds and
# core-seconds of every cell and corner, and the wall time
bench: bin
	rm -rf build/bench
	time $(BIN) run spec/ci.toml -j $(JOBS) --build build/bench --set kit | grep -v ' of [0-9]* points'
	$(BIN) bench build/bench/runs/$$(cat build/bench/runs/kit.last)/manifest.json | tee build/bench/table.md

# the einvn polarity fault: einvn_4 alone is characterised again and merged over the base run
fault-einvn: bin
	base=$$(cat build/runs/kit.last); \
	$(BIN) run tests/faults/einvn_4.toml -j $(JOBS) --build build --set kit; \
	$(BIN) merge build/runs/$$base/manifest.json build/runs/$$(cat build/runs/kit.last)/manifest.json --set kit --build build

# the dropped-corner fault: a first run fills the cache with einvp_1 at tt, so that in the second
# every ss point meets a tt entry whichever corner's thread asks first; merged over the base run
fault-corner-key: bin
	base=$$(cat build/runs/kit.last); \
	$(BIN) run tests/faults/einvp_1_tt.toml -j $(JOBS) --build build --set kit; \
	$(BIN) run tests/faults/einvp_1.toml -j $(JOBS) --build build --set kit; \
	$(BIN) merge build/runs/$$base/manifest.json build/runs/$$(cat build/runs/kit.last)/manifest.json --set kit --build build

# the pull-down fault: the sample library built again from the patched netlist of zd_ebufn_4
fault-pulldown: bin sample

# own test of the sample: zd_ebufn_4 at tt run again on the index of the last sample run, whose
# drift against that run must find nothing move; the pull-down fault makes it name the netlist
drift-sample: bin
	base=build/runs/$$(cat build/runs/sample.last)/manifest.json; \
	$(BIN) run spec/own-sample.toml -j $(JOBS) --build build --set sample_index --index $$base && \
	$(BIN) drift $$base build/runs/$$(cat build/runs/sample_index.last)/manifest.json -j $(JOBS) --expect none

# arc edges of one cell and arc kind that the misses CSVs of the kit set flag outside the bound
CELL ?= sky130_fd_sc_hd__einvn_4
ARC ?= three_state_enable
flagged: bin
	$(BIN) flagged --cell $(CELL) --arc $(ARC) build/cells/kit/*/$(CELL).misses.csv

pending:
	@echo "signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build
