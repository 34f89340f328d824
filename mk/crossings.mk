# crossings: block benches and the whole circuit at the corners beyond the locked three
CROSSINGS_JOBS ?= 2
CROSSINGS_ONLY ?=

.PHONY: crossings crossings-record

# Each case is one ngspice run on one core. Two at once by default, because the
# function cases take 35 to 50 minutes each and the machine is shared.
crossings: all
	$(PYTHON) scripts/crossings.py run --jobs $(CROSSINGS_JOBS) $(if $(CROSSINGS_ONLY),--only $(CROSSINGS_ONLY))

# rewrite doc/crossings.md from the cases in build/crossings
crossings-record:
	$(PYTHON) scripts/crossings.py record
