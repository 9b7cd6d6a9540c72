# dectrimxtal build and verification

CELLS   := bias gm regulator squarer capbank
NETDIR  := build/netlist
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG  := signoff/dectrimxtal.toml
PYTHON  ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := build/layout/bias.mag build/layout/gm.mag

.PHONY: all netlist drawn layout typ corners mc crossings pulling check test signoff clean osc-state \
        model-bench model-params logic-bench trim

all: netlist drawn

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
	signoff run signoff/core.toml

# BENCHES
typ: netlist drawn
	signoff sim $(CONFIG) osc --corner tt

corners: netlist drawn
	signoff sim $(CONFIG) osc
	$(PYTHON) benches/osc_table.py build/signoff/dectrimxtal.sim.osc/spec/osc

# Each seed first settles from the recorded state with its own mismatch
# (benches/osc_seed.py). Each corner has its own folder, because every signoff
# run empties its folder first.
mc: netlist drawn
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/records.toml osc_seed --corner $$corner --samples 16 --out build/signoff/mc.$$corner || exit 1; \
	  $(PYTHON) benches/osc_table.py build/signoff/mc.$$corner/spec/osc_seed || exit 1; \
	done

crossings: netlist drawn
	@for bench in negres bias_start ota clamp duty stress trim; do \
	  for corner in ss_cold_typ_passives ff_hot_low_supply ss_low_passives ff_high_passives; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

# The osc bench at codes 0 and 255, each from its own settled state, for the
# difference between transient and small-signal pulling (benches/pulling.toml).
pulling: netlist drawn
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
	@mkdir -p build/model
	signoff sim benches/records.toml model_params --corner $* --samples 0 --out build/signoff/model_params.$*
	cp build/signoff/model_params.$*/spec/model_params/$*/model_params.txt $@

logic-bench:
	$(PYTHON) benches/logic_bench.py

PPM ?= 0
trim: $(MODEL_PARAMS)
	$(PYTHON) benches/trim_run.py --ppm $(PPM) $(MODEL_PARAMS)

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

clean:
	rm -rf build

# RECORDED RUNS
# The osc bench starts from the regulated state that these long runs reach.
osc-state: netlist
	$(PYTHON) benches/osc_state.py
