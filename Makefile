PYTHON ?= python3
VENV ?= .venv
CORES ?= $(shell nproc)
ASNEAR = $(VENV)/bin/asnear --cores $(CORES)
LIB_DIR = build/lib/direct

.PHONY: run test ci-libs cell-libs all-direct ci-paths all-paths ci-study all-study signoff-ci check-vth clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

test: $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q

run: $(VENV)/.installed
	$(ASNEAR) run

# direct libraries: one Liberty per cell and corner, merged per corner
LIBRARY_sky130 = sky130_fd_sc_hd
LIBRARY_ihp-sg13g2 = sg13g2_stdcell
CI_CELLS_sky130 = sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__a21oi_2
CI_CELLS_ihp-sg13g2 = sg13g2_xor2_1 sg13g2_mux2_1
CI_CORNERS_sky130 = tt_025C_1v80 ss_n40C_1v60
CI_CORNERS_ihp-sg13g2 = typ_1p20V_25C slow_1p08V_125C
ALL_CELLS_sky130 = sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__a21oi_2 \
  sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__fa_1
ALL_CELLS_ihp-sg13g2 = sg13g2_buf_8 sg13g2_nand2_2 sg13g2_xor2_1 sg13g2_xnor2_1 sg13g2_a21oi_1 sg13g2_mux2_1
ALL_CORNERS_sky130 = tt_025C_1v80 tt_100C_1v80 ss_n40C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 \
  ss_n40C_1v76 ss_100C_1v40 ss_100C_1v60 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95 ff_100C_1v65 ff_100C_1v95
ALL_CORNERS_ihp-sg13g2 = typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C

CI_STUDY_CORNERS_sky130 = tt_025C_0v90 tt_025C_0v60 tt_125C_0v60
CI_STUDY_CORNERS_ihp-sg13g2 = typ_0p70V_25C typ_0p45V_25C typ_0p45V_125C

# SET=all builds every cell at every shipped corner, SET=ci-study the CI cells at the CI sample's study
# corners, which CI itself has no time for; the default is the CI sample at its shipped corners
SET ?= ci
CELLS_OF = $(if $(filter all,$(SET)),$(ALL_CELLS_$(1)),$(CI_CELLS_$(1)))
CORNERS_OF = $(if $(filter all,$(SET)),$(ALL_CORNERS_$(1)),$(if $(filter ci-study,$(SET)),$(CI_STUDY_CORNERS_$(1)),$(CI_CORNERS_$(1))))

cell_lib = $(LIB_DIR)/$(1)/$(2)/cells/$(3).lib
corner_lib = $(LIB_DIR)/$(1)/$(2)/asnear_direct_$(LIBRARY_$(1))__$(2).lib

define cell_rule
$(call cell_lib,$(1),$(2),$(3)): $(VENV)/.installed
	$(ASNEAR) direct $(3) --corner $(2)
TARGETS += $(call cell_lib,$(1),$(2),$(3))
CELL_LIBS += $(call cell_lib,$(1),$(2),$(3))
endef

define corner_rule
$(call corner_lib,$(1),$(2)): $(foreach cell,$(3),$(call cell_lib,$(1),$(2),$(cell)))
	$(ASNEAR) merge $(1) $(2) $(3)
TARGETS += $(call corner_lib,$(1),$(2))
CI_LIBS += $(call corner_lib,$(1),$(2))
endef

$(foreach kit,sky130 ihp-sg13g2,$(foreach corner,$(call CORNERS_OF,$(kit)),\
  $(foreach cell,$(call CELLS_OF,$(kit)),$(eval $(call cell_rule,$(kit),$(corner),$(cell))))\
  $(eval $(call corner_rule,$(kit),$(corner),$(call CELLS_OF,$(kit))))))

# two rules writing one file would let a direct and a predicted library overwrite each other
ifneq ($(words $(TARGETS)),$(words $(sort $(TARGETS))))
$(error two rules write one file: $(TARGETS))
endif

cell-libs: $(CELL_LIBS)

# Every cell at every shipped corner, then both direct sign-offs whole. A cell that fails at a corner is
# left out of that corner's library, which merges whatever cells were built; ALL_JOBS cells run at once.
ALL_JOBS ?= 1
# Cells built at a corner but left out of its library, because the kit median misses with them there;
# signoff/pending names each with its measured error.
LEAVE_OUT_ss_100C_1v40 = sky130_fd_sc_hd__fa_1
LEAVE_OUT_ss_n40C_1v28 = sky130_fd_sc_hd__fa_1
LEAVE_OUT_ss_n40C_1v35 = sky130_fd_sc_hd__fa_1

all-direct: $(VENV)/.installed
	-$(MAKE) -k -j $(ALL_JOBS) cell-libs SET=all
	$(foreach kit,sky130 ihp-sg13g2,$(foreach corner,$(ALL_CORNERS_$(kit)),\
	  $(ASNEAR) merge $(kit) $(corner) $(if $(LEAVE_OUT_$(corner)),--leave-out $(LEAVE_OUT_$(corner))) &&)) true
	status=0; for config in sky130-direct ihp-direct; do signoff run signoff/$$config.toml || status=1; done; exit $$status

ci-libs: $(CI_LIBS)

# Mapping and timed paths: the parity and compare block on the CI libraries at their corners. In full runs: every
# library of make all-direct at every shipped corner, the one-cell designs on the libraries of inv_8 and nand2_2, and
# the CI cells at their study corners (make ci-libs SET=ci-study), with a Monte Carlo of the gated path at each kit's
# lowest 25 C study supply
PATH_CELL_sky130 = sky130_fd_sc_hd__inv_8
PATH_CELL_ihp-sg13g2 = sg13g2_nand2_2
PATH_SAMPLES = 200
LOWEST_sky130 = tt_025C_0v60
LOWEST_ihp-sg13g2 = typ_0p45V_25C
# study corners left out of the CI sample's libraries, on signoff/pending with the error of their timed path
PATHS_LEFT_OUT = tt_125C_0v60

ci-paths: $(CI_LIBS)
	rm -rf build/results/paths/direct
	status=0; $(foreach kit,sky130 ihp-sg13g2,$(ASNEAR) timed-path $(kit) $(CI_CORNERS_$(kit)) || status=1;) \
	  $(ASNEAR) paths-report --command "make ci-paths" || status=1; exit $$status

all-paths: $(VENV)/.installed
	rm -rf build/results/paths/direct
	status=0; $(foreach kit,sky130 ihp-sg13g2,$(ASNEAR) timed-path $(kit) $(ALL_CORNERS_$(kit)) || status=1; \
	  $(ASNEAR) timed-path $(kit) $(ALL_CORNERS_$(kit)) --cell $(PATH_CELL_$(kit)) || status=1; \
	  $(ASNEAR) timed-path $(kit) $(filter-out $(LOWEST_$(kit)) $(PATHS_LEFT_OUT),$(CI_STUDY_CORNERS_$(kit))) || status=1; \
	  $(ASNEAR) timed-path $(kit) $(LOWEST_$(kit)) --samples $(PATH_SAMPLES) || status=1;) \
	  $(ASNEAR) paths-report --command "make all-paths" || status=1; exit $$status

# DC proof of the Vth sampler on both kits: six decks of 1,000 devices
VTH_CORES ?= 2

check-vth: $(VENV)/.installed
	$(VENV)/bin/python -m asnear.vth --cores $(VTH_CORES) sky130 ihp-sg13g2

# Supply and temperature study: logic check, then Monte Carlo of every arc in the paper bench, one record per cell
# and condition. all-study runs every cell at every study condition; ci-study the CI sample at its nominal and
# study corners with fewer samples. Cheap cells come first, so that a run cut short has whole cells.
STUDY_CORNERS_sky130 = $(foreach temp,025C 125C,$(foreach supply,1v98 1v80 1v62 1v40 1v20 1v00 0v90 0v80 0v70 0v60,tt_$(temp)_$(supply)))
STUDY_CORNERS_ihp-sg13g2 = $(foreach temp,25C 125C,$(foreach supply,1p32 1p20 1p08 0p90 0p80 0p70 0p60 0p50 0p45 0p40,typ_$(supply)V_$(temp)))
STUDY_CELLS = sky130_fd_sc_hd__inv_8 sg13g2_buf_8 sg13g2_nand2_2 sky130_fd_sc_hd__xor2_1 sg13g2_xor2_1 sky130_fd_sc_hd__xnor2_1 \
  sg13g2_xnor2_1 sg13g2_a21oi_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2i_1 sg13g2_mux2_1 sky130_fd_sc_hd__fa_1
STUDY_SAMPLES ?= 200
CI_SAMPLES = 50
STUDY_JOBS ?= 1
STUDY_DIR = build/results/study/n$(STUDY_SAMPLES)
kit_of = $(if $(filter sg13g2_%,$(1)),ihp-sg13g2,sky130)
study_record = build/results/study/n$(3)/$(call kit_of,$(1))/$(2)/$(1).json
# the CI cells, dearest first, so that the cheap records fill the second core at the end
CI_STUDY_CELLS = sg13g2_mux2_1 sky130_fd_sc_hd__a21oi_2 sg13g2_xor2_1 sky130_fd_sc_hd__xor2_1
CI_STUDY_RECORDS = $(foreach cell,$(CI_STUDY_CELLS),$(foreach corner,\
  $(firstword $(CI_CORNERS_$(call kit_of,$(cell)))) $(CI_STUDY_CORNERS_$(call kit_of,$(cell))),$(call study_record,$(cell),$(corner),$(CI_SAMPLES))))
ALL_STUDY_RECORDS = $(foreach cell,$(STUDY_CELLS),\
  $(foreach corner,$(STUDY_CORNERS_$(call kit_of,$(cell))),$(call study_record,$(cell),$(corner),$(STUDY_SAMPLES))))

$(STUDY_DIR)/%.json: $(VENV)/.installed
	$(ASNEAR) study $(notdir $*) --corner $(notdir $(patsubst %/,%,$(dir $*))) --samples $(STUDY_SAMPLES)

# CI_STUDY_SET=lowest keeps both xor2_1 at the lowest 25 C study supply of the CI sample, which is what CI runs
# within its budget; the default is every CI cell at its nominal and study corners
CI_STUDY_SET ?= all
CI_LOWEST_RECORDS = $(call study_record,sky130_fd_sc_hd__xor2_1,tt_025C_0v60,$(CI_SAMPLES)) \
  $(call study_record,sg13g2_xor2_1,typ_0p45V_25C,$(CI_SAMPLES))
# Two records at once keep both cores busy through each record's serial logic check, nominal run and rerun tail.
CI_STUDY_JOBS ?= 2

ci-study: $(VENV)/.installed
	$(MAKE) -j $(CI_STUDY_JOBS) $(if $(filter lowest,$(CI_STUDY_SET)),$(CI_LOWEST_RECORDS),$(CI_STUDY_RECORDS)) STUDY_SAMPLES=$(CI_SAMPLES)
	$(ASNEAR) study-report --samples $(CI_SAMPLES) --command "make ci-study$(if $(filter lowest,$(CI_STUDY_SET)), CI_STUDY_SET=lowest)" \
	  --pending signoff/pending

all-study: $(VENV)/.installed
	-$(MAKE) -k -j $(STUDY_JOBS) $(ALL_STUDY_RECORDS)
	$(ASNEAR) study-report --samples $(STUDY_SAMPLES) --command "make all-study" --tables doc/study_tables.rst \
	  --pending signoff/pending --every-condition $(STUDY_CELLS)

signoff-ci: ci-libs
	signoff run signoff/ci-sky130.toml
	signoff run signoff/ci-ihp.toml

clean:
	rm -rf build
