# ORFS design config: jw_key_bank (2 x 32 key bits) built only from jolt-warden cells on the
# ihp-sg13g2 platform.  Run from the repository with `make orfs-block` (flow/flow.mk):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/flow/orfs/config.mk
# JW_VIEWS is the folder with the library's LEF, GDS and Liberty; make orfs-block points it
# at a snapshot under build/orfs/lib.  Default: the repository's views + build/jolt_warden.gds.
JW       := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
JW_ORFS  := $(JW)/flow/orfs
export JW JW_ORFS
JW_VIEWS ?=
ifeq ($(JW_VIEWS),)
  JW_LEF_FILE := $(JW)/views/lef/jolt_warden.lef
  JW_GDS_FILE := $(JW)/build/jolt_warden.gds
  JW_LIB_DIR  := $(JW)/views/lib
else
  JW_LEF_FILE := $(JW_VIEWS)/jolt_warden.lef
  JW_GDS_FILE := $(JW_VIEWS)/jolt_warden.gds
  JW_LIB_DIR  := $(JW_VIEWS)
endif

export PLATFORM         = ihp-sg13g2
export DESIGN_NAME      = jw_key_bank
export DESIGN_NICKNAME  = jw_key_bank
export VERILOG_FILES    = $(JW)/flow/key_bank.v
# reduced bank: 2 words x 32 bits (64 jw_pdff_1, 8 jw_pclkbuf_1)
export VERILOG_TOP_PARAMS = WORDS 2 AW 1
# written by `make sdc` from docs/specification.md section 8 (flow/write_sdc.py)
export SDC_FILE         = $(JW_ORFS)/constraint.sdc

export ADDITIONAL_LEFS      = $(JW_LEF_FILE)
export ADDITIONAL_TYP_LIBS  = $(JW_LIB_DIR)/jolt_warden_typ_3p30V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(wildcard $(JW_LIB_DIR)/jolt_warden_slow_*.lib)
export ADDITIONAL_FAST_LIBS = $(wildcard $(JW_LIB_DIR)/jolt_warden_fast_*.lib)
# the characterized Liberty of every corner must be there (no stand-in)
JW_LIBS_MISSING := $(if $(wildcard $(ADDITIONAL_TYP_LIBS)),,typ) \
                   $(if $(ADDITIONAL_SLOW_LIBS),,slow) $(if $(ADDITIONAL_FAST_LIBS),,fast)
ifneq ($(strip $(JW_LIBS_MISSING)),)
  $(error jolt-warden: no Liberty of corner(s) $(strip $(JW_LIBS_MISSING)) in $(JW_LIB_DIR))
endif
export ADDITIONAL_GDS       = $(JW_GDS_FILE)
# timing at all three characterized corners (TYP/SLOW/FAST_LIB_FILES of the platform)
export CORNERS = typ slow fast

# The platform config.mk (read after this file) sets these with '=', which would silently
# replace a plain assignment here (PLACE_SITE would become CoreSite): 'override' keeps ours.
override export PLACE_SITE             = jw_hv_site
override export TIEHI_CELL_AND_PORT    = jw_tiehi L_HI
override export TIELO_CELL_AND_PORT    = jw_tielo L_LO
override export MIN_BUF_CELL_AND_PORTS = jw_buf_2 A X
override export ABC_DRIVER_CELL        = jw_buf_4

# rows: single-height site plus the double-height site of jw_dfrbp_1 / jw_pdff_1
export ADDITIONAL_SITES = jw_hv_site_2h
export MAKE_TRACKS      = $(JW)/tech/tracks.tcl

# only jolt-warden cells: keep the kit's 1.2 V cells out of synthesis, repair and CTS
export DONT_USE_CELLS = sg13g2_*
export FILL_CELLS     = jw_fill_4 jw_fill_2 jw_fill_1
export TAPCELL_TCL    = $(JW)/flow/tapcell.tcl
export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0

# Floorplan: core origin (24.00, 22.68) on the 0.48 x 0.42 um grid of tech/tracks.tcl, far
# enough inside the die for the platform's core ring (pdn.tcl: offset 4.5 um, two 5 um rings
# 2 um apart); width a multiple of the site (0.96 um), an even number of rows (3.78 um):
# 313 sites x 80 rows, about 50 % utilization.
export CORE_AREA = 24.00 22.68 324.48 325.08
export DIE_AREA  = 0 0 348.48 347.76
export PLACE_DENSITY = 0.65

# Clock tree on clk only: each jw_pclkbuf_1 drives its 8 key flops directly (kclk nets are
# dont_touch, set in floorplan_pre.tcl), no ordinary buffer between them.
export CTS_ARGS = -sink_clustering_enable -root_buf jw_buf_4 -buf_list {jw_buf_2 jw_buf_4} -clk_nets clk

# hooks
export PRE_FLOORPLAN_TCL     = $(JW_ORFS)/floorplan_pre.tcl
export POST_DETAIL_PLACE_TCL = $(JW_ORFS)/check_cells.tcl
export POST_CTS_TCL          = $(JW_ORFS)/check_cells.tcl
export PRE_FINAL_REPORT_TCL  = $(JW_ORFS)/check_cells.tcl
export POST_FINAL_REPORT_TCL = $(JW_ORFS)/final_post.tcl
