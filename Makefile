PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt_027C_1v80
BUILD := build

.PHONY: setup rtl loop loop-whole check test clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# LOGIC BUILD
rtl: $(BUILD)/rtl/distal_logic.vvp $(BUILD)/rtl/synth.log

$(BUILD)/rtl/distal_logic.vvp: rtl/*.sv benches/loop_top.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s loop_top benches/loop_top.sv rtl/distal_logic.sv rtl/distal_ctrl.sv rtl/phase_map.sv rtl/tap_decode.sv

$(BUILD)/rtl/synth.log: rtl/*.sv
	mkdir -p $(BUILD)/rtl
	yosys -q -l $@ -p "read_slang rtl/distal_logic.sv rtl/distal_ctrl.sv rtl/phase_map.sv rtl/tap_decode.sv; hierarchy -top distal_logic; synth -top distal_logic -noabc; stat"

# MAIN JOB
# The loop run at one corner, with its lock-transient plot.
loop:
	$(SIGNOFF) sim signoff/distal.toml loop --corner $(CORNER)
	mkdir -p doc/plots
	cp $(BUILD)/signoff/distal.sim.loop/spec/loop/$(CORNER)/lock_transient.png doc/plots/lock_transient_$(CORNER).png

# WHOLE LOOP
# The closed loop on transistors as one run, about two hours at one corner, outside CI.
loop-whole:
	DISTAL_LOOP=whole $(SIGNOFF) sim signoff/distal.toml loop --corner $(CORNER)

# TESTS
check:
	$(PYTHON) -m pytest -q tests

test: rtl check
	$(SIGNOFF) run signoff/distal.toml

clean:
	rm -rf $(BUILD)
