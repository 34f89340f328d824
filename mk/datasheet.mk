# datasheet records outside CI: comparator noise and the plots
NOISE_DIR := build/noise
PLOT_PYTHON ?= build/venv/bin/python

# sign-off output folders that the plots read, one signoff sim run each
SHEET_TRIP ?= /tmp/sheet_trip_tt /tmp/sheet_trip_slow /tmp/sheet_trip_fast
SHEET_RAMP ?= /tmp/sheet_ramp
SHEET_DIP ?= /tmp/sheet_dip
SHEET_FUNCTION ?= /tmp/sheet_function
SHEET_TRIM ?= /tmp/sheet_trip_tt/spec/trip/tt_sample_1

.PHONY: noise plot-env datasheet-plots trim-record

# The deck names the kit and the project as $PDK_ROOT and $ROOT, as signoff's decks do.
noise:
	rm -rf $(NOISE_DIR) && mkdir -p $(NOISE_DIR)
	sed -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' -e 's|\$$ROOT|$(CURDIR)|g' benches/noise.sp > $(NOISE_DIR)/noise.sp
	printf 'set num_threads=1\n' > $(NOISE_DIR)/.spiceinit
	for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done >> $(NOISE_DIR)/.spiceinit
	cd $(NOISE_DIR) && SPICE_USERINIT_DIR=. ngspice -b noise.sp > noise.log 2>&1 || { tail -20 noise.log; exit 1; }
	$(PYTHON) -m meas.noise $(NOISE_DIR)/noise.log $(NOISE_DIR)/noise.raw > $(NOISE_DIR)/figures.txt
	cat $(NOISE_DIR)/figures.txt

# matplotlib is for the plots only, so CI does not install it
plot-env:
	$(PLOT_PYTHON) -m pip install -q matplotlib

# The trip deck saves the trim bits but writes no waveform. This reruns the trim
# phase of one of its run folders with a write added, and stops there.
trim-record:
	sed -e '/^stop when time > 2447.5u$$/{n;s|^run$$|run\nwrite trim.raw v(above) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)\nquit 0|}' \
	  $(SHEET_TRIM)/run.sp > $(SHEET_TRIM)/trim.sp
	grep -q '^write trim.raw' $(SHEET_TRIM)/trim.sp
	cd $(SHEET_TRIM) && SPICE_USERINIT_DIR=$(abspath $(SHEET_TRIM)/../../../spice) ngspice -b trim.sp > trim.log 2>&1 \
	  || { tail -20 trim.log; exit 1; }

datasheet-plots:
	$(PLOT_PYTHON) scripts/plot_datasheet.py --trip $(SHEET_TRIP) --ramp $(SHEET_RAMP) \
	  --dip $(SHEET_DIP) --function $(SHEET_FUNCTION) --trim $(SHEET_TRIM) --out doc/plots
