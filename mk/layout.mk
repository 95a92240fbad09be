# ----------------------------------------------------------------------------
# layout.mk : the drawn current-source array and its picture
# ----------------------------------------------------------------------------

MAGIC          ?= magic
MAGICRC        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE     ?= python3

CSARRAY_GDS    := build/layout/csarray.gds
CSARRAY_PNG    := doc/img/csarray_layout.png

.PHONY: layout layout-png

all: layout

layout: $(CSARRAY_GDS)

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
