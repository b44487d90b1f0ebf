# rp_ctrl on sky130hd through the stock flow; RP_ROOT is the project's root (flow/flow.py sets it).

export DESIGN_NAME     = rp_ctrl
export DESIGN_NICKNAME = rp_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(addprefix $(RP_ROOT)/rtl/,rp_sync.sv rp_fcount.sv rp_lor.sv rp_gaincal.sv \
                         rp_regs.sv rp_lockdet.sv rp_ctrl.sv)
export SDC_FILE      = $(RP_ROOT)/flow/rp_ctrl.sdc

# SystemVerilog through Yosys's built-in slang; ORFS maps with its own abc pass afterwards
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# both sign-off corners repaired in one session: slowest and fastest views the kit has
# near 1.71 to 1.89 V over -40 to 125 C (ss 100 C 1.60 V, ff -40 C 1.95 V)
KIT_LIB   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair past zero, so that the derated sign-off stays positive
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.15

# small block: a loose core keeps routing quick and clean
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
