PYTHON ?= python3
CONFIG := signoff/nevka.toml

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
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; echo "signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "open items in signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
