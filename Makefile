# gamutpixel

export TMPDIR ?= /tmp

CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup run test pytest signoff gmid layout cosim crossings mismatch clean

# Python packages of the measurement code, the tests and the layout scripts
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

setup:
	python3 -m pip install --quiet --disable-pip-version-check "pytest>=8" "numpy>=1.26"
	$(LAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check "gdstk>=0.9"

# channel at the typical corner: one 10 ke hit, its time and ToT
run: layout cosim
	signoff sim signoff/channel.toml function --corner tt --at ileak=0

# the test command of the project
test: pytest signoff

pytest: setup
	python3 -m pytest -q

signoff: layout cosim
	@for config in $(SIGNED); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# gm/ID tables
gmid:
	python3 gmid/tables.py

# drawn blocks, one GDS each in build/gds; the channel reads the leaves, so it comes last
LEAVES := $(filter-out layout/kit.py layout/channel.py,$(wildcard layout/*.py))
DRAWN := $(LEAVES) layout/channel.py

layout: setup
	@for script in $(DRAWN); do \
	  echo "== $$script"; \
	  $(LAYOUT_PYTHON) $$script || exit 1; \
	done

# trim search as a d_cosim library for ngspice
# vlnggen names the library after its first .v argument and ends with exit status 0
# even when Verilator fails, so the wrapper is copied to a .v name and the library
# is removed first and looked for afterwards.
COSIM_SOURCES := logic/trim_search_cosim.sv logic/trim_store.sv logic/trim_search.sv

cosim: build/cosim/trim_search_cosim.so

build/cosim/trim_search_cosim.so: $(COSIM_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	cp logic/trim_search_cosim.sv build/cosim/trim_search_cosim.v
	cp logic/trim_store.sv logic/trim_search.sv build/cosim/
	cd build/cosim && ngspice vlnggen -- --top-module trim_search_cosim +systemverilogext+v trim_search_cosim.v trim_store.sv trim_search.sv
	test -f $@

# sweeps outside CI; each keeps its table and values under records/, failures too
RECORD = signoff run records/$(1).toml > records/$(1).log 2>&1; status=$$?; \
	cp build/signoff/$(1)/spec/table.md records/$(1).md; \
	cp build/signoff/$(1)/spec/values.csv records/$(1).csv; \
	tail -n 1 records/$(1).log; exit $$status

crossings: setup
	@$(call RECORD,crossings)

mismatch: setup
	@$(call RECORD,mismatch)

clean:
	rm -rf build
