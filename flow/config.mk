export FLOW_DIR              := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_DIR           := $(abspath $(FLOW_DIR)/..)

# DESIGN
export PLATFORM               = asap7
export DESIGN_NAME            = hubrotor_logic
export DESIGN_NICKNAME        = hubrotor_logic
export VERILOG_FILES          = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# CORNERS
# Synthesis maps against the slow library. Placement, the tree and routing are repaired at both
# corners, and the hold margin covers the difference between the flow's two-corner session and
# the one-corner timing that the bench reads.
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN      = 20

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION       = 45
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.60
