# datasheet records outside CI: comparator noise and the plots
NOISE_DIR := build/noise
# the project venv of requirements.txt, with matplotlib added by make plot-env
SHEET_PYTHON ?= build/venv/bin/python

# signoff sim output folders that the plots read
SHEET_DIR ?= build/sheet
SHEET_TRIP ?= $(SHEET_DIR)/trip_tt $(SHEET_DIR)/trip_slow $(SHEET_DIR)/trip_fast
SHEET_RAMP ?= $(SHEET_DIR)/ramp
SHEET_DIP ?= $(SHEET_DIR)/dip
SHEET_FUNCTION ?= $(SHEET_DIR)/function
SHEET_TRIM ?= $(SHEET_DIR)/trip_tt/spec/trip/tt_sample_1
SHEET_JOBS ?= 2

.PHONY: noise core-idle plot-env datasheet-runs datasheet-plots trim-record

# The deck names the kit and the project as $PDK_ROOT and $ROOT, as signoff's decks do.
noise:
	rm -rf $(NOISE_DIR) && mkdir -p $(NOISE_DIR)
	sed -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' -e 's|\$$ROOT|$(CURDIR)|g' benches/noise.sp > $(NOISE_DIR)/noise.sp
	printf 'set num_threads=1\n' > $(NOISE_DIR)/.spiceinit
	for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done >> $(NOISE_DIR)/.spiceinit
	cd $(NOISE_DIR) && SPICE_USERINIT_DIR=. ngspice -b noise.sp > noise.log 2>&1 || { tail -20 noise.log; exit 1; }
	$(SHEET_PYTHON) -m meas.noise $(NOISE_DIR)/noise.log $(NOISE_DIR)/noise.raw > $(NOISE_DIR)/figures.txt
	cat $(NOISE_DIR)/figures.txt

# matplotlib is for the plots only, so requirements.txt and CI leave it out
plot-env:
	$(SHEET_PYTHON) -m pip install -q matplotlib

# The trip deck saves the trim bits but writes no waveform. This reruns the trim
# phase of one of its run folders with a write added, and stops there.
trim-record:
	sed -e '/^stop when time > 2447.5u$$/{n;s|^run$$|run\nwrite trim.raw v(above) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)\nquit 0|}' \
	  $(SHEET_TRIM)/run.sp > $(SHEET_TRIM)/trim.sp
	grep -q '^write trim.raw' $(SHEET_TRIM)/trim.sp
	cd $(SHEET_TRIM) && SPICE_USERINIT_DIR=$(abspath $(SHEET_TRIM)/../../../spice) ngspice -b trim.sp > trim.log 2>&1 \
	  || { tail -20 trim.log; exit 1; }

# one bench at a time, each on at most SHEET_JOBS cores
datasheet-runs: all
	for corner in tt slow fast; do \
	  signoff sim signoff/medsup.toml trip --corner $$corner --samples 10 -j $(SHEET_JOBS) \
	    --out $(SHEET_DIR)/trip_$$corner || exit 1; \
	done
	signoff sim signoff/medsup.toml function --corner tt --out $(SHEET_DIR)/function
	signoff sim signoff/medsup.toml dip --corner tt --out $(SHEET_DIR)/dip
	signoff sim signoff/medsup.toml ramp --corner tt --at tramp=1m --out $(SHEET_DIR)/ramp

datasheet-plots:
	$(SHEET_PYTHON) scripts/plot_datasheet.py --trip $(SHEET_TRIP) --ramp $(SHEET_RAMP) \
	  --dip $(SHEET_DIP) --function $(SHEET_FUNCTION) --trim $(SHEET_TRIM) --out doc/plots

# the core's supply current between samples, for the split of its power
CORE_IDLE_DIR := build/core_idle
core-idle:
	rm -rf $(CORE_IDLE_DIR) && mkdir -p $(CORE_IDLE_DIR)
	sed -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' -e 's|\$$ROOT|$(CURDIR)|g' benches/core_idle.sp > $(CORE_IDLE_DIR)/core_idle.sp
	printf 'set num_threads=1\n' > $(CORE_IDLE_DIR)/.spiceinit
	for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done >> $(CORE_IDLE_DIR)/.spiceinit
	cd $(CORE_IDLE_DIR) && SPICE_USERINIT_DIR=. ngspice -b core_idle.sp > core_idle.log 2>&1 || { tail -20 core_idle.log; exit 1; }
	grep -E '^(idle_a|idle_start_a) +=|^idle_nw =' $(CORE_IDLE_DIR)/core_idle.log
