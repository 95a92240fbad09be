# ----------------------------------------------------------------------------
# sweeps.mk : phase sweep, crossed corners and solver check
# ----------------------------------------------------------------------------

# These runs are outside CI. Each target writes its rst table under
# build/sweeps/, and the CPU time of each signoff sim to its cpu.log.
JOBS        ?= 2
PHASES      ?= 0,1,2,3,4,5,6,7
SWEEPS      ?= build/sweeps
SWEEP_TABLE := $(PYTHON) benches/sweeps/tables.py

# The phase sweep's figures are committed for the datasheet's plot, because
# the sweep takes an hour and runs outside CI.
PHASE_DATA  := doc/data/phase_sweep.csv
CROSSINGS   := benches/sweeps/crossings.toml
SIM          = /usr/bin/time -a -o $(COST) -f "%U %S %C" $(SIGNOFF) sim -j $(JOBS)

# signoff sim exits non-zero when a figure misses its row. The sweeps record
# misses, so its status is dropped and the table fails instead on any
# figure that a run did not print.
KEEP_GOING  := || true

.PHONY: phase-sweep crossings solver-check sweep-cost

# ----------------------------------------------------------------------------
# LO-to-clock phase over one LO period
# ----------------------------------------------------------------------------

phase-sweep: COST = $(SWEEPS)/phase/cpu.log
phase-sweep: all
	@mkdir -p $(SWEEPS)/phase && rm -f $(COST)
	$(SIM) signoff/ricfir.toml settling --at phase=$(PHASES) \
	  --out $(SWEEPS)/phase/settling $(KEEP_GOING)
	$(SIM) signoff/ricfir.toml rf --samples 0 --at phase=$(PHASES) \
	  --out $(SWEEPS)/phase/rf $(KEEP_GOING)
	$(SWEEP_TABLE) phase $(SWEEPS)/phase > $(SWEEPS)/phase.rst
	@mkdir -p $(dir $(PHASE_DATA))
	$(SWEEP_TABLE) phase-data $(SWEEPS)/phase > $(PHASE_DATA)
	@cat $(SWEEPS)/phase.rst

# ----------------------------------------------------------------------------
# Crossed corners, nominal except the samples of tap_current and vga_step
# ----------------------------------------------------------------------------

# tap_settling sweeps temperature at its corner, so each crossing is pinned
# to its own temperature here.
HOT_CROSSINGS  := ss_1v14_85c,ff_1v14_85c,ff_1v32_85c_wcs
COLD_CROSSINGS := ff_1v32_m30c,ss_1v14_m30c_bcs
ROOM_CROSSINGS := sf_1v20_27c,fs_1v20_27c
ALL_CROSSINGS  := $(HOT_CROSSINGS),$(COLD_CROSSINGS),$(ROOM_CROSSINGS)

crossings: COST = $(SWEEPS)/crossings/cpu.log
crossings: all
	@mkdir -p $(SWEEPS)/crossings && rm -f $(COST)
	$(SIM) $(CROSSINGS) rf --samples 0 --corner $(ALL_CROSSINGS) \
	  --out $(SWEEPS)/crossings/rf $(KEEP_GOING)
	$(SIM) $(CROSSINGS) taps --corner $(ALL_CROSSINGS) \
	  --out $(SWEEPS)/crossings/taps $(KEEP_GOING)
	$(SIM) $(CROSSINGS) startup --corner $(ALL_CROSSINGS) \
	  --out $(SWEEPS)/crossings/startup $(KEEP_GOING)
	$(SIM) $(CROSSINGS) settling --corner $(HOT_CROSSINGS) --at temp=85 \
	  --out $(SWEEPS)/crossings/settling_hot $(KEEP_GOING)
	$(SIM) $(CROSSINGS) settling --corner $(COLD_CROSSINGS) --at temp=-30 \
	  --out $(SWEEPS)/crossings/settling_cold $(KEEP_GOING)
	$(SIM) $(CROSSINGS) settling --corner $(ROOM_CROSSINGS) --at temp=27 \
	  --out $(SWEEPS)/crossings/settling_room $(KEEP_GOING)
	$(SIM) $(CROSSINGS) vga --corner $(ALL_CROSSINGS) \
	  --out $(SWEEPS)/crossings/vga $(KEEP_GOING)
	$(SIM) $(CROSSINGS) vga_large --corner $(ALL_CROSSINGS) \
	  --out $(SWEEPS)/crossings/vga_large $(KEEP_GOING)
	$(SWEEP_TABLE) crossings $(SWEEPS)/crossings > $(SWEEPS)/crossings.rst
	@cat $(SWEEPS)/crossings.rst

# ----------------------------------------------------------------------------
# Solver setting: CI's reltol against a tighter one, at tt
# ----------------------------------------------------------------------------

TIGHT_CONFIG := $(SWEEPS)/solver/ricfir_tight.toml

$(TIGHT_CONFIG): signoff/ricfir.toml
	@mkdir -p $(@D)
	sed 's/^options = "reltol=2e-3"$$/options = "reltol=1e-4"/' $< > $@
	@grep -q '^options = "reltol=1e-4"$$' $@ || { echo "$@: no reltol line to tighten in $<"; rm -f $@; exit 1; }

solver-check: COST = $(SWEEPS)/solver/cpu.log
solver-check: all $(TIGHT_CONFIG)
	@rm -f $(COST)
	$(SIM) signoff/ricfir.toml rf top --corner tt --samples 0 \
	  --out $(SWEEPS)/solver/ci $(KEEP_GOING)
	$(SIM) $(TIGHT_CONFIG) rf top --corner tt --samples 0 \
	  --out $(SWEEPS)/solver/tight $(KEEP_GOING)
	$(SWEEP_TABLE) solver $(SWEEPS)/solver > $(SWEEPS)/solver.rst
	@cat $(SWEEPS)/solver.rst

# ----------------------------------------------------------------------------
# CPU time of the sweeps
# ----------------------------------------------------------------------------

sweep-cost:
	$(SWEEP_TABLE) cost $(SWEEPS) > $(SWEEPS)/cost.rst
	@cat $(SWEEPS)/cost.rst
