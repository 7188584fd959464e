XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
LEAVES := cbsc_core xfer_ctl quant clkgen bias tgate tgate_wide
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/dsm.toml
PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: netlist layout png test unit signoff sim sine tgate steps loop loop_steps cost clkgen mismatch crossings clean

netlist: layout $(NETLISTS)

# cbsc_core drawn by its script from the kit's generators, with the .mag cells and the GDS in build/layout
layout: build/layout/cbsc_core.gds

build/layout/cbsc_core.gds: layout/cbsc_core.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/cbsc_core.tcl > build/layout/magic.log 2>&1
	@grep -q 'Generating output for cell cbsc_core' build/layout/magic.log

# the picture of the drawn core in doc/, from its GDS
png: build/layout/cbsc_core.gds
	$(PYTHON) -c "import klayout.lay as lay; view = lay.LayoutView(); view.load_layout('build/layout/cbsc_core.gds', True); view.max_hier(); view.zoom_fit(); view.save_image('doc/cbsc_core.png', 1400, 560)"

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem $*.sch >/dev/null
	@grep -q '^\.subckt $*' $@

unit:
	$(PYTHON) -m pytest -q tests

# the drawn core's own configuration runs beside the whole modulator's, and its log follows
signoff: netlist
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@mkdir -p build/signoff
	signoff run signoff/cbsc_core.toml > build/signoff/cbsc_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); dsm=$$?; \
	wait $$core; core=$$?; cat build/signoff/cbsc_core.log; \
	exit $$(( dsm != 0 || core != 0 ))

test: netlist unit signoff

# the whole modulator at tt, 8 MHz, for 64 clocks at 0.4 V of input, with each clock's codes and states
sim: netlist
	signoff sim $(CONFIG) loop --corner tt --at spd=1 --at u=0.4 --out build/signoff/sim -j 1
	cat build/signoff/sim/spec/loop/*/post.log

sine: netlist
	signoff sim $(CONFIG) sine --corner tt --at spd=0,1 --out build/signoff/sine

# the integrator, cmfb, bias and int_offset benches with no step limit against a 0.05 ns limit, at
# tt. signoff sim exits 1 when a row misses in the other mode, so its status is not kept; steps.py and
# grep fail on a missing record
steps: netlist
	-signoff sim $(CONFIG) integrator integrator_fine --corner tt --at spd=0,1 --out build/signoff/steps -j 4
	$(PYTHON) benches/steps.py build/signoff/steps/spec
	-signoff sim $(CONFIG) cmfb cmfb_fine bias bias_fine --corner tt --out build/signoff/steps_more -j 4
	grep -H "settle_cycles\|push_\|cm_" build/signoff/steps_more/spec/cmfb/tt/post.log build/signoff/steps_more/spec/cmfb_fine/tt/post.log
	grep -H "start_us" build/signoff/steps_more/spec/bias/tt/run.log build/signoff/steps_more/spec/bias_fine/tt/run.log
	-signoff sim $(CONFIG) int_offset int_offset_fine --corner tt --samples 0 --out build/signoff/steps_offset -j 2
	grep -H "offset_" build/signoff/steps_offset/spec/int_offset/tt/post.log build/signoff/steps_offset/spec/int_offset_fine/tt/post.log

# the whole modulator for 64 clocks at tt in both modes at u = 0 and 0.4 V, each integrator's state
# against its one-step prediction from the loop equations (benches/loop.py)
loop: netlist
	signoff sim $(CONFIG) loop --corner tt --at spd=0,1 --at u=0,0.4 --out build/signoff/loop -j 4
	grep -H "err_max_mv" build/signoff/loop/spec/loop/*/post.log

# the loop bench at tt, 8 MHz and 0.4 V with no step limit against a 0.05 ns limit: the first clock whose
# code differs, the states before it, and each run's one-step figures. signoff sim's status is not kept,
# as for make steps
loop_steps: netlist
	-signoff sim $(CONFIG) loop loop_fine --corner tt --at spd=1 --at u=0.4 --out build/signoff/loop_steps -j 2
	$(PYTHON) benches/steps.py build/signoff/loop_steps/spec loop

# the whole modulator for 16 clocks at tt in both modes, one run at a time so that the time an
# iteration is not shared: Newton iterations and timepoints a clock from ngspice's rusage
cost: netlist
	signoff sim $(CONFIG) cost --corner tt --at spd=0,1 --out build/signoff/cost -j 1
	grep -H "clocks\|per_clock\|per_iteration\|load_pct\|ngspice_s" build/signoff/cost/spec/cost/*/post.log

# clkgen alone into its modulator loads at tt and ss_cold: non-overlap, preset and strobe timing
clkgen: netlist
	signoff sim $(CONFIG) clkgen --corner tt,ss_cold --out build/signoff/clkgen -j 2
	grep -H "_ns = " build/signoff/clkgen/spec/clkgen/*/run.log

# mod_dc at tt, 8 MHz, with 5 fixed mismatch seeds (signoff sim runs the samples only, not the nominal
# deck): DC error, offset and power of each
mismatch: netlist
	signoff sim $(CONFIG) mod_dc --corner tt --samples 5 --at spd=1 --out build/signoff/mismatch -j 6
	grep -H "error_pct\|offset_mv\|power_mw" build/signoff/mismatch/spec/mod_dc/*/post.log

# each block's shortest bench at the crossings of signoff/crossings.toml, outside CI. signoff sim
# exits 1 when a row misses, so its status is not kept; the greps fail on a missing record
CROSSINGS := ff_hot_low,ss_cold_low_rc,ff_cold_high_rc
crossings: netlist
	-signoff sim signoff/crossings.toml tgate bias --corner $(CROSSINGS) --out build/signoff/crossings_a -j 1
	-signoff sim signoff/crossings.toml cmfb --corner $(CROSSINGS) --out build/signoff/crossings_m -j 3
	-signoff sim signoff/crossings.toml integrator --corner $(CROSSINGS) --at spd=0,1 --out build/signoff/crossings_b -j 3
	-signoff sim signoff/crossings.toml loop --corner $(CROSSINGS) --at spd=1 --at u=0.4 --out build/signoff/crossings_c -j 3
	grep -H "ron_max_kohm\|leak_mv\|start_us" build/signoff/crossings_a/spec/*/*/run.log
	grep -H "settle_cycles\|cm_error_mv" build/signoff/crossings_m/spec/cmfb/*/post.log
	grep -H "margin_ns\|inl_pct\|stop_ns\|dac_mid_mv" build/signoff/crossings_b/spec/integrator/*/post.log
	grep -H "err_max_mv" build/signoff/crossings_c/spec/loop/*/post.log

tgate: netlist
	signoff sim $(CONFIG) tgate --corner ss_cold,ff_cold --out build/signoff/tgate

clean:
	rm -rf build
