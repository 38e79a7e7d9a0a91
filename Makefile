# tanktune: build, simulate and check.
#
#   make                 simulate the loop at typical on the default channel (the main job)
#   make loop CHANNEL_MHZ=1812.5    the same on another LO channel (1750 to 1840 MHz)
#   make check           what CI runs: build everything, the project's tests, make flow beside the
#                        sign-off runs that need no routed block, then the others (tools/check.sh)
#   make layout          the drawn oscillator core (layout/vco_core.tcl) to build/layout/vco_core.gds
#   make flow            the logic through the stock OpenROAD flow (flow/) to the routed block under
#                        build/flow/; make flow-png draws it (doc/img/logic_layout.png)
#   make netlists        every xschem leaf to SPICE under build/netlist/
#   make rtl             the logic compiled for ngspice's d_cosim (Icarus) under build/rtl/
#   make logic           the logic bench (Verilator around the real-number models, Icarus reset test)
#   make bench B=vco [CORNER=tt]    one bench at one corner while designing
#   make model CORNER=tt            the model bench at a corner (blocks measured, loop rows, noise budget;
#                                   at tt it redraws doc/img/phase_noise.png)
#   make tuning CORNER=tt           the vco bench at a corner, plotting the tuning curves (at tt
#                                   doc/img/vco_tuning.png)
#   make porting         the porting report's decks (bench/port_*.sp, tt) and their figures;
#                        redraws doc/img/port_varactor.png (doc/porting.md)
#   make power-blocks CORNER=tt     the analog supply power by block in lock (bench/power_blocks.sp;
#                                   not a sign-off bench)
#   make sweep-channels [CORNERS="tt ss ff"]   the model's rows on every channel of a raster (doc/sweeps.md)
#   make sweep-mismatch [SEEDS=20]  the div, saff and pfdcp benches under mismatch, seeds 1..SEEDS

SHELL       := /bin/bash
PYTHON      ?= python3
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG      := signoff/tanktune.toml
CHANNEL_MHZ ?= 1776
CORNER      ?= tt
B           ?= vco

LEAVES      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(LEAVES:%=build/netlist/%.spice)
RTL         := $(wildcard rtl/*.sv)

.PHONY: all loop loop-full netlists rtl logic check bench model clean layout tuning porting flow flow-png power-blocks sweep-channels sweep-mismatch
.DEFAULT_GOAL := loop

all: loop

netlists: $(NETLISTS)

# xschem wants ~/.xschem; each netlist is one xschem call (known-here "Tools").
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >/dev/null
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

rtl: build/rtl/accum.vvp build/rtl/tt_fb_cosim.vvp

logic:
	$(PYTHON) bench/logic.py --workdir build/logic

# the fb-domain logic as the transistor loop runs it through d_cosim (bench/tt_fb_cosim.sv)
build/rtl/tt_fb_cosim.vvp: bench/tt_fb_cosim.sv rtl/tt_fb.sv rtl/accum.sv rtl/lms.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/accum.vvp: rtl/accum.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The loop at typical as CI judges it (bench/loop.py, the specification's two-run form: ten
# reference cycles on transistors started in lock, and the settling run), through signoff's
# simulation of one bench (it supplies the kit's models); the channel passed in the environment.
loop:
	@$(PYTHON) bench/channel.py $(CHANNEL_MHZ) >/dev/null
	@$(MAKE) --no-print-directory netlists rtl
	@mkdir -p build
	CHANNEL_MHZ=$(CHANNEL_MHZ) \
	    /usr/bin/time -f 'loop bench: wall %e s, CPU %U s user + %S s sys (ngspice children included)' \
	    signoff sim $(CONFIG) loop --corner $(CORNER) 2>&1 | tee build/loop.log; true
	@sed -n 's/.*full_run_cpu_min=\([0-9.eE+-]*\).*/\1/p' build/loop.log | head -1 | \
	    awk '{printf "the full transistor settling run (make loop-full, 2 us) would take about %.0f CPU minutes at this run'"'"'s rate\n", $$1}'
	@# signoff sim also exits non-zero for rows of the loop bench still open (signoff/pending);
	@# the main job's verdict is the bench's own figure: locked = 1
	@grep -q '^loop $(CORNER): .*locked=1,' build/loop.log \
	    && echo "the loop locked at $(CORNER) on $(CHANNEL_MHZ) MHz (build/loop.log)" \
	    || { echo "the loop did not lock, or the bench failed (build/loop.log)"; exit 1; }

# The full transistor settling run (every block on transistors, 2 us after release; 35-43 CPU-min
# a corner on this machine's ngspice, figure full_run_cpu_min of make loop): bench/loop.py --full, not in CI; its lock transient plot
loop-full:
	@$(PYTHON) bench/channel.py $(CHANNEL_MHZ) >/dev/null
	@$(MAKE) --no-print-directory netlists rtl
	@mkdir -p build
	CHANNEL_MHZ=$(CHANNEL_MHZ) LOOP_FULL=1 TANKTUNE_PLOT=doc/img/lock_transient.png \
	TANKTUNE_RUN="make loop-full CORNER=$(CORNER) at commit $$(git rev-parse --short HEAD), extracted core" \
	    /usr/bin/time -f 'loop-full: wall %e s, CPU %U s user + %S s sys (ngspice children included)' \
	    signoff sim $(CONFIG) loop --corner $(CORNER) 2>&1 | tee build/loop-full.log; true
	@grep -q '^loop $(CORNER): .*locked=1,' build/loop-full.log \
	    && echo "the full transistor loop locked at $(CORNER) on $(CHANNEL_MHZ) MHz (build/loop-full.log)" \
	    || { echo "the full transistor loop did not lock, or the run failed (build/loop-full.log)"; exit 1; }

bench: netlists rtl
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

check: netlists rtl layout
	bash tools/check.sh

clean:
	rm -rf build

# The model bench at a corner; it also draws the LO phase noise by source (model/noise.py):
# doc/img/phase_noise.png from a tt run, build/phase_noise_<corner>.png from the others.
NOISE_PNG = $(if $(filter tt,$(CORNER)),$(CURDIR)/doc/img/phase_noise.png,$(CURDIR)/build/phase_noise_$(CORNER).png)
model: netlists
	@mkdir -p build
	TANKTUNE_NOISE_PNG=$(NOISE_PNG) \
	TANKTUNE_RUN="signoff sim model --corner $(CORNER) at commit $$(git rev-parse --short HEAD)" \
	/usr/bin/time -f 'model bench: wall %e s, CPU %U s user + %S s sys (ngspice children included)' \
	    signoff sim $(CONFIG) model --corner $(CORNER) 2>&1 | tee build/model.log

# The oscillator's tuning curves at a corner (the vco bench on the extracted core):
# doc/img/vco_tuning.png from a tt run, build/vco_tuning_<corner>.png from the others.
TUNING_PNG = $(if $(filter tt,$(CORNER)),$(CURDIR)/doc/img/vco_tuning.png,$(CURDIR)/build/vco_tuning_$(CORNER).png)
tuning: netlists layout
	TANKTUNE_TUNING_PNG=$(TUNING_PNG) \
	TANKTUNE_RUN="signoff sim vco --corner $(CORNER) at commit $$(git rev-parse --short HEAD), extracted core" \
	    signoff sim $(CONFIG) vco --corner $(CORNER)

# The drawn oscillator core (layout/vco_core.tcl, Magic in batch with the kit's magicrc):
# build/layout/vco_core.gds, and its extraction for the benches (layout/extract.tcl: capacitance
# only, parallel fingers merged) build/layout/vco_core.ext.spice; neither is committed.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/vco_core.gds build/layout/vco_core.ext.spice
build/layout/vco_core.gds: layout/vco_core.tcl
	@mkdir -p $(@D); rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/vco_core.tcl \
	    </dev/null > vco_core.log 2>&1; grep -q '^layout written' vco_core.log \
	    || { tail -20 vco_core.log; exit 1; }
# Magic lists the elements, and a capacitor's two nodes, in its hash tables' order, which moves
# from run to run and folder to folder, and the order moves the simulators' rounding (the same
# netlist in two orders put the loop bench's ff drift at 0.26 and 3.82 ps): each capacitor's nodes
# are put in name order and the element lines sorted by nodes and values (names aside), so every
# machine simulates the same netlist in the same order.
build/layout/vco_core.ext.spice: build/layout/vco_core.gds layout/extract.tcl
	rm -f $@
	cd $(@D) && CELL=vco_core magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl \
	    </dev/null > vco_core.ext.log 2>&1; grep -q '^extraction written' vco_core.ext.log \
	    || { tail -20 vco_core.ext.log; rm -f vco_core.ext.spice; exit 1; }
	cd $(@D) && { sed '/^\.subckt/q' vco_core.ext.spice; sed '1,/^\.subckt/d; /^\.ends/,$$d' vco_core.ext.spice \
	    | awk '/^C/ && $$2 > $$3 { t = $$2; $$2 = $$3; $$3 = t } { print }' | LC_ALL=C sort -k2; echo .ends; } \
	    > vco_core.ext.sorted && mv vco_core.ext.sorted vco_core.ext.spice

# The porting report's decks (doc/porting.md): plain ngspice files run from the project's root
# with the kit's combined models at tt (not sign-off benches); bench/port.py reads their logs and
# tables in build/porting/ and prints the figures the report quotes.
porting: layout
	@mkdir -p build/porting
	@set -e; for d in port_varactor port_coil port_headroom; do \
	    /usr/bin/time -f "$$d: CPU %U s user + %S s sys" ngspice -b bench/$$d.sp \
	        > build/porting/$$d.log 2> build/porting/$$d.err || { cat build/porting/$$d.err; exit 1; }; \
	    tail -1 build/porting/$$d.err; done
	TANKTUNE_PORT_PNG=$(CURDIR)/doc/img/port_varactor.png \
	TANKTUNE_RUN="make porting (bench/port_varactor.sp), session ngspice at $$(git rev-parse --short HEAD)" \
	    $(PYTHON) bench/port.py build/porting | tee build/porting/figures.txt

# The logic (rtl/*.sv, top tt_logic) through the stock OpenROAD flow on sky130hd (flow/run.sh with
# flow/config.mk and flow/constraint.sdc): the routed block under build/flow/ (never committed),
# which the flow and power benches read. ORFS's make leaves it as it is when nothing it depends on
# has changed. doc/flow.md, "The logic's flow".
flow:
	@mkdir -p build
	/usr/bin/time -f 'flow: wall %e s, CPU %U s user + %S s sys (children included)' \
	    bash flow/run.sh 2>&1 | tee build/flow.log; exit $${PIPESTATUS[0]}

# The routed logic as a small PNG (tools/layout_png.py on the flow's GDS), titled with its commit
FLOW_GDS := build/flow/results/sky130hd/tt_logic/base/6_final.gds
flow-png: flow
	$${PYTHON_EXE:-python3} tools/layout_png.py $(FLOW_GDS) doc/img/logic_layout.png \
	    "tt_logic routed (make flow, sky130hd, at commit $$(git rev-parse --short HEAD))"

# The analog supply power by block in lock (bench/power_blocks.sp: the power bench's run with a
# 0 V source on each block's supply; not a sign-off bench). It runs as signoff would run it: the
# corner's models as signoff's header gives them (the kit's combined models; process, res and cap,
# .temp and vdd of signoff/tanktune.limits.toml's corner), the leaves' netlists with the drawn
# core's extraction. The deck's copy of pll_top's instances is checked against spice/pll_top.spice
# first. Figures in build/power_blocks/CORNER/run.log.
# corner: process, res and cap parameters, rescap files, temp, vdd; then the band and range trim
# the loop bench starts from there (bench/loop.py), and the deck's phase delay tsh (the oscillator
# starts slower at ss)
PB_tt := tt nom nom typical typical 27 1.8 8 4 0
PB_ss := ss high high high high 125 1.71 8 4 30n
PB_ff := ff low low low low -40 1.89 10 6 0
PB_DIR = build/power_blocks/$(CORNER)
COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined
power-blocks: netlists layout build/rtl/accum.vvp
	@test -n "$(PB_$(CORNER))" || { echo "power-blocks: no corner $(CORNER) (tt, ss, ff)"; exit 1; }
	@diff <(sed -n '/^\.subckt pll_top /,/^\.ends/p' spice/pll_top.spice | grep '^x') \
	      <(sed -n '/^\.subckt pll_top_blocks/,/^\.ends/p' bench/power_blocks.sp | grep '^x' \
	        | sed -E 's/ vdd_[a-z0-9]+/ vdd/g') \
	    || { echo "power-blocks: bench/power_blocks.sp's instances are not spice/pll_top.spice's"; exit 1; }
	@mkdir -p $(PB_DIR)
	@set -- $(PB_$(CORNER)); { echo "* corner $(CORNER): the kit's combined models, as signoff's header"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  for f in parameters_fet_$$1 parameters_res_$$2 parameters_cap_$$3 models_global models_fet \
	           models_bjt models_diodes models_resistors models_capacitors; do \
	    echo ".include $(COMBINED)/continuous/$$f.spice"; done; \
	  echo ".include $(COMBINED)/corners/$$1.spice"; \
	  echo ".include $(COMBINED)/corners/$$1/specialized_cells.spice"; \
	  echo ".include $(COMBINED)/rescap/res_$$4__cap_$$5.spice"; \
	  echo ".include $(COMBINED)/rescap/res_$$4__cap_$$5__lin.spice"; \
	  echo ".temp $$6"; echo ".param vdd=$$7"; \
	  for c in $(filter-out vco_core,$(LEAVES)); do echo ".include $(CURDIR)/build/netlist/$$c.spice"; done; \
	  echo ".include $(CURDIR)/build/layout/vco_core.ext.spice"; \
	  for c in coil vco pll_top; do echo ".include $(CURDIR)/spice/$$c.spice"; done; \
	  echo ".param band=$$8 rtrim=$$9 tsh=$${10} v1=0.6 v2=0.9 fch=1776e6 gain0=3707"; } > $(PB_DIR)/power.inc
	@printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(PB_DIR)/.spiceinit
	cp build/rtl/accum.vvp bench/power_blocks.sp $(PB_DIR)/
	cd $(PB_DIR) && /usr/bin/time -f 'power-blocks: wall %e s, CPU %U s user + %S s sys' \
	    ngspice -b power_blocks.sp > run.log 2>&1; rc=$$?; \
	    grep -E '^[a-z0-9_]+ = ' run.log; tail -1 run.log; \
	    test $$rc = 0 && grep -q '^locked = 1$$' run.log \
	    || { echo "power-blocks: the run failed or did not lock ($(PB_DIR)/run.log)"; exit 1; }

# Longer sweeps, not in CI (doc/sweeps.md). Each records its results, failures too: the log under
# build/sweep/, the per-channel or per-seed table under doc/sweeps/ (generated by the script named).
# sweep-channels: the model bench at each corner (blocks measured once, signoff sim), then the
# model's rows on every channel of bench/sweep_channels.py's raster, SWEEP_JOBS logic workers
# (each its own run folder). sweep-mismatch: signoff sim of the div, saff and pfdcp benches at tt
# with SEEDS samples (seeds 1..SEEDS; the first five are CI's), MM_JOBS cores.
CORNERS    ?= tt ss ff
SEEDS      ?= 20
SWEEP_JOBS ?= 3
MM_JOBS    ?= 1
sweep-channels: netlists layout
	@mkdir -p build/sweep doc/sweeps
	@st=0; for c in $(CORNERS); do \
	    /usr/bin/time -f "sweep-channels $$c: wall %e s, CPU %U s user + %S s sys" \
	    $(PYTHON) bench/sweep_channels.py --corner $$c --jobs $(SWEEP_JOBS) --out build/sweep/channels \
	        --csv doc/sweeps/channels_$$c.csv 2>&1 | tee build/sweep/channels_$$c.log; \
	    [ $${PIPESTATUS[0]} -eq 0 ] || st=1; done; exit $$st

sweep-mismatch: netlists
	@mkdir -p build/sweep doc/sweeps
	/usr/bin/time -f "sweep-mismatch: wall %e s, CPU %U s user + %S s sys" \
	$(PYTHON) bench/sweep_mismatch.py --seeds $(SEEDS) --jobs $(MM_JOBS) --out build/sweep/mismatch \
	    --csv doc/sweeps/mismatch_tt.csv 2>&1 | tee build/sweep/mismatch.log; exit $${PIPESTATUS[0]}
