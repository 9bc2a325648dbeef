# Samrix build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
IVERILOG ?= iverilog

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := gain function noise iip3_sch iip3 ifbw offset selftest startup conv comp lobuf oppoint

.PHONY: all tt rtl pytest test clean

all: tt

# sequencer for the d_cosim benches
rtl: build/rtl/samrix_seq.vvp

build/rtl/samrix_seq.vvp: rtl/samrix_seq.sv rtl/samrix_seq_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s samrix_seq_cosim -o $@ rtl/samrix_seq.sv rtl/samrix_seq_cosim.sv

# every bench once at the typical corner, no mismatch, then the table
tt: rtl
	$(SIGNOFF) sim signoff/samrix.toml $(TT_BENCHES) --corner tt --samples 0 --out build/tt
	cat build/tt/spec/table.md

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# CI: unit tests, then the whole sign-off on every configuration
test: rtl pytest
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
