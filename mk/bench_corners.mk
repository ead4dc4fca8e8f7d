# Bench corners outside CI

# Make reads mk/*.mk in name order, and buffer.mk and runs.mk name their targets
# with the variables below, so this file must sort ahead of both.

CROSSING_DIR := build/crossings
SG13G2_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
SG13G2_OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

# process, resistor, capacitor, temperature, VDD, VDDD
case_tt := mos_tt res_typ cap_typ 27 1.8 1.2
case_slow := mos_ss res_wcs cap_wcs -20 1.7 1.08
case_fast := mos_ff res_bcs cap_bcs 85 1.9 1.32
case_tt_hot := mos_tt res_typ cap_typ 85 1.8 1.2

# crossings of the supply, temperature and passive ranges
case_ss_cold_high := mos_ss res_wcs cap_wcs -20 1.9 1.08
case_ff_hot_low := mos_ff res_bcs cap_bcs 85 1.7 1.32
case_ss_hot := mos_ss res_wcs cap_wcs 85 1.7 1.08
case_ff_cold := mos_ff res_bcs cap_bcs -20 1.9 1.32
case_tt_wcs := mos_tt res_wcs cap_wcs 27 1.8 1.2
case_tt_bcs := mos_tt res_bcs cap_bcs 27 1.8 1.2

CROSSINGS := ss_cold_high ff_hot_low ss_hot ff_cold tt_wcs tt_bcs

# write one case's model header
define case_header
printf '%s\n' \
  '.lib $(SG13G2_MODELS)/cornerMOSlv.lib $(word 1,$(case_$(1)))' \
  '.lib $(SG13G2_MODELS)/cornerMOShv.lib $(word 1,$(case_$(1)))' \
  '.lib $(SG13G2_MODELS)/cornerRES.lib $(word 2,$(case_$(1)))' \
  '.lib $(SG13G2_MODELS)/cornerCAP.lib $(word 3,$(case_$(1)))' \
  '.option reltol=1e-4 method=gear' \
  '.temp $(word 4,$(case_$(1)))' \
  '.param vdd=$(word 5,$(case_$(1))) vcm=0.9 vdig=$(word 6,$(case_$(1)))'
endef

# write one case as a signoff corner, for a case whose passives are not typical
define case_corner
printf '%s\n' '' '[[corner]]' \
  'name = "$(1)"' \
  'process = "$(patsubst mos_%,%,$(word 1,$(case_$(1))))"' \
  'vdd = $(word 5,$(case_$(1)))' \
  'temp = $(word 4,$(case_$(1)))' \
  'res = "$(patsubst res_%,%,$(word 2,$(case_$(1))))"' \
  'cap = "$(patsubst cap_%,%,$(word 3,$(case_$(1))))"' \
  'params = {vcm = 0.9, vdig = $(word 6,$(case_$(1)))}'
endef

$(CROSSING_DIR)/.spiceinit:
	@mkdir -p $(CROSSING_DIR)
	@printf '%s\n' 'set num_threads=1' \
	  "osdi '$(SG13G2_OSDI)/psp103.osdi'" "osdi '$(SG13G2_OSDI)/psp103_nqs.osdi'" \
	  "osdi '$(SG13G2_OSDI)/r3_cmc.osdi'" "osdi '$(SG13G2_OSDI)/mosvar.osdi'" > $@

$(CROSSING_DIR)/shifters_%.log: benches/shifters.sp build/schematic/level_up.spice build/schematic/level_down.spice $(CROSSING_DIR)/.spiceinit
	@echo "shifters: $*"
	@{ head -n 1 $<; $(call case_header,$*); \
	  echo '.include $(abspath build/schematic/level_up.spice)'; \
	  echo '.include $(abspath build/schematic/level_down.spice)'; \
	  tail -n +2 $<; } > $(CROSSING_DIR)/shifters_$*.sp
	@cd $(CROSSING_DIR) && ngspice -b shifters_$*.sp > shifters_$*.log 2>&1
