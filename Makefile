PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt_027C_1v80
# Each transistor bench holds several GB, since every kit device keeps its own model cards.
# .ci/run sets JOBS from the machine's cores and memory.
JOBS ?= 2
BUILD := build

.PHONY: setup rtl flow loop loop-sweep loop-whole convergence long crossings check test clean

setup:
	$(PYTHON) -m pip --version >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y -qq python3-pip; }
	$(PYTHON) -m pip install --quiet -r requirements.txt

# LOGIC BUILD
rtl: $(BUILD)/rtl/distal_logic.vvp $(BUILD)/rtl/synth.log

$(BUILD)/rtl/distal_logic.vvp: rtl/*.sv benches/loop_top.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s loop_top benches/loop_top.sv rtl/distal_arith.sv rtl/clock_gate.sv rtl/distal_logic.sv rtl/distal_ctrl.sv rtl/phase_map.sv

$(BUILD)/rtl/synth.log: rtl/*.sv
	mkdir -p $(BUILD)/rtl
	yosys -q -l $@ -p "read_slang -U SYNTHESIS rtl/distal_arith.sv rtl/clock_gate.sv rtl/distal_logic.sv rtl/distal_ctrl.sv rtl/phase_map.sv; hierarchy -top distal_logic; synth -top distal_logic -noabc; stat"

# LOGIC FLOW
# The stock OpenROAD flow on the logic, its timing at the slow and fast corners and its power at tt.
flow: setup
	$(SIGNOFF) sim signoff/distal.toml flow

# MAIN JOB
# The loop run at one corner, with its lock-transient plot.
loop: setup
	$(SIGNOFF) sim signoff/distal.toml loop --corner $(CORNER)
	mkdir -p doc/plots
	cp $(BUILD)/signoff/distal.sim.loop/spec/loop/$(CORNER)/lock_transient.png doc/plots/lock_transient_$(CORNER).png

# FREQUENCY SWEEP
# The loop run at tt over five reference frequencies, outside CI.
loop-sweep: setup
	$(SIGNOFF) sim signoff/distal.toml loop --corner tt_027C_1v80 --at frequency_mhz=200,250,300,350,400 -j $(JOBS)

# SIMULATOR OPTIONS
# The master path's offset and fine step under the first loop's options, the chosen ones and the chosen ones halved.
convergence: setup
	$(SIGNOFF) sim benches/long.toml convergence --corner tt_027C_1v80 --at variant=1,2,3,4 -j $(JOBS)

# LONG BENCHES
# Benches too long for CI at the converged options, one bench at one corner (BENCH = settle).
BENCH ?= settle
long: setup
	$(SIGNOFF) sim benches/long.toml $(BENCH) --corner $(CORNER)

# CROSSINGS
# The coarse, tap mux, holding register, line and detector decks at the crossings of the specification's ranges, once, outside CI.
crossings: setup
	$(SIGNOFF) sim benches/crossings.toml coarse tap_mux code_reg line detector out_buffer

# WHOLE LOOP
# The closed loop on transistors as one run, about 7 to 10 CPU-hours at one corner on converged options (480 reference periods), outside CI.
loop-whole: setup
	DISTAL_LOOP=whole $(SIGNOFF) sim signoff/distal.toml loop --corner $(CORNER)

# TESTS
check: setup
	$(PYTHON) -m pytest -q tests

test: setup rtl check
	$(SIGNOFF) run signoff/distal.toml -j $(JOBS)

clean:
	rm -rf $(BUILD)
