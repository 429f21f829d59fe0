SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
BIN := target/release/zone-drift
JOBS ?= $(shell nproc)
SET ?= kit
export TIMEFORMAT := stage time %0R s

.PHONY: all bin lib merge test unit ci-lib signoff-ci checks fault-einvn pending clean

all: lib

bin:
	cargo build --release --locked

# characterise the embedded default spec and merge the fragments
lib: bin
	$(BIN) run -j $(JOBS) --build build --set kit
	$(MAKE) --no-print-directory merge SET=kit

# one library per cell set and corner: header, templates, cells
merge:
	@for folder in build/cells/$(SET)/*/; do \
	  corner=$$(basename $$folder); \
	  out=build/lib/$(SET)/$$corner/zone_drift_$(SET)_$$corner.lib; \
	  mkdir -p $$(dirname $$out); \
	  { cat $$folder/library.head; cat $$folder/*.templates | LC_ALL=C sort -u; cat $$folder/*.lib; echo '}'; } > $$out; \
	  echo "merged $$out"; \
	done

test: bin
	time $(MAKE) --no-print-directory unit
	time $(MAKE) --no-print-directory ci-lib
	time $(MAKE) --no-print-directory signoff-ci
	time $(MAKE) --no-print-directory checks
	$(MAKE) --no-print-directory pending

unit:
	cargo test --release --locked

ci-lib:
	rm -rf build/cells/kit build/lib/kit
	$(BIN) run spec/ci.toml -j $(JOBS) --build build --set kit
	$(MAKE) --no-print-directory merge SET=kit

signoff-ci:
	mkdir -p build/reports
	signoff run signoff/kit-ci.toml | tee build/reports/signoff-kit-ci.txt

checks:
	mkdir -p build/reports
	$(BIN) median build/signoff/kit-ci/models/reference.tt_025C_1v80.csv --max 25
	$(BIN) check-arcs build/lib/kit/tt_025C_1v80/zone_drift_kit_tt_025C_1v80.lib --spec spec/ci.toml --report build/reports/direct-kit-tt_025C_1v80.md
	$(BIN) reconcile build/signoff/kit-ci/report.json --spec spec/ci.toml --out build/reports/reconciled-kit-ci.csv --lib build/lib/kit/tt_025C_1v80/zone_drift_kit_tt_025C_1v80.lib
	$(BIN) pending signoff/pending --lib build/lib/kit/*/*.lib --misses build/cells/kit/*/*.misses.csv --reconciled build/reports/reconciled-kit-ci.csv

# the einvn polarity fault: einvn_4 alone is characterised again and merged with the other cells
fault-einvn: bin
	$(BIN) run tests/faults/einvn_4.toml -j $(JOBS) --build build --set kit
	$(MAKE) --no-print-directory merge SET=kit

pending:
	@echo "signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build
