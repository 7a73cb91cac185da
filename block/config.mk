EVRAC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = evrac_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(EVRAC_ROOT)/block/src/evrac_block.v
export SDC_FILE = $(EVRAC_ROOT)/block/constraint.sdc

# evrac cells: committed LEF and Liberty, GDS from make cells
EVRAC_CELLS = ev_tap_dh ev_decap_dh ev_guard_dh ev_clamp_rc_dh ev_clamp_rc_dh_x2 ev_clamp_fb_dh ev_clamp_ggn_dh ev_scr_qn_dh
export ADDITIONAL_LEFS = $(EVRAC_ROOT)/lef/evrac.lef
export ADDITIONAL_LIBS = $(EVRAC_ROOT)/lib/evrac_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(EVRAC_ROOT)/lib/evrac_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(EVRAC_ROOT)/lib/evrac_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(EVRAC_ROOT)/lib/evrac_fast_1p32V_m40C.lib
export ADDITIONAL_GDS = $(foreach cell,$(EVRAC_CELLS),$(EVRAC_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_SITES = ev_dh_site

# 39 rows of CoreSite, 19 double-height rows, wide enough for the group of ev_clamp_rc_dh_x2
export DIE_AREA = 0 0 432 190
export CORE_AREA = 20.16 22.68 411.84 166.32

# clamp groups go in before global placement
export TAPCELL_TCL = $(EVRAC_ROOT)/block/place_clamps.tcl

# fill cells alone: the kit's decaps carry device diffusion, which the spacing rule counts
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export PLACE_DENSITY = 0.55
export OR_SEED = 1
