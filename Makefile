# huceff build, characterisation, tests and benchmarks (targets all, test, benchmark)

JOBS ?= $(shell nproc)
CORNER := tt_025C_1v80
HUCEFF := build/bin/huceff
STEP := scripts/step

# ccache needs a writable folder, and CI may run with HOME unset or read-only
ifeq ($(origin CCACHE_DIR),undefined)
ifneq ($(shell [ -n "$$HOME" ] && [ -d "$$HOME" ] && [ -w "$$HOME" ] && echo writable),writable)
export CCACHE_DIR := $(CURDIR)/build/ccache
endif
endif

.PHONY: all deps tools build test benchmark
.NOTPARALLEL:

# Characterisation at tt and the twin medians
all: build
	$(STEP) characterise $(HUCEFF) char -j$(JOBS)
	@echo "Liberty written to build/lib/$(CORNER)/:"
	@ls -1 build/lib/$(CORNER)/*.lib
	$(STEP) twin $(HUCEFF) twin

deps:
	$(STEP) install-deps scripts/install-deps

tools:
	$(STEP) require-tools scripts/require-tools

build: deps tools
	$(STEP) configure cmake -S . -B build -DCMAKE_BUILD_TYPE=Release
	$(STEP) build cmake --build build -j$(JOBS)

# Every step runs even after a failure, so the pending list is always printed.
# The first failing status is the target's status.
test: build
	@status=0; \
	run() { $(STEP) "$$@"; code=$$?; [ $$code -eq 0 ] || { [ $$status -ne 0 ] || status=$$code; failed="$$failed $$1"; }; }; \
	run unit-tests ctest --test-dir build --output-on-failure -j$(JOBS); \
	run characterise $(HUCEFF) char -j$(JOBS); \
	run refinement-check $(HUCEFF) char --check-grid all -j$(JOBS); \
	run twin $(HUCEFF) twin; \
	run mapping scripts/mapping-test; \
	run signoff signoff run signoff/huceff_sky130.toml; \
	run fault-builds scripts/fault-builds build/signoff/huceff_sky130/faults; \
	run pending $(HUCEFF) pending signoff/pending; \
	if [ $$status -ne 0 ]; then echo "make test: failed steps:$$failed"; fi; \
	exit $$status

# Timings for doc/performance.md, not a pass or fail test of speed
benchmark: build
	$(STEP) lookup-benchmark build/bin/lookup_benchmark
	$(STEP) read-benchmark scripts/read-benchmark
