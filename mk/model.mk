# records of the real-number model, too long for CI
MODEL_SOURCES := rtl/medsup_ctrl.sv model/divider_model.sv model/comparator_model.sv \
	model/por_model.sv model/osc_model.sv model/medsup_model.sv
MODEL_CASES ?= 1000
MODEL_CORNER ?= tt

.PHONY: model-sweep model-drift model-linearity model-temperature

build/model/sweep_$(MODEL_CORNER).vvp: model/corners/$(MODEL_CORNER).svh $(MODEL_SOURCES) model/model_sweep.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

build/model/trip_$(MODEL_CORNER).vvp: model/corners/$(MODEL_CORNER).svh $(MODEL_SOURCES) model/model_trip.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

# ramps and dips with the reset invariants, fixed seed; a broken case fails the target
model-sweep: build/model/sweep_$(MODEL_CORNER).vvp
	vvp -n $< +cases=$(MODEL_CASES) +seed=1 > build/model/sweep_$(MODEL_CORNER).log
	tail -2 build/model/sweep_$(MODEL_CORNER).log
	grep -q "^broken = 0$$" build/model/sweep_$(MODEL_CORNER).log

# The typical corner's parameters with temperature terms: the model bench's core and
# oscillator fits rerun at 0 and 70 C on the header and cells of a signoff sim run of the
# model bench at tt (MODEL_RUN), about 6 CPU minutes, so it stays out of CI
MODEL_RUN ?= build/model/tt_run

model-temperature:
	mkdir -p build/model
	test -f $(MODEL_RUN)/spec/model/tt/model_params.svh || \
	  signoff sim signoff/medsup.toml model --corner tt --samples 0 --out $(MODEL_RUN)
	python3 benches/model_temperature.py $(MODEL_RUN) build/model/temperature 0 70 > build/model/tt_temperature.svh
	mv build/model/tt_temperature.svh model/corners/tt.svh

# falling trip at every trip temperature after a trim at every trim temperature
model-drift: build/model/trip_$(MODEL_CORNER).vvp
	for trim in 0 10 20 30 40 50 60 70; do for trip in 0 10 20 30 40 50 60 70; do \
	  printf "%s %s " $$trim $$trip; \
	  vvp -n $< +temp=$$trim +trip_temp=$$trip | grep -E "^(code|fall_v)" | tr '\n' ' '; echo; \
	done; done > build/model/drift_$(MODEL_CORNER).log
	cat build/model/drift_$(MODEL_CORNER).log
	if grep -qv fall_v build/model/drift_$(MODEL_CORNER).log; then exit 1; fi

# falling trip at each of the 32 codes, forced on the comparator after the trim, over a
# window twice the trip search's so that codes 0 and 31 stay inside
model-linearity: build/model/trip_$(MODEL_CORNER).vvp
	for code in $$(seq 0 31); do \
	  vvp -n $< +code=$$code +fall_low=0.95 +fall_high=1.1548 +fall_steps=11 \
	    | grep -E "^(forced_code|fall_v)" | tr '\n' ' '; echo; \
	done > build/model/linearity_$(MODEL_CORNER).log
	cat build/model/linearity_$(MODEL_CORNER).log
	test $$(grep -c fall_v build/model/linearity_$(MODEL_CORNER).log) -eq 32
