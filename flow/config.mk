# lawfulresidue logic on sky130hd: the kit's stock OpenROAD flow, slow and fast corners (flow/run.sh)
export DESIGN_NAME     = lawfulresidue_logic
export DESIGN_NICKNAME = lawfulresidue_logic
export PLATFORM        = sky130hd

# RTL: the Makefile's list, package first
export VERILOG_FILES      = $(RTL_FILES)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LR_FLOW_DIR)/constraint.sdc

# slow: ss, 1.60 V (below the 1.7 V supply floor), -40 C; fast: ff, 1.95 V, -40 C (hold)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -noabc: adders stay carry-lookahead, not ripple chains
export SYNTH_ARGS       = -noabc
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
# clock tree of small buffers: dclk is slow, and the tree's own power counts
export CTS_BUF_LIST     = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.15
export TNS_END_PERCENT  = 100
export OR_SEED          = 1
