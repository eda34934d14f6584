# awasar controller: co-simulation library, gate netlist and reset test

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

RTL := rtl/sar_ctrl.sv
COSIM := build/cosim/sar_cosim.so
SYNTH := build/synth/sar_ctrl.v build/synth/sar_ctrl.spice

.PHONY: all synth reset-test clean

LONG_DETECT := build/cosim_long_detect/sar_cosim.so build/cosim/controller_long_detect.inc

all: $(COSIM) $(LONG_DETECT) synth

# vlnggen names the library after the first .v file and builds in the current folder
$(COSIM): rtl/sar_cosim.v $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --build-jobs 1 \
		../../rtl/sar_cosim.v ../../rtl/sar_ctrl.sv
	test -f $@

# The offset bench searches the trip point early in a 120-clock detect step.
build/cosim_long_detect/sar_cosim.so: rtl/sar_cosim.v $(RTL)
	rm -rf build/cosim_long_detect
	mkdir -p build/cosim_long_detect
	cd build/cosim_long_detect && ngspice vlnggen -- --build-jobs 1 -GDETECT_CYCLES=120 \
		../../rtl/sar_cosim.v ../../rtl/sar_ctrl.sv
	test -f $@

build/cosim/controller_long_detect.inc: benches/controller.inc $(COSIM)
	sed -e 's/^.subckt controller /.subckt controller_long_detect /' \
		-e 's#build/cosim/sar_cosim.so#build/cosim_long_detect/sar_cosim.so#' $< > $@

synth: $(SYNTH)

build/synth/sar_ctrl.v: $(RTL)
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p " \
		read_liberty -lib $(LIBERTY); \
		read_slang -D SYNTHESIS --top sar_ctrl $(RTL); \
		hierarchy -check -top sar_ctrl; \
		synth -flatten -top sar_ctrl; \
		dfflibmap -liberty $(LIBERTY); \
		abc -liberty $(LIBERTY); \
		hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		splitnets -ports; \
		opt_clean -purge; \
		stat -liberty $(LIBERTY); \
		check -assert; \
		write_verilog -noattr -noexpr $@"

build/synth/sar_ctrl.spice: build/synth/sar_ctrl.v tools/gates_to_spice.py
	python3 tools/gates_to_spice.py $< $(CELL_SPICE) $@

clean:
	rm -rf build

reset-test: build/reset/controller_reset.vvp
	vvp -n $<

build/reset/controller_reset.vvp: tests/controller_reset_tb.sv $(RTL)
	mkdir -p build/reset
	iverilog -g2012 -o $@ tests/controller_reset_tb.sv $(RTL)
