# lesser-spur: 10-bit 500 MS/s current-steering DAC on IHP SG13G2

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dac.toml
CONFIGS := signoff/dac_array.toml signoff/dac.toml
PATTERNS := glitch step ramp sine powerup
COSIM := $(PATTERNS:%=build/cosim/%.vvp)
EQF := build/eqf/dac_core_eqf.sp
RTL := rtl/dac_datapath.sv benches/dac_cosim.sv

.PHONY: all build layout extracted extract-in-fixed-folder test check signoff sine logic flow clean
.SECONDARY: $(PATTERNS:%=build/cosim/%.hex)

all: build

build: $(COSIM) $(EQF) extracted

build/cosim/%.hex: meas/patterns.py
	@mkdir -p $(@D)
	$(PYTHON) -m meas.patterns $* $@

build/cosim/%.vvp: build/cosim/%.hex $(RTL)
	iverilog -g2012 -DCODE_FILE='"$(abspath build/cosim/$*.hex)"' -o $@ $(RTL)

# The equal-finger core differs from the real one only in the array it instantiates. It keeps the name
# dac_core, so the glitch_eqf deck includes it in place of cells/dac_core.sp.
build/eqf/dac_core_eqf.sp: cells/dac_core.sp
	@mkdir -p $(@D)
	sed -e 's/\bdac_array\b/dac_array_eqf/' -e '1a * generated from $< by the Makefile' $< > $@

# drawn arrays and their schematics without wire loads, for signoff/dac_array.toml
PYTHON_EXE ?= python3
LAYOUT := build/gds/dac_array.gds build/gds/dac_array_eqf.gds

layout: $(LAYOUT)

# The kit's PCell library writes and then deletes a file of a fixed name in the temporary folder when
# it is imported, so two layout builds at once (signoff builds its layout faults side by side) can
# delete each other's file. Each build gets a temporary folder of its own.
$(LAYOUT) &: layout/array.py layout/gen_array_netlist.py
	@mkdir -p build/tmp
	TMPDIR=$(abspath build/tmp) $(PYTHON_EXE) layout/array.py

# The benches simulate Magic's RC netlists rewritten by layout/merge_fingers.py: each drawn device's
# fingers merged, the outputs' resistors kept, the supply and the source lanes reduced to stars of
# DC-equivalent resistors, the other nets made one node each, and the switch wells' junction added.
# netgen then compares each merged netlist with its schematic, so that a device that the merge drops
# or joins wrongly fails the build.
ARRAYS := dac_array dac_array_eqf
MERGED := $(ARRAYS:%=build/merged/%.spice)
NETGEN_SETUP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

extracted: $(MERGED)

# Magic's RC netlist of one GDS changes from run to run with the process's address layout, and the
# whole-DAC figures move with it (runs/extraction_repeat.md). So the arrays are extracted in a fixed
# folder, with a fixed environment and address randomisation off, and dac_array is extracted twice
# there to show that the netlist repeats.
EXTRACT_DIR := /tmp/lesser-spur-extract
EXTRACT := cd $(EXTRACT_DIR) && env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(EXTRACT_DIR) PDK_ROOT=$(PDK_ROOT) \
	setarch $(shell uname -m) -R signoff extract signoff/dac_array.toml

# The folder is one for the whole machine, so two checkouts that build at once take turns at it.
$(MERGED) &: $(LAYOUT) layout/merge_fingers.py layout/compare_merged.py
	flock $(EXTRACT_DIR).lock $(MAKE) --no-print-directory extract-in-fixed-folder
	for cell in $(ARRAYS); do \
		$(PYTHON_EXE) layout/merge_fingers.py build/extracted/$$cell.spice build/gds/$$cell.gds \
			build/merged/$$cell.tmp --schematic build/schematic/$$cell.sp || exit 1; \
		$(PYTHON_EXE) layout/compare_merged.py build/merged/$$cell.tmp build/schematic/$$cell.sp $$cell \
			--setup $(NETGEN_SETUP) --log build/merged/$$cell.netgen || exit 1; \
		mv build/merged/$$cell.tmp build/merged/$$cell.spice; \
	done

extract-in-fixed-folder: $(LAYOUT)
	rm -rf $(EXTRACT_DIR)
	mkdir -p $(EXTRACT_DIR)/signoff $(EXTRACT_DIR)/build/gds $(EXTRACT_DIR)/build/schematic build/extracted
	cp signoff/dac_array.toml signoff/dac_array.limits.toml $(EXTRACT_DIR)/signoff/
	cp $(LAYOUT) $(EXTRACT_DIR)/build/gds/
	cp $(ARRAYS:%=build/schematic/%.sp) $(EXTRACT_DIR)/build/schematic/
	$(EXTRACT) -j 1 --to build/repeat dac_array
	$(EXTRACT) -j 2 $(ARRAYS)
	cmp $(EXTRACT_DIR)/build/repeat/dac_array.spice $(EXTRACT_DIR)/build/extracted/dac_array.spice || \
		{ echo "extraction of dac_array does not repeat"; exit 1; }
	cp $(ARRAYS:%=$(EXTRACT_DIR)/build/extracted/%.spice) build/extracted/

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, even after one fails, and make fails if any did. The CPU time of each
# whole run is the user time of signoff and every simulation it started.
signoff: build
	@status=0; for config in $(CONFIGS); do \
		/usr/bin/time -f "cpu time of $$config: %U s user, %S s system, %e s wall" \
			$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check: build test signoff

# the main job: the whole DAC converts the test sine at typical
sine: build
	$(SIGNOFF) sim $(CONFIG) sine --corner tt
	$(PYTHON) -m meas.plots spectrum build/signoff/dac.sim.sine/spec/sine/tt/sine.txt build/spectrum_tt.png

# datapath bench in Icarus, and the stock ORFS flow of the datapath with its figures (build/flow)
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) flow/run.py

# unit-cell mismatch record, 30 draws at tt and 10 at the other corners (runs/mismatch.md)
mismatch: build
	$(PYTHON) -m meas.record_mismatch --tt 30 --others 10

clean:
	rm -rf build
