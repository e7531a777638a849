# ----------------------------------------------------------------------------
# Makefile : build, test and sign off Bamtiq
# ----------------------------------------------------------------------------

PYTHON ?= python3

.PHONY: all bank bank-sweep bank-install layout layout-png layout-rules test signoff crossings clean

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

# block benches at the crossings, outside CI
# Every bench at every crossing takes about three hours of one core. The
# variables narrow a run, for example CROSSING_BENCHES=ldo_loop
# CROSSING_CORNERS=sf_cold,fs_hot.
CROSSING_BENCHES ?= ldo_loop ldo_startup ldo_dc ff_row ff_meta encoder clk_skew th_track bank_dc bank_resolution
CROSSING_CORNERS ?= ss_cold_vdd_high,ff_hot_supplies_low,ss_cold_vddio_high,sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_passives_wcs,ss_cold_passives_bcs,trim0_vdd_high,trim31_vdd_low
CROSSING_JOBS    ?= 2
CROSSING_OUT     ?= build/crossings

crossings:
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) --samples 0 \
		--corner $(CROSSING_CORNERS) --out $(CROSSING_OUT)

clean:
	rm -rf build
