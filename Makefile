BUILD ?= build/cmake
JOBS ?= $(shell nproc)
XTALK = $(BUILD)/xtalk
export CCACHE_DIR ?= $(CURDIR)/build/ccache
# paths relative to the tree, so a fault's copy at another path reuses the objects
export CCACHE_BASEDIR ?= $(CURDIR)
export CCACHE_NOHASHDIR ?= true

.PHONY: build fastcap sheets test full crossing-table

build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS)

fastcap:
	scripts/install_fastcap.sh

sheets: build
	$(XTALK) sweep --list tests/cases/ci.list --out build/sweeps --workers $(JOBS)
	$(XTALK) sheets --list tests/cases/ci.list --out build/sheets --sweeps build/sweeps

test: build fastcap
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)
	signoff run signoff/xtalk.toml -D jobs=$(JOBS)
	@echo "signoff/pending:"
	@cat signoff/pending
	$(XTALK) pending-check --config signoff/xtalk.toml --pending signoff/pending

full: build
	$(XTALK) capacitance --list tests/cases/all.list --report reports/capacitance-full.md --work build/full
	$(XTALK) capacitance --list tests/fixtures/random-parallel-7741/draw.list --report reports/random-parallel-7741/capacitance.md --work build/draw
	$(XTALK) filling-factor --report reports/filling-factor-full.md --jobs $(JOBS)
	$(XTALK) sweep --list tests/cases/crosstalk.list --out build/sweeps --workers $(JOBS) --report reports/crosstalk.md

crossing-table: build
	$(XTALK) calibrate-crossings --out tech/sky130/crossing-extension.csv --jobs $(JOBS)
