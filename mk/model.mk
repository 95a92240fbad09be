# ----------------------------------------------------------------------------
# model.mk : long model records and the model against the top bench
# ----------------------------------------------------------------------------

# These runs are outside CI. Each target writes its rst table under
# build/model/, and the CPU time of each signoff sim to its cpu.log.
MODEL_OUT    ?= build/model
MODEL_JOBS   ?= 2
ACPR_SAMPLES ?= 131072
MODEL_SIM     = /usr/bin/time -a -o $(COST) -f "%U %S %C" $(SIGNOFF) sim
MODEL_TABLE  := $(PYTHON) benches/model/tables.py

# signoff sim exits non-zero when a figure misses its row. The tables fail
# instead on any figure that a run did not print.
MODEL_GO_ON  := || true

.PHONY: acpr model-check

# ----------------------------------------------------------------------------
# ACLR at 5 and 10 MHz and EVM of a long W-CDMA-like record at every corner
# ----------------------------------------------------------------------------

acpr: COST = $(MODEL_OUT)/acpr/cpu.log
acpr: all
	@mkdir -p $(MODEL_OUT)/acpr && rm -f $(COST)
	$(MODEL_SIM) -j $(MODEL_JOBS) signoff/ricfir.toml model --corner tt,slow,fast \
	  --at wcdma_samples=$(ACPR_SAMPLES) --out $(MODEL_OUT)/acpr/runs $(MODEL_GO_ON)
	$(MODEL_TABLE) acpr $(MODEL_OUT)/acpr/runs > $(MODEL_OUT)/acpr.rst
	@cat $(MODEL_OUT)/acpr.rst

# ----------------------------------------------------------------------------
# Model and top bench on the same code records, at tt
# ----------------------------------------------------------------------------

# The top bench reads tests/cases/tone_m3dbfs.txt through make tone-codes and
# its post script. Each record therefore gets its own copy of the project
# under build/, with the record in that file's place, so that no bench
# changes for this check.
CHECK_RECORDS := tone_m3dbfs tone_m6dbfs tone_m1dbfs tone_m9dbfs tone_m12dbfs
CHECK_DIR      = $(MODEL_OUT)/check
CHECK_BUILT   := build/xschem build/extracted build/layout build/rtl

model-check: COST = $(CHECK_DIR)/cpu.log
model-check: $(CHECK_RECORDS:%=$(CHECK_DIR)/%.top) $(CHECK_DIR)/model.done
	$(MODEL_TABLE) check $(CHECK_DIR)/model \
	  $(foreach r,$(CHECK_RECORDS),$(r)=tests/cases/$(r).txt=$(CHECK_DIR)/$(r)/top) \
	  > $(MODEL_OUT)/check.rst
	@cat $(MODEL_OUT)/check.rst

$(CHECK_DIR)/model.done: COST = $(CHECK_DIR)/cpu.log
$(CHECK_DIR)/model.done: | all
	@mkdir -p $(CHECK_DIR)
	$(MODEL_SIM) signoff/ricfir.toml model --corner tt --out $(CHECK_DIR)/model $(MODEL_GO_ON)
	@touch $@

$(CHECK_DIR)/%.top: COST = $(abspath $(CHECK_DIR))/cpu.log
$(CHECK_DIR)/%.top: tests/cases/%.txt | all
	@rm -rf $(CHECK_DIR)/$* && mkdir -p $(CHECK_DIR)/$*/project/build
	rsync -a --exclude build --exclude .git ./ $(CHECK_DIR)/$*/project/
	rsync -a $(CHECK_BUILT) $(CHECK_DIR)/$*/project/build/
	cp $< $(CHECK_DIR)/$*/project/tests/cases/tone_m3dbfs.txt
	$(MAKE) -C $(CHECK_DIR)/$*/project tone-codes
	cd $(CHECK_DIR)/$*/project && $(MODEL_SIM) signoff/ricfir.toml top \
	  --corner tt --out $(abspath $(CHECK_DIR)/$*/top) $(MODEL_GO_ON)
	@touch $@
