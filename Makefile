# ============================================================================
# Makefile - build, test and sign-off of wavefront-sizer
# ============================================================================

SHELL      := /bin/bash
TCLSH      ?= tclsh
MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIZER      := sizer/wavefront-sizer
BUILD      := build/comparator
SIZER_SRC  := $(wildcard sizer/*.tcl) $(SIZER)

export PDK        := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all netlist layout views test signoff clean

all: netlist layout

# ---- comparator views -------------------------------------------------------
netlist: $(BUILD)/comparator.spice

$(BUILD)/comparator.spice: comparator/sizes.tcl $(SIZER_SRC)
	$(SIZER) netlist --sizes comparator/sizes.tcl --out $@

layout: $(BUILD)/comparator.gds

# Magic is run from the project root, so the script's relative paths hold in a
# copy of the project too.
$(BUILD)/comparator.gds: comparator/layout.tcl comparator/sizes.tcl sizer/sizes.tcl
	@mkdir -p $(BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) comparator/layout.tcl > $(BUILD)/magic.log 2>&1 \
	    || { tail -n 30 $(BUILD)/magic.log; exit 1; }
	@test -s $@ || { echo "layout: no $@ written"; tail -n 30 $(BUILD)/magic.log; exit 1; }

# Copies the fresh netlist over the committed one, after a change of sizes.
views: netlist
	cp $(BUILD)/comparator.spice comparator/comparator.spice

# ---- tests and sign-off -----------------------------------------------------
test:
	$(TCLSH) tests/all.tcl

signoff: netlist layout
	signoff run signoff/comparator.toml

clean:
	rm -rf build
