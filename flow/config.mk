# ------------------------------------------------------------------
# config.mk  stock-flow settings of the wake-up sequencer
# ------------------------------------------------------------------

export DESIGN_NAME     = urbeam_seq
export DESIGN_NICKNAME = urbeam_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(URBEAM_ROOT)/rtl/urbeam_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(URBEAM_ROOT)/flow/constraint.sdc

# The platform's power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.3

# slow and fast corners, both repaired
# A small hold margin covers the 5% derate that sign-off adds.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# The AND gate drives the few flops directly. A tree of clock buffers and
# a buffer on every port would add nothing to the timing of a 50 MHz
# block this small but would add leakage in sleep. Naming only clk to CTS,
# which has the one AND gate as its sink, leaves the gated net as it is.
export DONT_BUFFER_PORTS = 1
export CTS_ARGS          = -clk_nets clk

# Fill without decaps, which leak 4 uA at ff_hot against a 1 uA sleep
# limit for the whole macro.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
