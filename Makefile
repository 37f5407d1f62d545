# huceff build, characterisation, tests and benchmarks (targets all, test, benchmark)

JOBS ?= $(shell nproc)
CORNER := tt_025C_1v80
HUCEFF := build/bin/huceff
STEP := scripts/step

# The test recipe builds through this name, because a recipe that names $(MAKE)
# itself is run even by make -n
BUILD := $(MAKE) --no-print-directory build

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

# Every step runs even after a failure, and the first failing status is the
# target's status. After a failed build the other steps would run an old huceff
# or none, so only the pending list is printed, without its accuracy-row check.
test:
	@status=0; \
	run() { $(STEP) "$$@"; code=$$?; [ $$code -eq 0 ] || { [ $$status -ne 0 ] || status=$$code; failed="$$failed $$1"; }; }; \
	$(BUILD) || { status=$$?; failed=" build"; }; \
	if [ $$status -eq 0 ]; then \
		run unit-tests ctest --test-dir build --output-on-failure -j$(JOBS); \
		run characterise $(HUCEFF) char -j$(JOBS); \
		run probe-check $(HUCEFF) char --check-probes -j$(JOBS); \
		run twin $(HUCEFF) twin; \
		run mapping scripts/mapping-test; \
		run net-check scripts/net-check; \
		run signoff signoff run signoff/huceff_sky130.toml; \
		run histograms $(HUCEFF) histograms; \
		run fault-builds scripts/fault-builds build/signoff/huceff_sky130/faults; \
		run pending $(HUCEFF) pending signoff/pending; \
	else \
		run pending cat signoff/pending; \
		echo "make test: the build failed, so the pending list is not checked for accuracy rows"; \
		failed="$$failed accuracy-row-check"; \
	fi; \
	if [ $$status -ne 0 ]; then echo "make test: failed steps:$$failed"; fi; \
	exit $$status

# Timings for doc/performance.md, not a pass or fail test of speed
benchmark: build
	$(STEP) lookup-benchmark build/bin/lookup_benchmark
	$(STEP) read-benchmark scripts/read-benchmark
