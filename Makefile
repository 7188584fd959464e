XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
LEAVES := cbsc_core xfer_ctl quant clkgen bias tgate
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/dsm.toml
PYTHON ?= python3

.PHONY: netlist test unit signoff sim sine tgate steps loop clean

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem $*.sch >/dev/null
	@grep -q '^\.subckt $*' $@

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

test: netlist unit signoff

# the whole modulator at tt, 8 MHz, for 64 clocks at 0.4 V of input, with each clock's codes and states
sim: netlist
	signoff sim $(CONFIG) loop --corner tt --at spd=1 --at u=0.4 --out build/signoff/sim -j 1
	cat build/signoff/sim/spec/loop/*/post.log

sine: netlist
	signoff sim $(CONFIG) sine --corner tt --at spd=0,1 --out build/signoff/sine

# the integrator, cmfb and bias benches with no step limit against a 0.05 ns limit, at tt. signoff sim
# exits 1 when a row misses in the other mode, so its status is not kept; steps.py and grep fail on a
# missing record
steps: netlist
	-signoff sim $(CONFIG) integrator integrator_fine --corner tt --at spd=0,1 --out build/signoff/steps -j 4
	$(PYTHON) benches/steps.py build/signoff/steps/spec
	-signoff sim $(CONFIG) cmfb cmfb_fine bias bias_fine --corner tt --out build/signoff/steps_more -j 4
	grep -H "settle_cycles\|cm_error_mv" build/signoff/steps_more/spec/cmfb/tt/post.log build/signoff/steps_more/spec/cmfb_fine/tt/post.log
	grep -H "start_us" build/signoff/steps_more/spec/bias/tt/run.log build/signoff/steps_more/spec/bias_fine/tt/run.log

# the whole modulator for 64 clocks at tt in both modes at u = 0 and 0.4 V, each integrator's state
# against its one-step prediction from the loop equations (benches/loop.py)
loop: netlist
	signoff sim $(CONFIG) loop --corner tt --at spd=0,1 --at u=0,0.4 --out build/signoff/loop -j 4
	grep -H "err_max_mv" build/signoff/loop/spec/loop/*/post.log

tgate: netlist
	signoff sim $(CONFIG) tgate --corner ss_cold,ff_cold --out build/signoff/tgate

clean:
	rm -rf build
