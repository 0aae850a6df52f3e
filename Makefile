CONFIG := signoff/brukaz.toml
JOBS ?= $(shell nproc)
VDD ?= 3.0
TEMP ?= -40
CORNER ?= tt
SAMPLES ?= 200
SIM := signoff sim $(CONFIG) -j $(JOBS)

LEAVES := core cascode startup amp ptat curv
GDS := $(LEAVES:%=build/gds/brukaz_%.gds) build/gds/brukaz.gds
CORE_NETLIST := build/extracted/brukaz_core.trimmed.spice
CURV_NETLIST := build/extracted/brukaz_curv.trimmed.spice
TRIMPROC6_HEAD := \# make trimproc6: trimproc bench at -40, 0, 27, 75, 100 and 125 C, 30 samples at tt, slow and fast, drawn leaves extracted (X)
MACRO_NETLIST := build/extracted/brukaz.trimmed.spice
BLOCK_CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml))

.PHONY: typ corners crossings mc model test gmid gds layout datasheet code0 uncorrected trimproc6 clean

typ: gds
	$(SIM) op tc startup --corner tt --samples 0 --out build/typ
	@echo "VBG over temperature at 3.3 V (tt):"
	@cat build/typ/spec/tc/tt/tc.dat

corners: gds
	$(SIM) op tc psrr startup loop trim iptat disabled --corner tt,slow,fast --samples 0 --out build/corners

crossings: gds
	python3 tools/crossings.py --out build/crossings
	signoff sim build/crossings/crossings.toml -j $(JOBS) op tc psrr startup loop trim --samples 0 --out build/crossings/run

# Every row of the op bench is run at VDD and TEMP, so only the accuracy row decides.
mc: gds
	mkdir -p build
	-$(SIM) op --corner $(CORNER) --samples $(SAMPLES) --at vdd=$(VDD) --at temp=$(TEMP) --out build/mc > build/mc.log 2>&1
	grep -E "mismatch:|^row accuracy" build/mc.log
	grep -q "^row accuracy, met" build/mc.log

# CORNER is a process name (tt, ss, ff) or a corner of the configuration. The
# model's rows hold at typical only, so their verdict elsewhere is ignored here,
# and the fit is shown if the bench finished.
model: gds
	rm -rf build/model
	corner=$$(python3 model/bench.py --corner-of $(CORNER)) && \
	{ $(SIM) model --corner $$corner --samples 0 --out build/model || true; } && \
	python3 model/bench.py --show build/model/spec/model/$$corner

# Code 0 against the same reference without its trim cells, at 125 C and 3.6 V,
# where the off switches and sinks leak most (doc/trim.md). Both copies run the
# PTAT block from its schematic, since only the schematic can lose its trim
# cells. The rows held at other points fail here, so only the printed VBG of
# each run counts.
code0: gds
	rm -rf build/code0
	for copy in with without; do \
	  mkdir -p build/code0/$$copy/build && \
	  cp -r design bench tools layout signoff build/code0/$$copy/ && \
	  cp -r build/gds build/extracted build/code0/$$copy/build/ && \
	  (cd build/code0/$$copy && patch -s -p1 < bench/ptat_schematic.patch) || exit 1; \
	done
	cd build/code0/without && patch -s -p1 < bench/no_trim_cells.patch
	-for copy in with without; do \
	  (cd build/code0/$$copy && signoff sim signoff/brukaz.toml -j $(JOBS) op --corner tt,slow,fast \
	    --samples 0 --at vdd=3.6 --at temp=125 --out run > ../$$copy.log); \
	done
	@for corner in tt slow fast; do \
	  with=$$(sed -n "s/^vbg_error_mv = //p" build/code0/with/run/spec/op/$${corner}_*/post.log); \
	  without=$$(sed -n "s/^vbg_error_mv = //p" build/code0/without/run/spec/op/$${corner}_*/post.log); \
	  test -n "$$with" -a -n "$$without" || { echo "code0: no VBG at $$corner" >&2; exit 1; }; \
	  echo "$$corner, 125 C, 3.6 V: VBG error $$with mV with the trim cells, $$without mV without"; \
	done

# VBG over temperature of the reference without its curvature correction
# leaf, which the datasheet draws beside the corrected curve. The CSV is kept
# in doc/, so the datasheet does not need this run.
uncorrected: gds
	rm -rf build/uncorrected
	mkdir -p build/uncorrected/build
	cp -r design bench tools layout signoff build/uncorrected/
	cp -r build/gds build/extracted build/uncorrected/build/
	cd build/uncorrected && patch -s -p1 < bench/no_curvature_leaf.patch
	cd build/uncorrected && signoff sim signoff/brukaz.toml -j $(JOBS) tc --corner tt,slow,fast \
	  --samples 0 --out run > ../uncorrected.log 2>&1 || true
	python3 tools/datasheet.py --uncorrected build/uncorrected/run/spec/tc
	@cat doc/tc_uncorrected.csv

# The trim procedure read after the trim at six temperatures instead of the
# four that the sign-off reads. Its rows hold as in the sign-off.
trimproc6: gds
	rm -rf build/trimproc6
	mkdir -p build/trimproc6/build
	cp -r design bench tools layout signoff build/trimproc6/
	cp -r build/gds build/extracted build/trimproc6/build/
	sed -i 's/^set after_trim = .*/set after_trim = ( -40 0 75 100 125 )/' build/trimproc6/bench/trimproc.sp
	grep -q "^set after_trim = ( -40 0 75 100 125 )" build/trimproc6/bench/trimproc.sp
	cd build/trimproc6 && signoff sim signoff/brukaz.toml -j $(JOBS) trimproc --corner tt,slow,fast \
	  --samples 30 --out run > ../trimproc6.log 2>&1 || true
	grep -q -E "^row " build/trimproc6.log
	{ echo "$(TRIMPROC6_HEAD)"; grep -E "^row " build/trimproc6.log; } > doc/trimproc6.txt
	@cat doc/trimproc6.txt

gmid:
	python3 tools/gmid.py --out build/gmid

# The drawn leaves and the macro, the trimmed netlists of the core and the
# macro that their configurations simulate, and the macro's LEF.
gds:
	for leaf in $(LEAVES); do python3 layout/$$leaf.py || exit 1; done
	python3 layout/macro.py
	signoff extract signoff/brukaz_core.toml brukaz_core
	python3 layout/parasitics.py build/extracted/brukaz_core.spice $(CORE_NETLIST)
	signoff extract -D netlist= signoff/brukaz_curv.toml brukaz_curv
	python3 layout/parasitics.py build/extracted/brukaz_curv.spice $(CURV_NETLIST)
	signoff extract -D netlist= signoff/brukaz_macro.toml brukaz
	python3 layout/parasitics.py build/extracted/brukaz.spice $(MACRO_NETLIST)
	python3 layout/lef.py

layout: gds
	for leaf in $(LEAVES); do python3 layout/$$leaf.py --png doc/brukaz_$$leaf.png || exit 1; done
	python3 layout/macro.py --png doc/brukaz.png
	python3 layout/rules.py $(GDS)
	for leaf in $(LEAVES) macro; do signoff run signoff/brukaz_$$leaf.toml || exit 1; done
	$(SIM) op tc psrr startup loop --corner tt --samples 0 --out build/layout

# Reads the last signoff run in build/, so it runs after make test.
datasheet:
	python3 tools/datasheet.py

# The blocks' configurations (the leaves and the macro) are short, so they run
# side by side; the whole reference then takes every core.
test: gds
	python3 -m pytest -q -n $(JOBS)
	python3 layout/rules.py $(GDS)
	@mkdir -p build/leaves
	@for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/leaves/$$name.log 2>&1; echo $$? > build/leaves/$$name.status) & \
	done; wait
	@for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/leaves/$$name.log; \
	  test "$$(cat build/leaves/$$name.status 2>/dev/null)" = 0 || { echo "$$config failed" >&2; exit 1; }; \
	done
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
