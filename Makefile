PYTHON := build/venv/bin/python
JOBS ?= 4
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: venv sim test pytest signoff pending crossings twotone-full twotone-mc twotone-diff model-crossings plots clean layout png

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

sim: venv layout
	signoff sim signoff/lunmix.toml conv --corner tt

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# once outside CI: each block's shortest bench at the crossings, written to doc/crossings.rst
crossings: venv layout
	$(PYTHON) crossings/crossings.py -j $(JOBS)

# once outside CI: the two-tone bench in both LO conditions at every corner, written to doc/twotone_full.rst
TWOTONE_OUT ?= build/twotone_full

twotone-full: venv layout
	$(PYTHON) crossings/twotone_full.py -j $(JOBS) --out $(TWOTONE_OUT)

# once outside CI: the two-tone bench with the LO running on 8 mismatch samples at tt, each
# ranked among the mismatch bench's 1000 copies, written to doc/twotone_mc.rst
TWOTONE_MC_OUT ?= build/twotone_mc

twotone-mc: venv layout
	$(PYTHON) crossings/twotone_mc.py -j $(JOBS) --out $(TWOTONE_MC_OUT)

# once outside CI: the differential IIP2 of the whole IP on 30 mismatch samples at tt, without
# mismatch on the extracted and the schematic core, beside the mismatch bench's copies,
# written to doc/twotone_diff.rst
TWOTONE_DIFF_OUT ?= build/twotone_diff

twotone-diff: venv layout
	$(PYTHON) crossings/twotone_diff.py -j $(JOBS) --out $(TWOTONE_DIFF_OUT)

# once outside CI: the model bench at the crossings beside the two-tone record, written to doc/model_crossings.rst
MODEL_CROSSINGS_OUT ?= build/model_crossings

model-crossings: venv layout
	$(PYTHON) crossings/model_crossings.py -j $(JOBS) --out $(MODEL_CROSSINGS_OUT)

# outside CI: the plot and power benches at tt, then the PNGs in doc/plots; MODEL (a signoff sim
# folder of the model bench) adds its IIP2 and noise plots, MISMATCH (one seed's copies.csv) the histogram
SHEET_OUT ?= build/sheet

plots: venv $(SHEET_OUT)/.done
	$(PYTHON) doc/plots.py --sheet $(SHEET_OUT) $(if $(MODEL),--model $(MODEL)) $(if $(MISMATCH),--mismatch $(MISMATCH))

$(SHEET_OUT)/.done: doc/lunmix_sheet.toml benches/conv_if.sp benches/power.sp benches/blocker_wave.py benches/blocker.sp benches/twotone.py build/layout/lunmix_core.gds
	signoff sim doc/lunmix_sheet.toml conv_if power blocker_wave --corner tt -j $(JOBS) --out $(SHEET_OUT)
	touch $@

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/lunmix_core.gds

build/layout/lunmix_core.gds: layout/lunmix_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lunmix_core.tcl > magic.log 2>&1 < /dev/null
	@grep -i -E "error|can't|cannot" build/layout/magic.log | grep -v "UNNAMED" && exit 1 || true
	test -s $@

# KLayout's Python module lives in the kit's own interpreter, not in build/venv.
png: layout
	$${PYTHON_EXE:-python3} doc/render_layout.py
