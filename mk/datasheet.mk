# ----------------------------------------------------------------------------
# datasheet.mk : results table and plots of the datasheet
# ----------------------------------------------------------------------------

# The generator reads the runs that signoff left under build/signoff and the
# phase sweep under build/sweeps. It builds nothing and runs no simulation,
# and it fails, naming the run to make, where a plot has no run to draw from.
# The plots need matplotlib (pip install -e .[doc]).
DATASHEET := doc/datasheet.py

.PHONY: datasheet

datasheet:
	$(PYTHON) $(DATASHEET)
