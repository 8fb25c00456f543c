# nwf_logic on the stock sky130hd flow

export DESIGN_NAME = nwf_logic
export DESIGN_NICKNAME = nwf_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(NWF_ROOT)/rtl/nwf_logic.sv
export SDC_FILE = $(NWF_ROOT)/flow/nwf_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty, so that the flow repairs setup and hold at both
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# given in ps, because the flow's own reading of the SDC does not follow its variables
export ABC_CLOCK_PERIOD_IN_PS = 5000

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export NUM_CORES = 2

# Wide and deeply stacked cells are kept out, because the four-input OR and the majority cells
# took 0.9 to 1.1 ns each at ss_100C_1v60 on the half-cycle path from the falling-edge capture to dout.
export DONT_USE_CELLS = sky130_fd_sc_hd__or3* sky130_fd_sc_hd__or4* sky130_fd_sc_hd__nor3* \
    sky130_fd_sc_hd__nor4* sky130_fd_sc_hd__and4* sky130_fd_sc_hd__maj3* \
    sky130_fd_sc_hd__a2111* sky130_fd_sc_hd__o2111* sky130_fd_sc_hd__a311* sky130_fd_sc_hd__o311*
