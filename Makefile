PYTHON ?= python3
CONFIG := signoff/nevka.toml
# parallel simulations: one a core, and no more than fit 20 GB at 3.7 GB each (the core's deck)
JOBS ?= $(shell $(PYTHON) -c "import os; print(max(1, min(os.cpu_count(), int(20 / 3.7), int(os.sysconf('SC_AVPHYS_PAGES') * os.sysconf('SC_PAGE_SIZE') / 2**30 / 3.7))))")

.PHONY: all cells convert test unit signoff pending bench clean

all: cells convert

cells:
	$(PYTHON) tools/generate_cells.py build/cells

convert:
	signoff sim $(CONFIG) convert --corner tt

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

test: cells unit pending signoff

unit:
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; echo "unit tests: $$(( $$(date +%s) - start )) s"; exit $$status

signoff:
	@start=$$(date +%s); echo "signoff run with $(JOBS) jobs"; signoff run -j $(JOBS) $(CONFIG); status=$$?; echo "signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "open items in signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
