# Jorna: build, the main job and the tests
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
# two jobs: in `make test` the Touchstone bench and pytest run beside the sign-off (the Touchstone deck is one
# ngspice run of about six minutes); each output line stays whole
MAKEFLAGS += -j2 --output-sync=line
# the system bench's time at tt on one core, for the main job's message (CI times, section System bench)
SYSTEM_MINUTES := 8

.PHONY: main rtl model layout extracted picture test pytest signoff tables sweeps flow touchstone drift package plots clean
main: rtl model extracted
	@echo "main: the system bench at tt on the extracted core: the SAR's trim transient with the DAC, detector and"
	@echo "main: comparator acting, then both tones, AC and .noise at the trimmed code; about $(SYSTEM_MINUTES) minutes on one core,"
	@echo "main: and nothing is printed until it ends"
	signoff sim signoff/jorna.toml system --corner tt
	@echo "main: run folder build/signoff/jorna.sim.system/spec/system/tt/ (decks, logs, vectors); the table of rows:"
	@echo "main: build/signoff/jorna.sim.system/spec/table.md, printed below"
	@cat build/signoff/jorna.sim.system/spec/table.md

rtl:
	$(MAKE) -C rtl

# the Verilog-A model, compiled by OpenVAF; the .osdi is never committed
model: build/model/jorna_lna.osdi

build/model/jorna_lna.osdi: model/jorna_lna.va
	mkdir -p build/model
	openvaf $< -o $@

# the drawn core (build/gds/jorna_core.gds and Q1's wiring figures); the GDS is never committed
layout:
	@echo "layout: drawing the core from the kit's PCells (about half a minute on one core)"
	$(PYTHON) layout/core.py

# the netlist that every row simulates: Magic's extraction of the drawn core, matched to the schematic by
# signoff extract, with its parallel fingers merged
extracted: layout
	@echo "extracted: Magic's extraction of the drawn core, matched to the schematic (about a minute on one core)"
	signoff extract layout/magic.toml jorna_core
	cp build/extracted/jorna_core.spice build/extracted/jorna_core.magic.spice
	$(PYTHON) layout/merge.py

# doc/layout.png from the drawn core
picture: layout
	$(PYTHON) layout/picture.py

test: rtl model extracted pytest signoff

pytest: layout touchstone
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the pending list is printed after
signoff: rtl model extracted
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the SAR through the kit's stock OpenROAD flow (about a minute on 2 cores); its `make lvs` fails as installed
flow:
	$(PYTHON) flow/run.py build/flow

# Touchstone files of the whole circuit at every code (tt, extracted core); tests/test_touchstone.py reads them
touchstone: rtl extracted
	signoff sim benches/datasheet.toml touchstone --corner tt
	rm -rf build/touchstone && mkdir -p build/touchstone
	cp build/signoff/datasheet.sim.touchstone/spec/touchstone/tt/jorna_code*.s2p build/touchstone/

# G6 over -40 to 85 C and 1.08 to 1.32 V at the code trimmed at 27 C, reloaded through load/code_in; outside CI
drift: rtl extracted
	signoff sim benches/datasheet.toml drift --corner tt

# the package's checks at ff_cold, outside CI: a current step into vdd (input open, shorted, 50 ohm; codes 0 and
# 28) and mu to 100 GHz on the stated package
package: rtl extracted
	signoff sim benches/datasheet.toml kick stability_100g --corner ff_cold

# the datasheet's plots (doc/*.png) from the whole sign-off run
plots:
	$(PYTHON) -m jorna.plots build/signoff/jorna

tables:
	$(PYTHON) -m jorna.tables --corners tt ss_cold

# block benches at every corner, outside CI
sweeps: rtl extracted
	for bench in op split passives bias_op dac_settling detector_step comparator_offset sar_cosim; do \
	  for corner in tt ss_cold ss_hot ff_cold; do \
	    signoff sim signoff/jorna.toml $$bench --corner $$corner || exit 1; done; done

clean:
	rm -rf build
