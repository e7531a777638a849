# ----------------------------------------------------------------------------
# Makefile : build, test and sign off Bamtiq
# ----------------------------------------------------------------------------

PYTHON ?= python3

.PHONY: all bank bank-sweep bank-install layout layout-png layout-rules test signoff crossings plots clean

all: bank layout

# bank netlist
bank: build/bank/tiq_bank.spice

build/bank/tiq_bank.spice: bamtiq/size_bank.py bamtiq/devices.py bamtiq/corners.py bamtiq/spice.py signoff/bamtiq.limits.toml
	$(PYTHON) -m bamtiq.size_bank --out $@ --report build/bank/report.txt

# Reruns the L sweep, three lengths at a time; the chosen L is set in size_bank.py.
bank-sweep:
	$(PYTHON) -m bamtiq.size_bank --sweep --jobs 3 --out build/bank/sweep/tiq_bank.spice --report build/bank/sweep/report.txt

bank-install: build/bank/tiq_bank.spice
	cp build/bank/tiq_bank.spice netlist/tiq_bank.spice

# drawn bank, under a second; the GDS stays in build/layout
layout:
	$(PYTHON) layout/tiq_bank.py --netlist netlist/tiq_bank.spice --gds build/layout/tiq_bank.gds

# committed picture of the drawn bank
layout-png:
	$(PYTHON) layout/tiq_bank.py --netlist netlist/tiq_bank.spice --gds build/layout/tiq_bank.gds --png layout/tiq_bank.png

# project's own measure of LU.b and wide-line spacing
layout-rules: layout
	$(PYTHON) layout/rules.py build/layout/tiq_bank.gds

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# sign-off
signoff: all
	signoff run signoff/bamtiq.toml

# datasheet curves from runs at tt, about 3 minutes
PLOT_BENCHES = bank_dc ldo_loop ldo_startup model

plots: layout
	signoff sim signoff/bamtiq.toml $(PLOT_BENCHES) --corner tt --samples 0 -j 2 --out build/plots
	$(PYTHON) -m bamtiq.plots --run build/plots --out doc/plots

# block benches at the crossings, outside CI
# Every bench at every crossing takes about three hours of one core. The
# variables narrow a run, for example CROSSING_BENCHES=ldo_loop
# CROSSING_CORNERS=sf_cold,fs_hot.
CROSSING_BENCHES ?= ldo_loop ldo_startup ldo_dc ff_row ff_meta encoder clk_skew th_track bank_dc bank_resolution
CROSSING_CORNERS ?=
CROSSING_JOBS    ?= 2
CROSSING_OUT     ?= build/crossings

crossings:
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) --samples 0 \
		$(if $(CROSSING_CORNERS),--corner $(CROSSING_CORNERS)) --out $(CROSSING_OUT)

clean:
	rm -rf build
