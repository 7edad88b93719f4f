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
EXTRACTED  := build/extracted/comparator.spice

export PDK        := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all size calibrate adopt netlist layout extracted wiring views test test-setup yardstick signoff clean

# Sizes the comparator for the specification and prints the ratio table,
# takes the fresh sizes and their wiring table into comparator/, then writes
# the netlist, draws the layout and extracts it.
all:
	$(MAKE) --no-print-directory size
	$(MAKE) --no-print-directory adopt
	$(MAKE) --no-print-directory netlist layout wiring

# ---- sizing -----------------------------------------------------------------
# The sizer writes build/comparator/sizes.tcl with the wiring table extracted
# from its layout, and leaves comparator/ alone, so CI sizes from source and
# the sign-off check rebuilt compares the two. adopt copies both into
# comparator/ where they differ, and writes comparator/comparator.spice
# from fresh sizes.
size:
	$(SIZER) size --out $(BUILD)/sizes.tcl --wiring-out $(BUILD)/size_wiring.tcl

# Not run by CI. Three rounds of search and simulation from the seed, the
# round of greatest simulated margin kept in comparator/calibration.tcl.
# Run after a change of a model, a testbench or the layout, then make.
calibrate:
	$(SIZER) calibrate --out comparator/calibration.tcl

adopt:
	@cmp -s $(BUILD)/sizes.tcl comparator/sizes.tcl \
	    || { cp $(BUILD)/sizes.tcl comparator/sizes.tcl; echo "adopt: comparator/sizes.tcl takes the fresh sizes"; \
	         $(SIZER) netlist --sizes comparator/sizes.tcl --out comparator/comparator.spice; }
	@cmp -s $(BUILD)/size_wiring.tcl comparator/wiring.tcl \
	    || { cp $(BUILD)/size_wiring.tcl comparator/wiring.tcl; echo "adopt: comparator/wiring.tcl takes their wiring"; }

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

# signoff extract matches the drawn layout against the fresh netlist and
# writes the flat RC netlist that the wiring table is read from.
extracted: $(EXTRACTED)

$(EXTRACTED): $(BUILD)/comparator.spice $(BUILD)/comparator.gds signoff/comparator.toml
	signoff extract signoff/comparator.toml
	@test -s $@ || { echo "extracted: no $@ written"; exit 1; }

wiring: $(BUILD)/wiring.tcl

$(BUILD)/wiring.tcl: $(EXTRACTED) $(SIZER_SRC)
	$(SIZER) wiring --netlist $(EXTRACTED) --out $@ --against comparator/wiring.tcl

# Copies the fresh netlist and wiring table over the committed ones, after a
# change of sizes or layout.
views: netlist wiring
	cp $(BUILD)/comparator.spice comparator/comparator.spice
	cp $(BUILD)/wiring.tcl comparator/wiring.tcl

# ---- tests and sign-off -----------------------------------------------------
test: test-setup
	$(TCLSH) tests/all.tcl

test-setup:
	$(TCLSH) tests/setup.tcl

yardstick:
	$(TCLSH) tests/yardstick.tcl

signoff: netlist layout
	signoff run signoff/comparator.toml

clean:
	rm -rf build
