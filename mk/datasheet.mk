DATASHEET_RUN ?= build/signoff/angdor
DATASHEET_NAME ?= commit $(shell git rev-parse --short HEAD), signoff run $(CONFIG)

.PHONY: datasheet gnuplot

datasheet: gnuplot
	tclsh scripts/datasheet_table.tcl $(CONFIG) $(DATASHEET_RUN)/spec/values.csv "$(DATASHEET_NAME)" doc/datasheet_table.rst
	tclsh scripts/datasheet_plots.tcl $(DATASHEET_RUN) build/datasheet/plot doc "$(DATASHEET_NAME)"

# CI draws no plots, so gnuplot is installed here and not by .ci/run
gnuplot:
	@command -v gnuplot >/dev/null || { \
	  apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox; }
