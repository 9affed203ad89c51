# abode-column: build and run targets. Every target runs from the project's root.
# Tools: xschem (netlists), yosys (sequencer), ngspice through `signoff sim` (benches).

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ota1 ota2 sc_int1 sc_int2 summer strongarm bias levelshift clkgen
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIG := signoff/column.toml

.PHONY: all netlist seq test converter clean
all: netlist seq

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
SEQ_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIB := $(SEQ_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_PORTS := CLK PD START D0 D1 D2 CODE0 CODE1 VALID READY RST_INT DVDD VSS
SEQ_YS := read_liberty -lib $(SEQ_LIB); read_slang rtl/column_seq.sv; \
  synth -flatten -top column_seq; dfflibmap -liberty $(SEQ_LIB); opt_merge; opt_clean; \
  abc -liberty $(SEQ_LIB); opt_clean -purge; \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  insbuf -buf sg13g2_buf_1 A X; check -assert; \
  tee -q -o build/seq/column_seq.stat stat -liberty $(SEQ_LIB); \
  write_json build/seq/column_seq.json; write_verilog -noattr build/seq/column_seq.v

seq: build/netlist/column_seq.spice

build/netlist/column_seq.spice: rtl/column_seq.sv flow/netlist_spice.py
	@mkdir -p build/seq build/netlist
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -p '$(SEQ_YS)'
	$(PYTHON) flow/netlist_spice.py build/seq/column_seq.json $(SEQ_KIT)/spice/sg13g2_stdcell.spice -o $@
	@grep -qx '\.subckt column_seq $(SEQ_PORTS)' $@ || { echo "$@: port order is not $(SEQ_PORTS)"; rm -f $@; exit 1; }
	@grep -E '^ +[0-9]+ .* cells$$' build/seq/column_seq.stat | awk '{print "column_seq: " $$1 " kit cells (budget < 60)"}'

.PHONY: rtl-sim
rtl-sim:
	@mkdir -p build/rtl-sim
	iverilog -g2012 -Wall -o build/rtl-sim/column_seq_tb.vvp rtl/column_seq.sv rtl/tb/column_seq_tb.sv
	vvp -n build/rtl-sim/column_seq_tb.vvp | tee build/rtl-sim/column_seq_tb.log
	@grep -qx PASS build/rtl-sim/column_seq_tb.log

# ---- tests and runs ----------------------------------------------------------------------
# The README's test command: product Python tests, then signoff on each configuration.
SIGNOFF_JOBS ?= $(shell nproc)
.PHONY: pytest signoff
test: pytest signoff
pytest:
	$(PYTHON) -m pytest -q tests
signoff: all
	@for c in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$c"; signoff run $$c -j $(SIGNOFF_JOBS) || exit 1; done

# A simulator check outside CI: how often ngspice stops on a chain of the kit's MOS alone
# (docs/failures.md, entry 17).
.PHONY: ngspice-stops
ngspice-stops:
	$(PYTHON) flow/ngspice_stops.py -j $(SIGNOFF_JOBS)

# The main job: the whole converter at typical, printing its decimated outputs.
converter: all
	signoff sim $(CONFIG) converter --corner tt

# Design review runs outside CI (docs/review.md): the converter bench at tt with the middle
# input at u = 0 exactly, a comparator tie (R2), and with the outer inputs at -0.798 and
# +0.798 V, beyond the edge of the range (R4). Each takes about an hour; `make -j2 review-runs`.
.PHONY: review-runs review-u0 review-edge
review-runs: review-u0 review-edge
# Where ngspice stops a run early, the frames completed before the stop are decimated and
# printed (column.converter --partial), and the target still fails: the run did not finish.
review-u0: all
	-signoff sim $(CONFIG) converter --corner tt --samples 0 --at u2=0 --out build/review/u0
	SIGNOFF_VDD=3.3 SIGNOFF_VDDD=1.2 $(PYTHON) -m column.converter \
	  build/review/u0/spec/converter/tt_u2_0.0 --partial
review-edge: all
	-signoff sim $(CONFIG) converter --corner tt --samples 0 --at u1=-0.798 --at u3=0.798 \
	  --out build/review/edge
	SIGNOFF_VDD=3.3 SIGNOFF_VDDD=1.2 $(PYTHON) -m column.converter \
	  build/review/edge/spec/converter/tt_u1_-0.798_u3_0.798 --partial
