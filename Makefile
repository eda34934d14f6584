# awasar controller: co-simulation library, gate netlist, reset test and logic bench

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

RTL := rtl/sar_ctrl.sv
COSIM := build/cosim/sar_cosim.so
SYNTH := build/synth/sar_ctrl.v build/synth/sar_ctrl.spice

.PHONY: all synth reset-test logic-test crossings clean layout

all: $(COSIM) synth layout

# vlnggen names the library after the first .v file and builds in the current folder
$(COSIM): rtl/sar_cosim.v $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --build-jobs 1 \
		../../rtl/sar_cosim.v ../../rtl/sar_ctrl.sv
	test -f $@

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

# Reset test, then the self-checking bench against its reference model
logic-test: build/reset/controller_reset.vvp build/logic/controller_tb.vvp
	vvp -n build/reset/controller_reset.vvp
	vvp -n build/logic/controller_tb.vvp

build/logic/controller_tb.vvp: tests/controller_tb.sv $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -s controller_tb -o $@ tests/controller_tb.sv $(RTL)

# Controller through the stock OpenROAD flow, outside all
.PHONY: flow
flow:
	python3 flow/run.py

# Shortest bench of each block at the crossings of the ranges, outside CI
crossings: all
	python3 tools/crossings.py

# Drawn comparator core: Magic writes the raw GDS, and a KLayout pass adds the rhigh layers
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/comparator.gds

build/comparator.gds: layout/comparator.tcl layout/rhigh_layers.py cells/comparator.sp \
		cells/comparator_preamp.sp cells/comparator_latch.sp cells/comparator_trim.sp \
		cells/comparator_logic.sp
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comparator.tcl \
		> magic.log 2>&1 < /dev/null || (tail -20 magic.log; false)
	grep -q "^comparator:" build/layout/magic.log || (tail -20 build/layout/magic.log; false)
	$(PYTHON_EXE) layout/rhigh_layers.py build/layout/comparator_raw.gds $@
