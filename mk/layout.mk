# ----------------------------------------------------------------------------
# layout.mk : the drawn current-source array and its picture
# ----------------------------------------------------------------------------

MAGIC          ?= magic
MAGICRC        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE     ?= python3

SIGNOFF        ?= signoff
CSARRAY_GDS    := build/layout/csarray.gds
CSARRAY_PNG    := doc/img/csarray_layout.png
CSARRAY_EXT    := build/extracted/csarray.spice
CSARRAY_MERGED := build/extracted/csarray_merged.spice

.PHONY: layout layout-png extract

all: layout extract

layout: $(CSARRAY_GDS)

# The whole-circuit benches simulate the extracted array with each tap's
# parallel fingers merged into one device. The extraction holds 690 devices,
# which made the rf bench 2.2 times slower, and one instance with m = n draws
# the same mismatch spread for a tap's total as n separate fingers.
extract: $(CSARRAY_MERGED)

$(CSARRAY_EXT): $(CSARRAY_GDS) build/xschem/csarray.spice
	$(SIGNOFF) extract signoff/csarray.toml csarray
	@test -s $@

$(CSARRAY_MERGED): $(CSARRAY_EXT) layout/merge_parallel.py
	$(PYTHON) layout/merge_parallel.py $< $@

# Magic reports a Tcl error in a script and still exits 0, so the script
# catches its own errors and exits 1, and stdin is closed so that Magic
# never waits at its prompt.
$(CSARRAY_GDS): layout/csarray.tcl spice/ricfir_units.spice
	@mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/csarray.tcl < /dev/null > build/layout/csarray.log 2>&1 \
	  || { tail -20 build/layout/csarray.log; exit 1; }
	@test -s $@

layout-png: $(CSARRAY_PNG)

$(CSARRAY_PNG): $(CSARRAY_GDS) layout/png.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/png.py $< $@
