SIGNOFF ?= signoff
CONFIG := signoff/wakebiquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 3

.PHONY: deps sim test pytest signoff layout layout-png datasheet-plots bench crossings offset-long ready-long dynamic-range clean

# Python packages of the measurements, installed only when missing
deps:
	@python3 -c "import numpy, pytest, matplotlib" 2>/dev/null || \
		python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# Main job: wake-up and response of the whole circuit at one corner
sim: deps layout
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) ac --corner $(CORNER)

test: pytest signoff

pytest: deps
	python3 -m pytest -q tests

# Drawn blocks: each Magic script writes build/layout/CELL.mag and CELL.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@" >&2; exit 1; }

# Generated pictures of the drawn cells for the docs
PYTHON_EXE ?= python3

layout-png: layout
	@for gds in $(LAYOUTS); do \
		cell=$$(basename $$gds .gds); \
		$(PYTHON_EXE) scripts/layout_png.py $$gds doc/$${cell}_layout.png || exit 1; \
	done

# Datasheet curves from the bench outputs of the last signoff run, named by RUN
RUN ?= the last signoff run
datasheet-plots: deps
	python3 scripts/datasheet_plots.py "$(RUN)" doc build/signoff/wakebiquad

signoff: deps layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Crossings of the corners, once and outside CI, recorded in doc/crossings.rst
CROSSINGS := signoff/crossings/wakebiquad.toml
CROSSING_BENCHES := ac ddcc_loop startup release wake
CROSSING_CASES := \
	ss_m40c_1v98:ss_cold:--at,vdd=1.98 \
	ff_85c_1v62:ff_hot:--at,vdd=1.62 \
	ff_m40c_1v62:ff_hot:--at,temp=-40,--at,vdd=1.62 \
	ff_m40c_1v98:ff_hot:--at,temp=-40 \
	ss_85c_1v62:ss_cold:--at,temp=85 \
	ss_low_rc:ss_low_rc: \
	ff_high_rc:ff_high_rc:

crossings: deps layout
	@mkdir -p build/crossings
	@for case in $(CROSSING_CASES); do \
		name=$${case%%:*}; rest=$${case#*:}; corner=$${rest%%:*}; at=$$(echo $${rest#*:} | tr , ' '); \
		echo "== $$name: $(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner $$at"; \
		$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner $$at --out build/crossings/$$name \
			> build/crossings/$$name.log 2>&1; \
		grep -E '^(ac|ddcc_loop|startup|release|wake|row) ' build/crossings/$$name.log; \
	done

# LP offset over 300 mismatch samples at typical, recorded in the LP offset record
offset-long: deps layout
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 300 --out build/offset-long

# THD against tone amplitude and the model's noise at the three corners, outside CI,
# written to the datasheet's dynamic range table
SWEEPS := signoff/sweeps/wakebiquad.toml

dynamic-range: deps layout
	$(SIGNOFF) sim $(SWEEPS) thd_sweep model --corner tt,ss_cold,ff_hot --out build/dynamic-range
	python3 scripts/dynamic_range.py "$(RUN)" build/dynamic-range doc/datasheet_dynamic_range.rst

# READY over 300 mismatch samples at ss_cold, recorded in the READY mismatch record
ready-long: deps layout
	$(SIGNOFF) sim $(CONFIG) wake_ready --corner ss_cold --samples 300 --out build/ready-long -j $(JOBS)

# One bench at one corner: make bench BENCH=thd CORNER=ss_cold
bench: deps layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec
