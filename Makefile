# natwakeflash

PYTHON ?= python3
CONFIG := signoff/natwakeflash.toml
CORNER ?= tt_27C_1v80
JOBS ?= $(shell nproc)

PDK_ROOT ?= /opt/pdk

.PHONY: all rtl cells layout tables levels sizes test typical signoff pending clean wake-check noise logic flow logic-netlist

all: rtl cells layout tables logic-netlist

# clock buffers of the kit that the benches put ahead of clk, copied out at build time
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

cells: build/stdcells/clkbuf_4.spice

build/stdcells/clkbuf_4.spice: $(STDCELLS)
	mkdir -p $(@D)
	awk '/^.subckt sky130_fd_sc_hd__clkbuf_4 /,/^.ends/' $< > $@
	test -s $@

# drawn cells, GDS written into build/layout
LAYOUTS := nwf_comparator nwf_bootstrap

layout: $(patsubst %,build/layout/%.gds,$(filter $(LAYOUTS),$(basename $(notdir $(wildcard layout/nwf_*.py)))))

build/layout/%.gds: layout/%.py $(wildcard layout/sky130.py)
	mkdir -p $(@D)
	$(PYTHON) $< $@

rtl: build/rtl/nwf_logic.vvp

build/rtl/nwf_logic.vvp: rtl/nwf_logic_cosim.sv rtl/nwf_logic.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

tables:
	$(PYTHON) tools/tables.py --jobs $(JOBS)

levels:
	$(PYTHON) tools/make_levels.py

sizes: tables
	for script in tools/size_*.py; do $(PYTHON) $$script || exit 1; done

test: rtl cells
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

typical: rtl cells logic-netlist
	signoff sim $(CONFIG) sine --corner $(CORNER)

signoff: rtl cells layout logic-netlist
	signoff run $(CONFIG)

# preamp noise estimate at every corner, printed and not judged
CORNERS := tt_27C_1v80 ss_m20C_1v70 ss_85C_1v70 ff_85C_1v90

noise:
	for corner in $(CORNERS); do $(PYTHON) tools/simulate.py benches/noise.sp --corner $$corner || exit 1; done

pending:
	cat signoff/pending

clean:
	rm -rf build

# wake-up with every tap's capacitance doubled must report a longer wake_ns than the design
wake-check: rtl cells
	$(PYTHON) benches/wake.py | tee build/wake-design.log
	$(PYTHON) benches/wake.py --extra-tap-cap 3.17p | tee build/wake-doubled.log
	$(PYTHON) tools/compare_wake.py build/wake-design.log build/wake-doubled.log

# logic testbench around the model, and the logic through the stock flow
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

# logic as kit cells from the stock flow's synthesis, for whole-macro decks
logic-netlist: build/logic/natwakeflash.spice

build/logic/natwakeflash.spice: rtl/nwf_logic.sv flow/config.mk flow/nwf_logic.sdc spice/natwakeflash.spice tools/logic_netlist.py
	$(PYTHON) tools/logic_netlist.py
