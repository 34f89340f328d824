# medsup build, tests and sign-off
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all check test signoff typical clean

all: ctrl bench-cosim layout flow

-include mk/ctrl.mk
include mk/bench.mk
include mk/layout.mk
include mk/crossings.mk
include mk/datasheet.mk
include mk/model.mk
include mk/flow.mk

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/medsup.toml
	signoff run signoff/core.toml

check: test signoff

# whole circuit at typical, printed as figures
typical: all
	signoff sim signoff/medsup.toml ramp --corner tt
	signoff sim signoff/medsup.toml dip --corner tt
	signoff sim signoff/medsup.toml function --corner tt

clean:
	rm -rf build
