# dectrimxtal build and verification

CELLS   := bias gm regulator squarer capbank
NETDIR  := build/netlist
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG  := signoff/dectrimxtal.toml
PYTHON  ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := build/layout/bias.mag build/layout/gm.mag

.PHONY: all netlist drawn layout typ corners mc crossings pulling check test signoff clean osc-state \
        model-bench model-params logic-bench trim flow flow-bench help datasheet-runs record-code-steps record-startup

all: netlist drawn

# HELP
help:
	@echo "make all               netlists of the leaf schematics and the drawn core"
	@echo "make layout            DRC, LVS and extraction of the drawn core (signoff/core.toml)"
	@echo "make typ               osc bench at tt, 500 cycles, about 17 minutes"
	@echo "make corners           osc bench at every corner, about 50 CPU-minutes"
	@echo "make mc                osc bench with 16 mismatch seeds at every corner, 30 to 60 CPU-hours"
	@echo "make crossings         shortest benches at the crossings of the ranges, about 30 CPU-minutes"
	@echo "make pulling           osc bench at codes 0 and 255, 5 to 8 CPU-hours"
	@echo "make model-params      the model's parameters at every corner, about 15 CPU-minutes"
	@echo "make model-bench       the model bench at the corner that signoff sets"
	@echo "make trim PPM=+25      trim procedure on the model against a crystal PPM off"
	@echo "make logic-bench       trim logic testbench and reset test"
	@echo "make flow              trim logic through the OpenROAD flow"
	@echo "make osc-state         regenerate the osc bench's initial conditions, about 75 CPU-minutes"
	@echo "make record-startup    start-up record on transistors at ss_cold and ff_hot"
	@echo "make record-code-steps code-step record on transistors at ss_cold"
	@echo "make datasheet-runs    power-down current, jitter estimate and the datasheet's plots"
	@echo "make test              the project's own tests"
	@echo "make check             everything that CI runs, about 130 CPU-minutes"

# LEAF NETLISTS
# Each xschem run gets its own undo store, so parallel make does not cut netlists short.
netlist: $(CELLS:%=$(NETDIR)/%.spice)

$(NETDIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(NETDIR) $<
	@grep -q '^\*\*\.ends' $@ || { echo "xschem: no complete netlist for $*"; rm -f $@; exit 1; }

# DRAWN CORE
drawn: $(DRAWN)

$(DRAWN) &: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@for cell in $(DRAWN); do test -s $$cell || { echo "magic: $$cell not written"; exit 1; }; done

layout: netlist drawn
	@echo "layout: Magic DRC, netgen LVS, extraction and core_negres of the drawn core; about a minute"
	signoff run signoff/core.toml

# BENCHES
typ: netlist drawn
	@echo "typ: osc bench at tt on the extracted core, 500 cycles; about 17 minutes on one core"
	signoff sim $(CONFIG) osc --corner tt

corners: netlist drawn
	@echo "corners: osc bench at tt, ss_cold and ff_hot on the extracted core; about 50 minutes on one core"
	signoff sim $(CONFIG) osc
	$(PYTHON) benches/osc_table.py build/signoff/dectrimxtal.sim.osc/spec/osc

# Each seed first settles from the recorded state with its own mismatch
# (benches/osc_seed.py). Each corner has its own folder, because every signoff
# run empties its folder first.
mc: netlist drawn
	@echo "mc: osc_seed for 16 seeds at each corner on the extracted core, each settling from its own state; about 30 to 60 hours on one core"
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/records.toml osc_seed --corner $$corner --samples 16 --out build/signoff/mc.$$corner || exit 1; \
	  $(PYTHON) benches/osc_table.py build/signoff/mc.$$corner/spec/osc_seed || exit 1; \
	done

crossings: netlist drawn
	@echo "crossings: seven short benches at four crossings of process, supply, temperature and passives; about 30 minutes on one core"
	@for bench in negres bias_start ota clamp duty stress trim; do \
	  for corner in ss_cold_typ_passives ff_hot_low_supply ss_low_passives ff_high_passives; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

# The osc bench at codes 0 and 255, each from its own settled state, for the
# difference between transient and small-signal pulling (benches/pulling.toml).
pulling: netlist drawn
	@echo "pulling: osc bench at codes 0 and 255 at every corner on the extracted core, with settles; about 5 to 8 hours on one core"
	@for corner in tt ss_cold ff_hot; do \
	  for bench in osc_code0 osc_code255; do \
	    signoff sim benches/pulling.toml $$bench --corner $$corner --samples 0 --out build/signoff/pulling.$$bench.$$corner || exit 1; \
	  done; \
	done

# MODEL AND TRIM LOGIC
# The model bench makes its parameters at its own corner every time (signoff
# command bench model). model-params keeps a copy of each corner's for make trim.
model-bench:
	$(PYTHON) benches/model_bench.py

MODEL_PARAMS := $(foreach corner,tt ss_cold ff_hot,build/model/params_$(corner).txt)

model-params: $(MODEL_PARAMS)

build/model/params_%.txt: $(CELLS:%=$(NETDIR)/%.spice) $(DRAWN)
	@echo "model_params at $*: block simulations of the extracted core and schematic arrays; about 5 minutes on one core"
	@mkdir -p build/model
	signoff sim benches/records.toml model_params --corner $* --samples 0 --out build/signoff/model_params.$*
	cp build/signoff/model_params.$*/spec/model_params/$*/model_params.txt $@

logic-bench:
	$(PYTHON) benches/logic_bench.py

PPM ?= 0
trim: $(MODEL_PARAMS)
	$(PYTHON) benches/trim_run.py --ppm $(PPM) $(MODEL_PARAMS)

# TRIM LOGIC FLOW
# The stock OpenROAD flow on sky130hd from empty folders under build/flow/, then the
# final layout's timing at the slow and fast corners and its route violations.
flow:
	$(PYTHON) flow/run_flow.py --where

flow-bench:
	$(PYTHON) flow/run_flow.py

# OWN TESTS
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: netlist drawn
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: netlist drawn test signoff
	@echo "check: netlists, own tests and signoff run of every configuration; about 130 minutes on one core, 28 on eight"

clean:
	rm -rf build

# RECORDED RUNS
# The osc bench starts from the regulated state that these long runs reach.
osc-state: netlist
	@echo "osc-state: osc_settle at every corner on the extracted core, then the new initial conditions; about 75 minutes on one core"
	$(PYTHON) benches/osc_state.py

# DATASHEET
# Power-down current, jitter estimate and duty with 16 seeds at every corner,
# then the plots.
datasheet-runs: netlist drawn $(MODEL_PARAMS)
	@echo "datasheet-runs: powerdown, jitter and duty with 16 seeds at every corner, then the plots; about 15 minutes on one core"
	@for corner in tt ss_cold ff_hot; do \
	  for bench in powerdown jitter; do \
	    signoff sim benches/records.toml $$bench --corner $$corner --samples 0 --out build/signoff/$$bench.$$corner || exit 1; \
	  done; \
	  signoff sim $(CONFIG) duty --corner $$corner --samples 16 --out build/signoff/duty_mc.$$corner || exit 1; \
	done
	$(PYTHON) doc/plots/model_curves_plot.py
	$(PYTHON) doc/plots/duty_plot.py

# LOAD-CODE STEPS ON TRANSISTORS
# Three runs at ss_cold, one core and about 85 minutes each, in parallel. A
# run whose amplitude does not recover still leaves its CSV, which is copied.
CODE_STEPS := 0_128 128_64 0_64

record-code-steps: netlist drawn
	@echo "record-code-steps: code steps 0 to 128, 128 to 64 and 0 to 64 at ss_cold on the extracted core, 1 ms each; about 85 minutes on each of three cores"
	@mkdir -p build/signoff doc/records
	@status=0; pids=""; \
	for run in $(CODE_STEPS); do \
	  signoff sim benches/records.toml record_code_step_$$run --corner ss_cold -j 1 --out build/signoff/code_step.$$run \
	    > build/signoff/code_step.$$run.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for run in $(CODE_STEPS); do \
	  cat build/signoff/code_step.$$run.log; \
	  csv=build/signoff/code_step.$$run/spec/record_code_step_$$run/ss_cold/record_code_step.csv; \
	  test -s $$csv || { echo "record-code-steps: no $$csv"; status=1; continue; }; \
	  { echo "# make record-code-steps: signoff sim benches/records.toml record_code_step_$$run --corner ss_cold -j 1"; cat $$csv; } \
	    > doc/records/code_step_$$run.csv; \
	done; \
	$(PYTHON) doc/plots/code_steps_plot.py || status=1; \
	exit $$status

# Start-up from a 10 mV kick at code 255 on transistors (benches/record_startup.sp,
# about 90 to 100 CPU-minutes a corner) and on the model with each corner's
# parameters. The two corners run in parallel. A corner that does not settle
# still leaves its CSV, which is copied and drawn, and then fails the target.
STARTUP_RUN = build/signoff/startup.$(1)/spec/record_startup/$(1)

record-startup: netlist drawn build/model/params_ss_cold.txt build/model/params_ff_hot.txt
	@echo "record-startup: 1.5 ms start-up at code 255 on the extracted core at ss_cold and ff_hot, with the model beside; about 95 minutes on each of two cores"
	@mkdir -p build/records doc/records
	iverilog -g2012 -o build/records/model_startup_trace.vvp model/dectrimxtal_model.sv tb/model_startup_trace.sv
	@pids=""; for corner in ss_cold ff_hot; do \
	  signoff sim benches/records.toml record_startup --corner $$corner -j 1 --out build/signoff/startup.$$corner & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in ss_cold ff_hot; do \
	  run=build/signoff/startup.$$corner/spec/record_startup/$$corner; \
	  test -s $$run/startup.csv || { echo "record-startup: no start-up table at $$corner"; exit 1; }; \
	  vvp -n build/records/model_startup_trace.vvp +params=build/model/params_$$corner.txt +start_amp=10e-3 > $$run/model_startup.log || exit 1; \
	  $(PYTHON) benches/record_startup_measure.py --model $$run/model_startup.log || status=1; \
	  { echo "# make record-startup ($$corner): signoff sim benches/records.toml record_startup --corner $$corner -j 1"; \
	    cat $$run/startup.csv; } > doc/records/startup_$$corner.csv; \
	done; \
	$(PYTHON) doc/plots/startup_plot.py $(call STARTUP_RUN,ss_cold) $(call STARTUP_RUN,ff_hot) || exit 1; \
	exit $$status
