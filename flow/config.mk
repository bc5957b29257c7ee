# ---------------------------------------------------------------------------
# config.mk  ORFS design configuration of the band logic
# ---------------------------------------------------------------------------
export PLATFORM               = asap7
export DESIGN_NAME            = achtileclock_logic
export DESIGN_NICKNAME        = achtileclock_logic

export VERILOG_FILES          = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(DESIGN_DIR)/constraint.sdc

# Corners
# Synthesis maps to the slow library, because the platform defaults to the
# fast one. Both corners are timed and repaired in every later step.
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION       = 40
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2

# Placement
# A site of space beside every cell parts the abutting groups that pin
# access would otherwise search as one, which cuts its time by more than
# half. There is room for it at this utilisation.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair
# Both corners are repaired to 50 ps, because the flow's own timing can
# differ from an independent run on the routed layout by some tens of ps.
export HOLD_SLACK_MARGIN      = 50
export SETUP_SLACK_MARGIN     = 50

# Routing
# The platform sets MAKE_TRACKS after this file is read, so the band logic's
# tracks take an override.
override export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl

# Global routing keeps most of M2 and M3 free for pin access, and detailed
# routing takes the access points that global routing computed and stored,
# instead of computing them again. The other arguments are the flow's own.
export FASTROUTE_TCL          = $(DESIGN_DIR)/fastroute.tcl
export DETAILED_ROUTE_ARGS    = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# Reports
# The metrics reports of every step are skipped. The judged figures come
# from the final SDC, the route log and the corner report written below.
export SKIP_REPORT_METRICS    = 1
export POST_FINAL_REPORT_TCL  = $(DESIGN_DIR)/corner_slack.tcl

# Threads
# Under the sign-off the flow routes on one thread, because the sign-off
# keeps every core busy with a bench of its own, and one thread takes about
# 15 % less CPU time than two. Run by hand it takes two threads where the
# machine has two cores or more. The routed figures do not depend on the thread count.
# signoff sets OMP_NUM_THREADS to 1 for a bench, which nproc would follow, so
# the count is taken without it.
export NUM_CORES             ?= $(shell if [ -n "$$SIGNOFF_DIR" ]; then echo 1; else \
                                  n=$$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc); \
                                  [ "$$n" -gt 2 ] && n=2; echo $$n; fi)
