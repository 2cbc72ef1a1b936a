PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := dowtap_bias dowtap_conv dowtap_cell dowtap_steer dowtap_dump dowtap_dummy dowtap_ota dowtap_cmi dowtap_rf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
ARRAY_CELLS := dowtap_cell dowtap_steer dowtap_dump dowtap_dummy
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
COSIM := build/cosim/dowtap_seq.vvp build/cosim/dowtap_seq_fast.vvp build/cosim/dowtap_seq_slow.vvp \
  build/cosim/dowtap_seq_reset_fast.vvp build/cosim/dowtap_seq_reset_slow.vvp

STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC := build/logic/dowtap_seq_fast.sp build/logic/dowtap_seq_slow.sp build/logic/dowtap_seq.json

BENCH ?= corr
CORNER ?= tt
CONFIG := signoff/dowtap.toml

.PHONY: all netlists layout extract plots cosim logic stimulus sim unit test demo review xtrtol chgtol crossed clean

all: netlists layout extract cosim logic stimulus

netlists: $(NETLISTS) build/netlist/dowtap_array.spice

# one --tcl option: xschem keeps only the last one given
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlist \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt"; rm -f $@; exit 1; }

# the array's schematic for LVS: its leaf cells and the SPICE level above them
build/netlist/dowtap_array.spice: $(ARRAY_CELLS:%=build/netlist/%.spice) spice/dowtap_array.sp
	cat $^ > $@

# the drawn array; Magic writes its generated devices beside it
layout: build/layout/dowtap_array.mag

build/layout/dowtap_array.mag: layout/dowtap_array.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dowtap_array.tcl > magic.out 2>&1
	@grep -q '^<< end >>' $@ || { echo "$@: Magic wrote no layout, see build/layout/magic.out"; exit 1; }

# the drawn array extracted, with its LVS match, for the channel's testbenches
extract: build/extracted/dowtap_array.spice

build/extracted/dowtap_array.spice: build/layout/dowtap_array.mag build/netlist/dowtap_array.spice
	signoff extract signoff/dowtap_array.toml dowtap_array

# the layout's pictures in doc/, from a GDS that Magic writes of the built array
PYTHON_EXE ?= python3

plots: build/layout/dowtap_array.mag
	cd build/layout && printf 'load dowtap_array\ngds write dowtap_array.gds\nquit -noprompt\n' > gds.tcl && \
	  magic -dnull -noconsole -rcfile $(MAGICRC) gds.tcl > gds.out 2>&1
	$(PYTHON_EXE) layout/plot_layout.py build/layout/dowtap_array.gds doc/array_layout.png doc/array_slices.png

cosim: $(COSIM)

# benches start from a settled operating point in their own range, so the clear after reset is cut to 8 clocks;
# the power-up review clears for 1.6 us in either range
SEQ_PARAMS_fast := -P dowtap_seq_cosim.CLEAR_TICKS=8
SEQ_PARAMS_slow := -P dowtap_seq_cosim.CLEAR_TICKS=8 -P dowtap_seq_cosim.RESET_RANGE=1
SEQ_PARAMS_reset_fast := -P dowtap_seq_cosim.CLEAR_TICKS=256
SEQ_PARAMS_reset_slow := -P dowtap_seq_cosim.CLEAR_TICKS=64 -P dowtap_seq_cosim.RESET_RANGE=1

RTL := $(wildcard rtl/*.sv)

build/cosim/dowtap_seq.vvp: $(RTL) benches/cosim/dowtap_seq_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

build/cosim/dowtap_seq_%.vvp: $(RTL) benches/cosim/dowtap_seq_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 $(SEQ_PARAMS_$*) -o $@ $^

# the sequencer on the kit's cells: the product, and the power testbench's copies with a clear of two clocks
logic: $(LOGIC)

.SECONDARY: build/logic/dowtap_seq_fast.json build/logic/dowtap_seq_slow.json

LOGIC_PARAMS := CLEAR_TICKS=1024 RESET_RANGE=0
LOGIC_PARAMS_fast := CLEAR_TICKS=2 RESET_RANGE=0
LOGIC_PARAMS_slow := CLEAR_TICKS=2 RESET_RANGE=1

# abc can hang where TMPDIR is long or TERM is unset
build/logic/dowtap_seq.json: $(RTL) rtl/synth.tcl
	@mkdir -p build/logic
	$(LOGIC_PARAMS) OUT=build/logic/dowtap_seq TMPDIR=/tmp TERM=xterm yosys -q -l build/logic/dowtap_seq.log -c rtl/synth.tcl

build/logic/dowtap_seq_%.json: $(RTL) rtl/synth.tcl
	@mkdir -p build/logic
	$(LOGIC_PARAMS_$*) OUT=build/logic/dowtap_seq_$* TMPDIR=/tmp TERM=xterm yosys -q -l build/logic/dowtap_seq_$*.log -c rtl/synth.tcl

build/logic/dowtap_seq_%.sp: build/logic/dowtap_seq_%.json benches/gate_netlist.py
	python3 benches/gate_netlist.py $< $@ --name dowtap_seq_$* --kit-spice $(STDCELL)/spice/sg13g2_stdcell.spice --liberty $(LIBERTY)

stimulus: benches/hold_stimulus.sp benches/review/hold_stimulus_long.sp

# the staircase and one pass of full-scale steps, down and up in turn, for the channel and for the drawn array
benches/hold_stimulus.sp: benches/gen_hold.py measure/hold.py
	python3 benches/gen_hold.py $@ 2

# the staircase and one pass with 32-chip holds, for the droop review
benches/review/hold_stimulus_long.sp: benches/gen_hold.py measure/hold.py
	python3 benches/gen_hold.py $@ 2 32

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	python3 -m pytest -q tests

# the whole sign-off, the channel and then the drawn array; each ends in its verdict
test: all unit
	signoff run $(CONFIG)
	signoff run signoff/dowtap_array.toml

# one correlation at tt in the fast range and its plot; the post refuses a run that does not correlate
demo: all
	signoff sim $(CONFIG) corr --corner tt --samples 0 --at slow=0 --at fchip=40e6 --out build/demo
	python3 measure/plot_corr.py build/demo/spec/corr/tt_fchip_40000000.0_slow_0.0 build/demo/corr_tt.png

# review runs outside the sign-off; each leaves spec/table.md and its logs under build/review
CORNERS := tt,ss_cold,ff_hot,sf_hot,fs_cold

review: all
	signoff sim $(CONFIG) op supply_ac --corner $(CORNERS) --at slow=0,1 --out build/review/dc
	signoff sim $(CONFIG) iv_offset --corner tt --samples 8 --at slow=0,1 --out build/review/iv_offset
	signoff sim $(CONFIG) bright --corner $(CORNERS) --at slow=0,1 --out build/review/bright
	signoff sim $(CONFIG) corr --corner tt --samples 0 --at slow=0 --at fchip=40e6 --at advance=0 --out build/review/edge
	signoff sim $(CONFIG) flip --corner tt --at slow=0 --at fchip=40e6 --out build/review/flip
	signoff sim $(CONFIG) hold hold_long --corner tt --at slow=1 --out build/review/hold_slow
	signoff sim $(CONFIG) reset --corner ss_cold,ff_hot --samples 0 --at slow=0,1 --at fchip=40e6 --at gate_start=0,1 --out build/review/reset
	signoff sim $(CONFIG) corr --corner tt --samples 0 --at slow=0 --at fchip=40e6 --at logic=0,1,4 --out build/review/logic_load
	signoff sim $(CONFIG) skew --corner tt,sf_hot,fs_cold --at skew_write=0,1e-9 --at skew_steer=0,1e-9 --out build/review/skew

# the correlation at the first channel's truncation tolerance, against the sign-off's
xtrtol: all
	signoff sim $(CONFIG) corr --corner $(CORNERS) --samples 0 --at slow=0,1 --at xtrtol=7 --out build/review/xtrtol7
	signoff sim $(CONFIG) corr --corner $(CORNERS) --samples 0 --at slow=0,1 --at xtrtol=20 --out build/review/xtrtol20

# the correlation and hold at tt with the default charge tolerance, against the sign-off's runs
chgtol: all
	signoff sim benches/chgtol.toml corr --corner tt --samples 0 --at slow=0 --at fchip=40e6 --out build/review/chgtol_corr
	signoff sim benches/chgtol.toml hold --corner tt --out build/review/chgtol_hold

# each block's shortest testbench at the crossed corners, in both ranges where the testbench has them
CROSSED := ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ss_passives_low,ff_passives_high

crossed: all
	signoff sim benches/crossed.toml op stab --corner $(CROSSED) --at slow=0,1 --out build/review/crossed_dc
	signoff sim benches/crossed.toml start --corner $(CROSSED) --at tramp=1u --out build/review/crossed_start
	signoff sim benches/crossed.toml hold --corner $(CROSSED) --out build/review/crossed_hold

clean:
	rm -rf build
