# dectrimxtal build and verification

CELLS   := bias gm regulator squarer capbank
NETDIR  := build/netlist
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG  := signoff/dectrimxtal.toml
PYTHON  ?= python3

.PHONY: all netlist typ check test signoff clean osc-state

all: netlist

# LEAF NETLISTS
# Each xschem run gets its own undo store, so parallel make does not cut netlists short.
netlist: $(CELLS:%=$(NETDIR)/%.spice)

$(NETDIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(NETDIR) $<
	@grep -q '^\*\*\.ends' $@ || { echo "xschem: no complete netlist for $*"; rm -f $@; exit 1; }

# BENCHES
typ: netlist
	signoff sim $(CONFIG) osc --corner tt

# OWN TESTS
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: netlist
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: netlist test signoff

clean:
	rm -rf build

# RECORDED RUNS
# The osc bench starts from the regulated state that these long runs reach.
osc-state: netlist
	$(PYTHON) benches/osc_state.py
