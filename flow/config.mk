export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE = $(DESIGN_DIR)/pll_ctrl.sdc
export PLL_CTRL_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# the clk_cnt counter must close at 3.7 ns in the slow library, so ABC maps the adders against a
# period well below it
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 2000

# slow and fast corners, as signoff's for sky130hd
PDK_ROOT ?= /opt/pdk
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the flow bench extracts the routed layout for each corner with the kit's OpenRCX rules, slow with
# the maximum RC and fast with the minimum, and reports power at the typical library with the
# nominal RC; the flow's own final extraction takes the slow corner's rules
RCX_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre
export TYPICAL_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.nom.calibre
export TYPICAL_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
export RCX_RULES = $(SLOW_RCX_RULES)

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.15

# pclk's root buffer, and its supply pins after the grid
export POST_SYNTH_TCL = $(DESIGN_DIR)/post_synth.tcl
export POST_PDN_TCL = $(DESIGN_DIR)/post_pdn.tcl

# port delays count from the built tree, so timing repair waits until the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
