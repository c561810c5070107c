# presto-strobe

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/presto_strobe.toml
VVP := build/rtl/conversion_control_cosim.vvp

.PHONY: all rtl layout pulse test pytest signoff logic-bench flow op-benches trigger-sweep trigger-sweep-crossed crossed-corners \
	dll-crossed channel-from-reset dll-strobe-load arbiter-samples strobe-samples model-records datasheet-plots clean

all: pulse

# Compile the conversion control for d_cosim, inside the benches' logging wrapper
rtl: $(VVP)

$(VVP): rtl/conversion_control.sv bench/logic/conversion_control_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Draw the sampling cell array with the kit's PCells
layout: build/layout/sca_array.gds

build/layout/sca_array.gds: layout/sca_array.py
	$(PYTHON_EXE) layout/sca_array.py

# Record the 300 ps pulse at typical, print its codes and plot it
pulse: rtl layout
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) scripts/plot_pulse.py build/signoff/presto_strobe.sim.pulse/spec/pulse/tt doc/pulse_tt.png

# Check the logic against its reference model
logic-bench: build/rtl/conversion_control_tb.vvp
	vvp -n $<

build/rtl/conversion_control_tb.vvp: rtl/conversion_control.sv bench/logic/conversion_control_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Run the conversion control through the stock OpenROAD flow and print its figures
flow:
	$(PYTHON) flow/run.py

# Run the project's own tests, then sign-off
test: rtl layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The open items first, every row of them: signoff prints only the keyed rows, under their failures.
# signoff gives each of a configuration's faults an equal share of the cores it is told of. Told of nine,
# each of the channel's three faults gets three, so the range fault's model bench runs at its three corners
# side by side rather than two and then one (the faults took 2170 s of a clean-clone CI run of commit
# 0ef1a3c on 8 cores, two model runs and then the third alone). The spec check then starts
# nine runs at once on the 8 cores, where its benches already run more ngspice processes than there are cores.
SIGNOFF_CORES ?= 9
signoff:
	@echo "open items (signoff/pending):"; cat signoff/pending
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run -j $(SIGNOFF_CORES) $$config || exit 1; \
	done

# Run the operating-point benches, which carry no row
# buffer_dc reads the switch's threshold by device name, which only the schematic of the array keeps.
op-benches:
	for bench in comparator_op buffer_dc; do \
	  for corner in tt slow fast; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --schematic || exit 1; \
	  done; \
	done

# Step the trigger across one tap interval at every corner
trigger-sweep: rtl layout
	for corner in tt slow fast; do \
	  signoff sim bench/sweep/trigger_sweep.toml trigger_sweep --corner $$corner || exit 1; \
	  cp build/signoff/trigger_sweep.sim.trigger_sweep/spec/trigger_sweep/$$corner/sweep.txt doc/trigger_sweep_$$corner.txt; \
	done

# The whole trigger sweep at each crossed corner, two phases at a time
trigger-sweep-crossed: rtl layout
	for corner in $(CROSSED_CORNERS); do \
	  signoff sim bench/sweep/crossed_corners.toml trigger_sweep --corner $$corner --out build/crossed/sweep_$$corner || exit 1; \
	  cp build/crossed/sweep_$$corner/spec/trigger_sweep/$$corner/sweep.txt doc/trigger_sweep_$$corner.txt; \
	done

# Run each block's shortest bench once at the crossed corners
CROSSED_CORNERS := ss_low_hot ff_high_cold ff_low_hot ss_high_cold ss_passives_bcs ff_passives_wcs
CROSSED_BENCHES := bandwidth noise ramp comparator_op buffer_dc buffer_step hold_droop pump_charge tracking trigger_phases

# comparator_op and buffer_dc read devices by name, so they run with the array's schematic
crossed-corners: rtl layout
	mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do \
	  for bench in $(CROSSED_BENCHES); do \
	    case $$bench in comparator_op|buffer_dc) extra=--schematic ;; *) extra= ;; esac; \
	    signoff sim bench/sweep/crossed_corners.toml $$bench --corner $$corner $$extra > build/crossed/$$bench.$$corner.txt 2>&1; \
	    head -n 1 build/crossed/$$bench.$$corner.txt; \
	  done; \
	done

# The line's bench and its two block benches at each crossed corner
dll-crossed: rtl layout
	mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do \
	  for bench in arbiter trim dll; do \
	    signoff sim bench/sweep/crossed_corners.toml $$bench --corner $$corner --out build/crossed/$$bench.$$corner \
	      > build/crossed/$$bench.$$corner.txt 2>&1; \
	    head -n 1 build/crossed/$$bench.$$corner.txt; \
	  done; \
	done

# The whole channel from dll_rst, with no initial condition on the line, at each corner
channel-from-reset: rtl layout
	mkdir -p build/from_reset
	for corner in tt slow fast; do \
	  signoff sim bench/sweep/channel_from_reset.toml channel_from_reset --corner $$corner \
	    --out build/from_reset/$$corner > build/from_reset/$$corner.txt 2>&1; \
	  head -n 1 build/from_reset/$$corner.txt; \
	done

# The line's search with the strobe gates and cells on its taps, where the estimated loads once disagreed most
dll-strobe-load: rtl layout
	mkdir -p build/strobe_load
	signoff sim bench/sweep/dll_strobe_load.toml dll_strobe_load --corner slow --at temp=85 --out build/strobe_load/slow_85
	signoff sim bench/sweep/dll_strobe_load.toml dll_strobe_load --corner fast --at temp=-40 --out build/strobe_load/fast_-40

# The arbiter's null in 30 mismatch samples, and the strobe in 5, at the worst ends
arbiter-samples: rtl layout
	signoff sim $(CONFIG) arbiter --corner fast --at temp=-40 --samples 30 --out build/samples/arbiter_fast_-40
	signoff sim $(CONFIG) arbiter --corner slow --at temp=85 --samples 30 --out build/samples/arbiter_slow_85

strobe-samples: rtl layout
	signoff sim $(CONFIG) dll --corner fast --at temp=-40 --samples 5 --out build/samples/dll_fast_-40

# Run the records too long for CI with the model, from each corner's model bench run
# signoff clears the bench's run folders, so each corner's parameters are kept in build/model.
# A corner without kept parameters gets a run first; delete build/model/CORNER to take fresh ones.
MODEL_RUNS := build/signoff/presto_strobe.sim.model/spec/model

model-records: rtl layout
	for corner in tt slow fast; do \
	  if [ ! -f build/model/$$corner/model_parameters.json ]; then \
	    signoff sim $(CONFIG) model --corner $$corner || exit 1; \
	    mkdir -p build/model/$$corner; \
	    cp $(MODEL_RUNS)/$$corner/model_parameters.json $(MODEL_RUNS)/$$corner/model_codes.txt \
	       $(MODEL_RUNS)/$$corner/command.log build/model/$$corner/ || exit 1; \
	  fi; \
	done
	$(PYTHON) scripts/model_records.py

# Draw the datasheet's curves from the folders of the last sign-off run
RUN := build/signoff/presto_strobe/spec
RUN_LABEL ?= sign-off run

datasheet-plots:
	$(PYTHON) scripts/plot_pulse.py $(RUN)/pulse/tt doc/pulse_tt.png
	$(PYTHON) scripts/plot_datasheet.py linearity doc/linearity_slow.png $(RUN)/linearity/slow --label "$(RUN_LABEL), linearity, slow"
	$(PYTHON) scripts/plot_datasheet.py lock doc/lock_tt.png $(RUN)/dll/tt_temp_85 --label "$(RUN_LABEL), dll, tt, 85 C"
	$(PYTHON) scripts/plot_datasheet.py bandwidth doc/bandwidth_slow.png $(RUN)/bandwidth/slow_temp_-40 $(RUN)/bandwidth/slow_temp_85 --label "$(RUN_LABEL), bandwidth, slow"
	$(PYTHON) scripts/plot_datasheet.py ramp doc/ramp_tt.png $(RUN)/ramp/tt --label "$(RUN_LABEL), ramp, tt"
	$(PYTHON) scripts/plot_model.py doc/model_codes.png tt=$(RUN)/model/tt slow=$(RUN)/model/slow fast=$(RUN)/model/fast

clean:
	rm -rf build
