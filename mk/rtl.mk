# ----------------------------------------------------------------------------
# rtl.mk : tap logic build, bench codes, bench and flow
# ----------------------------------------------------------------------------

# The .vvp runs in ngspice's own libvvp, which refuses the output of any
# other Icarus release, so IVERILOG must be the matching one (13.0 here).
IVERILOG        ?= iverilog
PYTHON          ?= python3

TAPS_RTL        := rtl/ricfir_taps.sv
TAPS_VVP        := build/rtl/ricfir_taps.vvp
TONE_CODES      := build/bench/tone_codes.txt

# The codes are timed from TONE_FIRST_RISE, which must be the whole-circuit
# bench's first clk rise after rst_n is released (here the fourth period).
TONE_FIRST_RISE ?= 15.7868n
TONE_PERIOD     ?= 3.9467n
TONE_SAMPLES    ?= 112

.PHONY: rtl tone-codes logic flow

rtl: $(TAPS_VVP)

tone-codes: $(TONE_CODES)

$(TAPS_VVP): $(TAPS_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

$(TONE_CODES): benches/tone_codes.py tests/cases/tone_m3dbfs.txt
	@mkdir -p $(@D)
	$(PYTHON) benches/tone_codes.py --codes tests/cases/tone_m3dbfs.txt \
	    --first-rise $(TONE_FIRST_RISE) --period $(TONE_PERIOD) \
	    --samples $(TONE_SAMPLES) --out $@

# ----------------------------------------------------------------------------
# Logic bench and flow
# ----------------------------------------------------------------------------

# Both run from scratch in build/logic and build/flow.
logic:
	$(PYTHON) benches/logic/run.py

flow:
	$(PYTHON) flow/run.py
