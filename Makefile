PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/nevka.toml
SLICE := signoff/slice.toml
# parallel simulations: one a core, and no more than fit 20 GB at 2.6 GB each (the largest bench process, the convert
# and model benches) or the free memory. A four-clock deck of the array took 36 to 42 s of CPU alone and 36 to 40 s
# a job beside two or four others, so within the machine's own drift of about 10% more jobs cost no more CPU and
# finish sooner
JOBS ?= $(shell $(PYTHON) -c "import os; print(max(1, min(os.cpu_count(), int(20 / 2.6), int(os.sysconf('SC_AVPHYS_PAGES') * os.sysconf('SC_PAGE_SIZE') / 2**30 / 2.6))))")

# the simulator's heap on huge pages where the kernel offers them (transparent huge pages in madvise mode): the
# trim bench at tt, sample 1, run twice side by side, took 10.9 s a clock with them and 12.4 s without, with the
# same figures; five jobs of the four-clock deck showed no difference within the drift
export GLIBC_TUNABLES = glibc.malloc.hugetlb=1

.PHONY: all cells layout extract views convert test unit signoff pending bench crossings levels settle flow clean

all: cells layout extract convert

cells:
	$(PYTHON) tools/generate_cells.py build/cells

layout: build/gds/nevka_slice.gds

build/gds/nevka_slice.gds: layout/nevka_slice.py
	$(PYTHON_EXE) layout/nevka_slice.py $@

# Magic's extraction through signoff, with the bank's unit devices merged: 1,884 transistors become 328, which took
# the slice bench from 8.7 s to 1.5 s a clock at tt with the same figures
extract: build/pex/nevka_slice.spice

build/pex/nevka_slice.spice: build/gds/nevka_slice.gds tools/merge_parallel.py tools/generate_cells.py $(wildcard cells/*.spice) | cells
	signoff extract -D pex= $(SLICE) nevka_slice
	$(PYTHON) tools/merge_parallel.py build/extracted/nevka_slice.spice $@

# the slice's LEF abstract, which signoff's lef and rebuilt checks compare with the layout and the committed copy
views: build/views/nevka_slice.lef

build/views/nevka_slice.lef: build/gds/nevka_slice.gds tools/write_lef.py
	$(PYTHON_EXE) tools/write_lef.py $< $@

convert:
	signoff sim $(CONFIG) convert --corner tt

bench: cells extract
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# each block's shortest bench at the crossings of the ranges, outside CI; the Crossings document records the results
CROSSINGS := ss_cold_1v9,ss_hot,ff_hot_1v7,ff_res_high,ss_res_low
crossings: cells extract
	signoff sim crossings/nevka.toml slice noise convert --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

# the core's trimmed levels with two mismatch samples at each corner, outside CI
levels: cells
	signoff sim levels/nevka.toml levels -j $(JOBS) --out build/levels

# the ladder's settling from 0 V, one short transient a corner, outside CI; the ladder has no VDD pin, so each
# corner runs on its own rather than as one run over corners that differ in supply
settle: cells
	for corner in tt ss_cold ff_hot; do signoff sim settle/nevka.toml settle --corner $$corner --out build/settle/$$corner || exit 1; done

test: cells layout extract views unit pending signoff

unit:
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; echo "unit tests: $$(( $$(date +%s) - start )) s"; exit $$status

# the core's configuration, then the drawn slice's; both must end OPEN or PASS
TIMED = /usr/bin/time -f "$(1): %e s wall, %U s user and %S s system CPU, largest process %M kB"
# the slice's run takes one more core beside the core's, and its log follows the core's
signoff:
	@echo "signoff run with $(JOBS) jobs, and the slice's beside it with one"; \
	mkdir -p build; \
	( $(call TIMED,signoff run of the slice) signoff run -j 1 $(SLICE) > build/signoff_slice.log 2>&1 ) & slice_job=$$!; \
	$(call TIMED,signoff run of the core) signoff run -j $(JOBS) $(CONFIG); status=$$?; \
	wait $$slice_job; slice=$$?; cat build/signoff_slice.log; \
	[ $$status -eq 0 ] && [ $$slice -eq 0 ]

# the logic's flow bench by hand, into build/flow
flow:
	PYTHONPATH=. $(PYTHON) benches/flow.py build/flow

pending:
	@echo "open items in signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
