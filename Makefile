# abode-column: build and run targets. Every target runs from the project's root.
# Tools: xschem (netlists), yosys (sequencer), ngspice through `signoff sim` (benches).

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ota1 ota2 sc_int1 sc_int2 summer preamp strongarm bias levelshift clkgen
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIG := signoff/column.toml

.PHONY: all netlist seq test converter clean
all: netlist seq cosim

netlist: $(NETLISTS)

# xschem writes the top cell as a .subckt (top_is_subckt) so that benches and signoff read the
# same file. HOME/.xschem must exist, or parallel xschem runs can exit 1 with no netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build spec

# ---- column_seq: the sequencer, synthesised by yosys onto sg13g2_stdcell --------------------
# write_spice can't give the kit's pin order (nor VDD/VSS), so flow/netlist_spice.py writes the
# .subckt from yosys's JSON and the kit's .subckt lines. opt_merge after dfflibmap shares the one
# PD inverter that dfflibmap puts ahead of each flop's RESET_B. abc needs TMPDIR=/tmp.
# The kit has no flop with an asynchronous set: R0, set by PD, is mapped first and alone onto
# sg13g2_dfrbp_1, whose Q_N then drives R0 (a flop's own output, as every output of the
# sequencer); the other flops take sg13g2_dfrbpq_1 (Q only, smaller).
SEQ_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIB := $(SEQ_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_PORTS := CLK PD START ROT D0 D1 D2 CODE0 CODE1 VALID READY RST_INT R0 R1 R2 DVDD VSS
SEQ_YS := read_liberty -lib $(SEQ_LIB); read_slang rtl/column_seq.sv; \
  synth -flatten -top column_seq; \
  dfflibmap -dont_use sg13g2_dfrbpq_* -liberty $(SEQ_LIB) t:$$_DFF_PP1_; \
  dfflibmap -liberty $(SEQ_LIB); opt_merge; opt_clean; \
  abc -liberty $(SEQ_LIB); opt_clean -purge; \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  insbuf -buf sg13g2_buf_1 A X; check -assert; \
  tee -q -o build/seq/column_seq.stat stat -liberty $(SEQ_LIB); \
  write_json build/seq/column_seq.json; write_verilog -noattr build/seq/column_seq.v

seq: build/netlist/column_seq.spice

build/netlist/column_seq.spice: rtl/column_seq.sv flow/netlist_spice.py
	@mkdir -p build/seq build/netlist
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -p '$(SEQ_YS)'
	$(PYTHON) flow/netlist_spice.py build/seq/column_seq.json $(SEQ_KIT)/spice/sg13g2_stdcell.spice \
	  --probe vsupply -o $@
	@grep -qx '\.subckt column_seq $(SEQ_PORTS)' $@ || { echo "$@: port order is not $(SEQ_PORTS)"; rm -f $@; exit 1; }
	@grep -E '^ +[0-9]+ .* cells$$' build/seq/column_seq.stat | awk '{print "column_seq: " $$1 " kit cells (budget < 75, architecture section 4)"}'

# The logic bench as signoff runs it (column/logic.py: column_seq around the model, and
# column_decim, in Icarus); fails on any failure or unknown output.
.PHONY: rtl-sim
rtl-sim:
	$(PYTHON) -m column.logic build/rtl-sim --strict

# column_seq through the kit's stock OpenROAD flow, as the flow bench runs it (flow/run_flow.sh:
# ORFS in build/flow/orfs, one thread; prints route_violations, setup_slack_ns, hold_slack_ns).
.PHONY: flow
flow:
	flow/run_flow.sh build/flow/orfs

# ---- tests and runs ----------------------------------------------------------------------
# The README's test command: product Python tests, then signoff on both configurations: integ1's
# (the drawn core alone, a few runs) beside column's (the whole macro), so that it adds no wall time.
SIGNOFF_JOBS ?= $(shell nproc)
.PHONY: pytest signoff
test: pytest signoff
pytest:
	$(PYTHON) -m pytest -q tests
signoff: all
	@mkdir -p build; echo "signoff run signoff/integ1.toml -j 2 (beside column.toml; its output follows column's)"; \
	signoff run signoff/integ1.toml -j 2 > build/signoff_integ1.log 2>&1 & pid=$$!; \
	echo "signoff run signoff/column.toml"; signoff run signoff/column.toml -j $(SIGNOFF_JOBS); c=$$?; \
	wait $$pid; i=$$?; echo "signoff run signoff/integ1.toml"; cat build/signoff_integ1.log; \
	test $$c -eq 0 && test $$i -eq 0

# The main job: the whole converter at typical, printing its decimated outputs.
converter: all
	signoff sim $(CONFIG) converter --corner tt --samples 0

# Design review runs outside CI (doc/design_review.rst), the converter bench at tt, each input
# a run of its own:
#   review-r1     u = -0.72 and +0.72 V: comparator input at the first strobe, first code, x2 (R1)
#   review-u0     u = 0 exactly, a comparator tie: CODE against the driver nodes every cycle (R2)
#   review-edge   u = -0.798 and +0.798 V, beyond the edge of the range (R4)
#   review-phase  u = 0.013 V with the clock and every stimulus shifted by 13.7 and 41.3 ns
#                 against the supply ramp and ngspice's time grid (the integration's robustness)
# `make -j4 review-runs` runs them side by side; each prints what the bench prints.
REVIEW := signoff sim $(CONFIG) converter --corner tt --samples 0
.PHONY: review-runs review-r1 review-u0 review-edge review-phase
review-runs: review-r1 review-u0 review-edge review-phase
review-r1: all
	$(REVIEW) --at u=-0.72,0.72 --out build/review/r1
review-u0: all
	$(REVIEW) --at u=0 --out build/review/u0
review-edge: all
	$(REVIEW) --at u=-0.798,0.798 --out build/review/edge
review-phase: all
	$(REVIEW) --at u=0.013 --at t0=23.7e-9,51.3e-9 --out build/review/phase

# ---- column_seq co-simulated (converter bench) -----------------------------------------------
# A simulation view of the synthesised netlist: the kit's cell Verilog does not compile in
# Icarus (its specify blocks), so yosys reads the cells' functions from the typical Liberty and
# flattens the netlist into plain gates and flops. lgcp_1 has an internal pin with no function
# (-ignore_miss_func); the sequencer holds no clock gate.
.PHONY: cosim
cosim: build/cosim/column_seq.vvp

COSIM_YS := read_liberty -ignore_miss_func $(SEQ_LIB); read_verilog build/seq/column_seq.v; \
  hierarchy -top column_seq; flatten; proc; opt_clean; check -assert; \
  write_verilog -noattr build/cosim/column_seq_sim.v

build/cosim/column_seq.vvp: build/netlist/column_seq.spice benches/cosim/column_seq_cosim.v
	@mkdir -p build/cosim
	TMPDIR=/tmp yosys -q -l build/cosim/yosys.log -p '$(COSIM_YS)'
	iverilog -g2012 -Wall -Wno-timescale -o $@ benches/cosim/column_seq_cosim.v build/cosim/column_seq_sim.v

# ---- integ1 layout: Magic draws it from layout/integ1.tcl; klayout renders the datasheet's PNG --
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-png extract
layout: build/layout/integ1.gds
all: layout extract

build/layout/integ1.gds: layout/integ1.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/integ1.tcl integ1.gds \
	  > integ1.log 2>&1; status=$$?; grep '^integ1:' integ1.log; \
	  test $$status -eq 0 && grep -q '^integ1: writing' integ1.log && test -s integ1.gds \
	  || { echo "magic failed: see build/layout/integ1.log"; rm -f integ1.gds; exit 1; }

# The extracted integ1 that the benches simulate: signoff's extraction of the layout, with each
# MOS's fingers merged into one device (signoff/*.toml: extracted).
extract: build/extracted/integ1_merged.spice

build/extracted/integ1_merged.spice: build/layout/integ1.gds flow/merge_fingers.py spice/integ1.spice \
  build/netlist/sc_int1.spice build/netlist/ota1.spice
	signoff extract signoff/integ1.toml integ1
	$(PYTHON) flow/merge_fingers.py build/extracted/integ1.spice -o $@

layout-png: build/layout/integ1.gds layout/png.py
	$${PYTHON_EXE:-python3} layout/png.py build/layout/integ1.gds doc/img/integ1_layout.png

# ---- crossings (outside CI) ---------------------------------------------------------------------
# Each block's shortest bench once, one nominal sample, at the corners that the specification's
# ranges allow beyond the sign-off ones (crossings/column.toml), two runs at a time. Every figure
# goes to doc/crossings.md, failures too: a stopped run or a missed row fails the target after
# the page is written.
CROSSINGS := sf_cold fs_hot ss_cold_rc ff_hot_rc
CROSSING_BENCHES := settle ota1_loop ota2_loop $(if $(wildcard benches/comparator.sp),comparator) \
  startup wakeup powerdown noise
CROSSINGS_JOBS ?= 2
.PHONY: crossings
crossings: all
	@test -f benches/comparator.sp || echo "crossings: benches/comparator.sp is absent, so the comparator is left out"
	@for corner in $(CROSSINGS); do \
	  echo "crossings: $$corner: $(CROSSING_BENCHES)"; \
	  signoff sim crossings/column.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    -j $(CROSSINGS_JOBS) --out build/crossings/$$corner || echo "crossings: $$corner: signoff sim failed"; \
	done
	$(PYTHON) -m column.crossings build/crossings --config crossings/column.toml --corners $(CROSSINGS) \
	  --benches $(CROSSING_BENCHES) --findings crossings/findings.md -o doc/crossings.md
