# lobe-charge: builds and checks from source. Build outputs go to build/ (never committed).
#   make rtl              build/lc_seq_cosim.vvp (live co-simulation) and build/lc_seq_syn.spice
#                         (Yosys netlist of kit cells, as SPICE); also build/lc_seq_syn.v, .stat
#   make rtl-test         Icarus benches of the RTL (tests/rtl): sequence and reset
#   make gls-test         the same benches on the kit-cell netlist (kit Verilog, no timing)
#   make seq-smoke        benches/seq_smoke.sp with plain ngspice in build/seq_smoke/
#   make seq-smoke-gates  benches/seq_smoke_gates.sp with plain ngspice in build/seq_smoke_gates/
#   make pixel            the pixel (lc_front on the sequencer's strip): its figures and
#                         docs/img/pixel.png (layout/pixel.py)
#   make clean            remove build/
# Each check target fails (non-zero) when its bench reports a failure or cannot run.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_SPICE := $(KIT_CELLS)/spice/sg13g2_stdcell.spice
KIT_VLOG := $(KIT_CELLS)/verilog/sg13g2_udp.v $(KIT_CELLS)/verilog/sg13g2_stdcell.v
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
IVERILOG := iverilog -g2012 -Wall
# The drawn blocks (layout/lc_*.py) and their GDS; defined here, before any rule names them as
# prerequisites (make expands a rule's prerequisites where it reads the rule)
PYTHON_EXE ?= python3
DRAWN := $(sort $(patsubst layout/%.py,%,$(filter-out layout/kit.py,$(wildcard layout/lc_*.py))))
GDS := $(DRAWN:%=build/gds/%.gds)
SEQ_PORTS := clk rst_n mode win rd cout rst gsw srl srh ss az thr thl thh flag gain valid

.PHONY: all rtl rtl-test gls-test seq-smoke seq-smoke-gates clean sim check pytest signoff tables
.DELETE_ON_ERROR:

all: rtl

rtl: build/lc_seq_cosim.vvp build/lc_seq_cosim2.vvp build/lc_seq_cosim3.vvp build/lc_seq_syn.spice build/lc_seq_route.spice

build:
	mkdir -p build

build/lc_seq_cosim.vvp: rtl/lc_seq.sv rtl/lc_seq_cosim.sv | build
	$(IVERILOG) -s lc_seq_cosim -o $@ $^

build/lc_seq_cosim2.vvp: rtl/lc_seq.sv rtl/lc_seq_cosim.sv rtl/lc_seq_cosim2.sv | build
	$(IVERILOG) -s lc_seq_cosim2 -o $@ $^

build/lc_seq_cosim3.vvp: rtl/lc_seq.sv rtl/lc_seq_cosim.sv rtl/lc_seq_cosim3.sv | build
	$(IVERILOG) -s lc_seq_cosim3 -o $@ $^

build/lc_seq_syn.json build/lc_seq_syn.v build/lc_seq_syn.stat &: rtl/lc_seq.sv rtl/synth.tcl | build
	TMPDIR=/tmp yosys -q -l build/lc_seq_syn.log -c rtl/synth.tcl

build/lc_seq_syn.spice: build/lc_seq_syn.json rtl/json2spice.py
	python3 rtl/json2spice.py $< $(KIT_SPICE) lc_seq lc_seq_syn "$(SEQ_PORTS)" $@

# The sequencer through the kit's stock OpenROAD flow (flow/config.mk, flow/lc_seq.sdc):
# flow/run.sh places, routes and times lc_seq into build/flow/ when rtl/lc_seq.sv or flow/
# changed (under 2 minutes on 2 cores); flow/figures.py then prints route_violations, the worst
# setup and hold slack at the slow and fast corners, cells, area_um2 and utilisation, and fails
# on any missing or unread report. build/lc_seq_route.spice is the routed netlist as kit cells
# with each net's extracted capacitance (flow/route2spice.py), the same subcircuit and ports as
# build/lc_seq_syn.spice: the power bench simulates it (benches/lc_seq_gates.spice);
# docs/img/lc_seq_layout.png is its picture.
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_RESULTS := build/flow/results/ihp-sg13g2/lc_seq/base
# The routed block is a strip under lc_front (flow/strip.tcl): SEQ_WIDTH um wide (lc_front's
# width), the least rows that hold it; SEQ_NORTH_X, when given, the x of lc_front's ten pins
# RST GSW SRL SRH SS AZ THR THL THH COUT in that order, each X or X@Metal4 (flow/pins.tcl).
# build/flow.strip remembers them, so that a new value routes the block again.
SEQ_WIDTH ?= 142.68
SEQ_NORTH_X ?= 104.375 112.695 121.015 129.335 137.655 71.095 79.415 87.735 96.055 56.380@Metal4
export LC_WIDTH := $(SEQ_WIDTH)
export LC_NORTH_X := $(SEQ_NORTH_X)
.PHONY: flow-check FORCE
build/flow.strip: FORCE | build
	@echo "$(SEQ_WIDTH) | $(SEQ_NORTH_X)" | cmp -s - $@ || echo "$(SEQ_WIDTH) | $(SEQ_NORTH_X)" > $@
build/flow/status: rtl/lc_seq.sv flow/config.mk flow/lc_seq.sdc flow/run.sh $(wildcard flow/*.tcl) build/flow.strip | build
	sh flow/run.sh build/flow
flow-check: build/flow/status
	python3 flow/figures.py build/flow
build/lc_seq_route.spice: build/flow/status flow/route2spice.py
	python3 flow/route2spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $(FLOW_RESULTS)/6_final.def \
	  $(KIT_SPICE) lc_seq lc_seq_syn "$(SEQ_PORTS)" $@
docs/img/lc_seq_layout.png: build/flow/status flow/picture.py
	$(PYTHON_EXE) flow/picture.py $(FLOW_RESULTS)/6_final.gds $@

# The pixel (layout/pixel.py): lc_front on the sequencer's routed strip in the square pitch;
# prints the blocks' and the pixel's sizes, the pitch and the area, and writes
# build/gds/pixel.gds (never committed) and its picture docs/img/pixel.png. Until lc_front is
# drawn: make pixel LC_FRONT_GDS=build/gds/lc_front_standin.gds (a 145 x 95 um outline).
LC_FRONT_GDS ?= build/gds/lc_front.gds
.PHONY: pixel
pixel: docs/img/pixel.png
docs/img/pixel.png: $(LC_FRONT_GDS) build/flow/status layout/pixel.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/pixel.py $(LC_FRONT_GDS) $(FLOW_RESULTS)/6_final.gds build/gds/pixel.gds $@
build/gds/lc_front_standin.gds: layout/pixel.py
	$(PYTHON_EXE) layout/pixel.py --standin 145 95 $@

# Icarus benches: each prints its counts and exits non-zero ($fatal) on a failure.
build/lc_seq_tb.vvp: rtl/lc_seq.sv tests/rtl/lc_seq_tb.sv | build
	$(IVERILOG) -s lc_seq_tb -o $@ $^
build/lc_seq_reset_tb.vvp: rtl/lc_seq.sv tests/rtl/lc_seq_reset_tb.sv | build
	$(IVERILOG) -s lc_seq_reset_tb -o $@ $^
rtl-test: build/lc_seq_tb.vvp build/lc_seq_reset_tb.vvp
	vvp -n build/lc_seq_reset_tb.vvp
	vvp -n build/lc_seq_tb.vvp

# The kit's cell models carry specify blocks that Icarus cannot take: -gno-specify (zero delay).
build/lc_seq_tb_gates.vvp: build/lc_seq_syn.v tests/rtl/lc_seq_tb.sv
	rm -f $@; iverilog -g2012 -gno-specify -DGATES -s lc_seq_tb -o $@ $(KIT_VLOG) $^ 2>&1 | { grep -v 'ifnone with an edge-sensitive path' || true; }
	test -s $@
build/lc_seq_reset_tb_gates.vvp: build/lc_seq_syn.v tests/rtl/lc_seq_reset_tb.sv
	rm -f $@; iverilog -g2012 -gno-specify -s lc_seq_reset_tb -o $@ $(KIT_VLOG) $^ 2>&1 | { grep -v 'ifnone with an edge-sensitive path' || true; }
	test -s $@
gls-test: build/lc_seq_tb_gates.vvp build/lc_seq_reset_tb_gates.vvp
	vvp -n build/lc_seq_reset_tb_gates.vvp
	vvp -n build/lc_seq_tb_gates.vvp

# Plain ngspice runs, as signoff does them: $ROOT made the project's folder, and the
# co-simulation file linked into the run folder (ngspice lowers the case of sim_args).
# The run fails if ngspice fails, if a figure is missing, or if seq_errors is not 0.
build/%/run.log: benches/%.sp benches/lc_seq_live.spice benches/lc_seq_gates.spice build/lc_seq_cosim.vvp build/lc_seq_route.spice
	rm -rf build/$* && mkdir -p build/$*
	cp $(SPICEINIT) build/$*/.spiceinit
	ln -s ../lc_seq_cosim.vvp build/$*/cosim.vvp
	for f in lc_seq_live.spice lc_seq_gates.spice; do \
	  sed -e 's|"\$$ROOT/build/lc_seq_cosim.vvp"|"./cosim.vvp"|' -e 's|\$$ROOT|$(CURDIR)|g' benches/$$f > build/$*/$$f; done
	sed -e 's|\$$ROOT/benches/|./|' -e 's|\$$ROOT|$(CURDIR)|g' $< > build/$*/deck.sp
	cd build/$* && PDK=ihp-sg13g2 timeout 1800 ngspice -b deck.sp > run.log.tmp 2>&1 || { tail -20 run.log.tmp; exit 1; }
	mv build/$*/run.log.tmp $@
seq-smoke: build/seq_smoke/run.log
seq-smoke-gates: build/seq_smoke_gates/run.log
seq-smoke seq-smoke-gates:
	@grep -E '^(seq_errors|t_armed_us|logic_uw) *=' $^ || { echo "no figures in $^"; exit 1; }
	@grep -Eq '^seq_errors *= *0(\.0+)?(e[+-]?0+)?$$' $^ || { echo "seq_errors is not 0: see $^"; exit 1; }
	@! grep -E 'mismatched|Unable to open|^Error' $^ || { echo "ngspice reported errors: see $^"; exit 1; }

clean:
	rm -rf build

# The reset test as signoff's logic_reset bench: prints unknowns = N (output bits still
# unknown after reset); fails if the bench cannot be built or run.
.PHONY: logic-reset
logic-reset: build/lc_seq_reset_tb.vvp
	vvp -n build/lc_seq_reset_tb.vvp

# The sequencer's self-checking bench around the channel model (tests/rtl/lc_seq_model_tb.sv):
# prints checks = N and failures = N last (rows logic_bench, logic_bench_checks); exits 0 even
# with failures, non-zero only when it cannot run. Fixed seeds: the bench's and the model's noise.
LC_PARAMS ?= model/params_tt.txt
LC_SEED ?= 1
LOGIC_TB_SEED ?= 1
build/lc_seq_model_tb.vvp: rtl/lc_seq.sv model/lc_channel.sv tests/rtl/lc_seq_model_tb.sv | build
	$(IVERILOG) -s lc_seq_model_tb -o $@ $^
.PHONY: logic-tb
logic-tb: build/lc_seq_model_tb.vvp
	vvp -n build/lc_seq_model_tb.vvp +lc_params=$(LC_PARAMS) +lc_seed=$(LC_SEED) +seed=$(LOGIC_TB_SEED)

# Spectra of the channel model: Mn K-alpha/K-beta and 22.2 keV through lc_seq and lc_channel
# (Icarus), 10,000 events, seeded; build/spectrum/spectrum.txt and docs/img/spectrum_59kev.png
# (model/spectrum.py; needs matplotlib, requirements-docs.txt). Outside CI.
.PHONY: spectrum
spectrum:
	python3 model/spectrum.py --params model/params_tt.txt --seed 1

# The main job: one 5.9 keV and one 22.2 keV event through the channel at typical (the accept
# bench, drawn blocks extracted, no mismatch samples), each printed as flagged or not, the gain
# that it took, its CDS and its error against charge x that gain. It builds only what the bench
# needs: the two-sequencer co-simulation and the drawn blocks' GDS (not the sequencer's place and
# route). The layouts need $(PYTHON_EXE) with the klayout module and gdstk (python-check).
.PHONY: python-check
python-check:
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { echo "$(PYTHON_EXE) has no klayout module: run with PYTHON_EXE=a python that has it (e.g. make sim PYTHON_EXE=/opt/eda/bin/python3)"; exit 1; }
	@$(PYTHON_EXE) -c 'import gdstk' 2>/dev/null || { echo "$(PYTHON_EXE) has no gdstk: install it with  $(PYTHON_EXE) -m pip install gdstk"; exit 1; }
sim: python-check build/lc_seq_cosim2.vvp
	@$(MAKE) -s $(GDS)
	signoff sim signoff/lobe_charge.toml accept --corner tt --samples 0 > build/sim.log 2>&1 || { tail -20 build/sim.log; exit 1; }
	@D=build/signoff/lobe_charge.sim.accept/spec/accept/tt/run.log; \
	awk -v runlog="$$D" '/^[a-z0-9_]+ += / {v[$$1] = $$3} \
	  END { if (!("misses" in v) || !("q3_e" in v) || !("q4_e" in v)) { print "no figures in " runlog; exit 1 } \
	    split("3 4", k, " "); split("5.9 22.2", e, " "); split("cds59_mv cds222_mv", c, " "); split("err59_pct err222_pct", r, " "); \
	    for (i = 1; i <= 2; i++) printf "%s keV (%.0f e-): %s, %s gain, CDS %.1f mV, %.2f %% from charge x that gain\n", \
	      e[i], v["q" k[i] "_e"], (v["fl" k[i]] > 0.6 ? "flagged" : "NOT flagged"), (v["ga" k[i]] > 0.6 ? "low" : "high"), \
	      v[c[i]], v[r[i]]; \
	    printf "misses %d (0 expected: each event flagged, 5.9 keV in high gain, 22.2 keV in low gain)\n", v["misses"] }' $$D

# The tests: measurement code (pytest), the sequencer's Icarus benches, then signoff on each
# configuration in signoff/. Fails on any failure; SIGNOFF OPEN (all failures pending) passes.
check: pytest rtl-test signoff metal-check antenna vias

pytest:
	python3 -m pytest -q tests

# SIGNOFF_FIRST (the channel, whose power bench is about 22 minutes of one thread) starts first
# and runs beside the others, its output kept in build/signoff-first.log and printed when it
# ends; the others run one after another. A failure of any fails the target, once all have ended.
SIGNOFF_FIRST := signoff/lobe_charge.toml
signoff: rtl $(GDS)
	@echo "== signoff run $(SIGNOFF_FIRST) (started first, beside the others; its output follows theirs)"; \
	signoff run $(SIGNOFF_FIRST) > build/signoff-first.log 2>&1 & first=$$!; fail=0; \
	for c in signoff/*.toml; do case $$c in *.limits.toml|$(SIGNOFF_FIRST)) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || fail=1; done; \
	wait $$first || fail=1; echo "== signoff run $(SIGNOFF_FIRST)"; cat build/signoff-first.log; \
	exit $$fail

# The sizing tables (generated; committed with their generator).
tables:
	python3 sizing/gmid.py

# The drawn blocks: layout/CELL.py places the kit's PCells (made through klayout's Python module,
# which $(PYTHON_EXE) has; layout/kit.py holds the PCell call, lobe_charge/layers.py the layers) with gdstk and writes
# build/gds/CELL.gds (never committed) and its picture docs/img/CELL_layout.png (committed, made
# by `make layout`). signoff/CELL.toml checks each GDS.
.PHONY: layout
layout: $(GDS) $(DRAWN:%=docs/img/%_layout.png)
build/gds/%.gds: layout/%.py layout/kit.py lobe_charge/layers.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@
docs/img/%_layout.png: layout/%.py layout/kit.py lobe_charge/layers.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py build/gds/$*.gds $@
# lc_front places the five blocks' GDS as cells and writes its LEF beside its GDS
BLOCK_GDS := $(filter-out build/gds/lc_front.gds,$(GDS))
build/gds/lc_front.gds docs/img/lc_front_layout.png: $(BLOCK_GDS)
build/lef/lc_front.lef: build/gds/lc_front.gds
	@test -s $@ || { echo "$@ was not written by layout/lc_front.py"; exit 1; }

# Antenna rules, which signoff's DRC leaves out: the kit's own KLayout antenna deck (run_drc.py
# --antenna_only, one part, one thread) on each drawn cell, failing on any violation or on a run
# that leaves no report (lobe_charge/antenna.py). The runs go to build/antenna/CELL/.
.PHONY: antenna
antenna: python-check $(GDS)
	@for c in $(DRAWN); do \
	  PYTHON_EXE=$(PYTHON_EXE) python3 -m lobe_charge.antenna build/gds/$$c.gds $$c build/antenna/$$c || exit 1; done

# Cuts inside their metals, which the kit's DRC deck does not check for a via that stands partly
# out of its metal (lobe_charge/vias.py): every cut of each drawn cell inside the metal below and
# the metal above it, failing on any piece outside or on a GDS that cannot be read.
.PHONY: vias
vias: $(GDS)
	@for c in $(DRAWN); do python3 -m lobe_charge.vias build/gds/$$c.gds $$c || exit 1; done

# The crossings (outside CI): each block's shortest bench at the corners that the locked ones do
# not pair (crossings/crossings.toml); docs/crossings.md records the results with this run.
.PHONY: crossings
crossings: rtl
	signoff run crossings/crossings.toml

# Sweeps for the datasheet (outside CI): hg_gain at tt over temperature and over VDDA, extracted
# core, no mismatch; results in build/sweeps/{temp,vdd}/spec/hg_gain/*/run.log, drawn with the CI
# run's corners by docs/plots.py (docs/img/gain_sweep.png); docs/datasheet.md records them.
.PHONY: sweeps
sweeps: rtl $(GDS)
	signoff sim signoff/lobe_charge.toml hg_gain --corner tt --samples 0 --at temp=-40,0,27,60 -j 2 --out build/sweeps/temp
	signoff sim signoff/lobe_charge.toml hg_gain --corner tt --samples 0 --at vdd=2.97,3.135,3.3,3.465,3.63 -j 2 --out build/sweeps/vdd

# Each drawn block's metal estimates (spice/CELL_est.spice, subcircuit CELL_metal) against its
# extracted layout, value by value (lobe_charge/metal.py): the capacitance corner then moves the
# drawn values in the schematic runs (lc_fringe, the crossings). lc_front, extracted flat, holds
# its blocks' metal too: its own (lc_front_metal) is compared with its extraction less the
# blocks' (lobe_charge/routes.py, build/extracted/lc_front_routes.spice).
# lc_front last: its check reads the blocks' extractions that the loop has written before it
EST_ALL := $(filter $(DRAWN),$(patsubst spice/%_est.spice,%,$(wildcard spice/*_est.spice)))
EST := $(filter-out lc_front,$(EST_ALL)) $(filter lc_front,$(EST_ALL))
FRONT_ROUTES := spice/lc_front.spice build/extracted/lc_front.spice build/extracted build/extracted/lc_front_routes.spice
.PHONY: metal-check estimates front-est
metal-check: $(GDS)
	@for c in $(EST); do echo "== metal-check $$c"; ext=build/extracted/$$c.spice; \
	  signoff extract signoff/$$c.toml $$c || exit 1; \
	  if [ $$c = lc_front ]; then \
	    python3 -m lobe_charge.routes $(FRONT_ROUTES) || exit 1; ext=build/extracted/lc_front_routes.spice; fi; \
	  python3 -m lobe_charge.metal spice/$${c}_est.spice $$ext $${c}_metal || exit 1; done

# spice/lc_front_est.spice is generated (lobe_charge/routes.py) from the extractions of lc_front
# and its blocks: make it again after any change of layout/lc_front.py or of a block's layout
front-est: $(GDS)
	@for c in lc_front $(BLOCK_GDS:build/gds/%.gds=%); do signoff extract signoff/$$c.toml $$c > /dev/null || exit 1; done
	python3 -m lobe_charge.routes $(FRONT_ROUTES) --est spice/lc_front_est.spice

# The channel on lc_core's schematic with its metal estimates (outside CI), for the comparison
# with the extracted core: crossings/estimates.toml.
estimates: rtl
	signoff run crossings/estimates.toml
