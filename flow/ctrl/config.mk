# ORFS design configuration of lipsa_ctrl on the kit's stock flow (platform ihp-sg13g2).
# Run by flow/ctrl/run.py, which sets LIPSA_ROOT (the project root) and WORK_HOME.
export DESIGN_NAME     = lipsa_ctrl
export DESIGN_NICKNAME = lipsa_ctrl
export PLATFORM        = ihp-sg13g2

# The very gate netlist that benches/ctrl_gates.sp simulates as transistors (make ctrl-netlist):
# ORFS places and routes it rather than synthesising the RTL again.
export SYNTH_NETLIST_FILES = $(LIPSA_ROOT)/build/ctrl/lipsa_ctrl.v
export SDC_FILE            = $(LIPSA_ROOT)/flow/ctrl/lipsa_ctrl.sdc

# Repair and report at both corners (the stock flow repairs one otherwise).
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Outputs stay straight from their flops: no port buffers.
export DONT_BUFFER_PORTS = 1

# 46 cells (20 flops), ~1,300 um2: 15% gives a core of ~92 um, a die of ~128 um. The
# platform's power grid needs a core over ~54 um wide for its TopMetal1 straps (PDN-0185 with
# the 17 cells of the two-channel controller at 30%, 43 um). The margin holds the ring.
export CORE_UTILIZATION  = 15
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# IHP traps (signoff help closing): Liberty's fanout limit of 8 binds the clock tree; the
# platform's tracks miss the cells' grid; no decap cells as fill.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS      = $(LIPSA_ROOT)/flow/ctrl/make_tracks.tcl
export FASTROUTE_TCL    = $(LIPSA_ROOT)/flow/ctrl/fastroute.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
