PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := dowtap_bias dowtap_conv dowtap_cell dowtap_steer dowtap_dump dowtap_dummy dowtap_ota dowtap_cmi dowtap_rf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/dowtap_seq.vvp build/cosim/dowtap_seq_bench8.vvp build/cosim/dowtap_seq_bench64.vvp

BENCH ?= corr
CORNER ?= tt
CONFIG := signoff/dowtap.toml

.PHONY: all netlists cosim stimulus sim unit test demo clean

all: netlists cosim stimulus

netlists: $(NETLISTS)

# one --tcl option: xschem keeps only the last one given
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlist \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt"; rm -f $@; exit 1; }

cosim: $(COSIM)

build/cosim/dowtap_seq.vvp: rtl/dowtap_seq.sv benches/cosim/dowtap_seq_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# benches start from a settled operating point, so the clear after reset is cut to 8 clocks,
# or to 64 in the slow range, where the bias must also settle from the reset range
build/cosim/dowtap_seq_bench%.vvp: rtl/dowtap_seq.sv benches/cosim/dowtap_seq_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -P dowtap_seq_cosim.CLEAR_TICKS=$* -o $@ $^

stimulus: benches/hold_stimulus.sp

benches/hold_stimulus.sp: benches/gen_hold.py measure/hold.py
	python3 benches/gen_hold.py $@

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	python3 -m pytest -q tests

# the whole sign-off; its last line is the verdict
test: all unit
	signoff run $(CONFIG)

demo: all
	signoff sim $(CONFIG) corr --corner tt --samples 0 --at slow=0 --out build/demo
	python3 measure/plot_corr.py build/demo/spec/corr/tt_slow_0.0 build/demo/corr_tt.png

clean:
	rm -rf build
