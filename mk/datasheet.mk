# Datasheet: the characteristics table and the plots from the folders of a signoff run.
# RUN_NAME names the run in the table's caption and the plots' titles, for example
# make datasheet plots RUN=/path/to/build/signoff RUN_NAME="full CI run of commit 03663e2"

.PHONY: datasheet plots

RUN ?= build/signoff
AC_RUN ?= $(RUN)/wavefilter
THD_RUN ?= $(RUN)/wavefilter
WAKE_RUN ?= $(RUN)/wavefilter
AC_RUN_NAME ?= $(RUN_NAME)
THD_RUN_NAME ?= $(RUN_NAME)
WAKE_RUN_NAME ?= $(RUN_NAME)

datasheet:
	@test -n "$(RUN_NAME)" || { echo "RUN_NAME must name the run"; exit 1; }
	$(PYTHON) tools/datasheet.py "$(RUN_NAME)" doc/datasheet.md \
	  signoff/wavefilter.toml=$(RUN)/wavefilter signoff/wave_l1.toml=$(RUN)/wave_l1

plots:
	@test -n "$(AC_RUN_NAME)" -a -n "$(THD_RUN_NAME)" -a -n "$(WAKE_RUN_NAME)" || \
	  { echo "RUN_NAME, or AC_RUN_NAME, THD_RUN_NAME and WAKE_RUN_NAME, must name the runs"; exit 1; }
	$(PYTHON) tools/plots.py response "$(AC_RUN_NAME)" doc/response.png $(AC_RUN)
	$(PYTHON) tools/plots.py spectrum "$(THD_RUN_NAME)" doc/spectrum.png $(THD_RUN)
	$(PYTHON) tools/plots.py wake "$(WAKE_RUN_NAME)" doc/wake.png $(WAKE_RUN)
