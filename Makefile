# ============================================================================
# Makefile: builds and checks ricfir from source
# ============================================================================

CELLS     := bias csarray ifswitch quad lobuf tank vga
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
PYTHON    ?= python3
SIGNOFF   ?= signoff
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

export PDK := ihp-sg13g2

.PHONY: all netlists metered-ip typ corners layout acpr datasheet check test signoff clean

all: netlists rtl tone-codes metered-ip

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem drops a top-level schematic's own parameters, so ifswitch gets its
# units default on the .subckt line here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@ && grep -q '^\.subckt $*' $@
	@if [ $* = ifswitch ]; then sed -i '/^\.subckt ifswitch /s/$$/ units=1/' $@; fi

# ----------------------------------------------------------------------------
# The IP with ammeters on each tap's IF paths, for the settling bench
# ----------------------------------------------------------------------------

METERED_IP := build/bench/settling/ricfir.spice

metered-ip: $(METERED_IP)

$(METERED_IP): spice/ricfir.spice spice/ricfir_core.spice spice/ricfir_units.spice \
               build/xschem/ifswitch.spice benches/inc/metered_ip.py python/ricfir/dacmodel.py
	$(PYTHON) benches/inc/metered_ip.py --switch-netlist build/xschem/ifswitch.spice --out $(@D)

include mk/rtl.mk
include mk/layout.mk
include mk/sweeps.mk
include mk/datasheet.mk
include mk/model.mk

# ----------------------------------------------------------------------------
# Design targets
# ----------------------------------------------------------------------------

typ: all
	$(SIGNOFF) sim signoff/ricfir.toml top --corner tt

corners: all
	for b in rf taps settling startup; do $(SIGNOFF) sim signoff/ricfir.toml $$b || exit 1; done

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for c in $(CONFIGS); do echo "== $$c"; $(SIGNOFF) run $$c || exit 1; done

check: test signoff

clean:
	rm -rf build
