PYTHON ?= python3
VENV ?= .venv
CORES ?= $(shell nproc)
ASNEAR = $(VENV)/bin/asnear --cores $(CORES)
LIB_DIR = build/lib/direct

.PHONY: run test ci-libs ci-montecarlo signoff-ci check-vth clean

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
CI_CELLS_sky130 = sky130_fd_sc_hd__xor2_1
CI_CELLS_ihp-sg13g2 = sg13g2_xor2_1
CI_CORNERS_sky130 = tt_025C_1v80
CI_CORNERS_ihp-sg13g2 = typ_1p20V_25C

cell_lib = $(LIB_DIR)/$(1)/$(2)/cells/$(3).lib
corner_lib = $(LIB_DIR)/$(1)/$(2)/asnear_direct_$(LIBRARY_$(1))__$(2).lib

define cell_rule
$(call cell_lib,$(1),$(2),$(3)): $(VENV)/.installed
	$(ASNEAR) direct $(3) --corner $(2)
TARGETS += $(call cell_lib,$(1),$(2),$(3))
endef

define corner_rule
$(call corner_lib,$(1),$(2)): $(foreach cell,$(3),$(call cell_lib,$(1),$(2),$(cell)))
	$(ASNEAR) merge $(1) $(2) $(3)
TARGETS += $(call corner_lib,$(1),$(2))
CI_LIBS += $(call corner_lib,$(1),$(2))
endef

$(foreach kit,sky130 ihp-sg13g2,$(foreach corner,$(CI_CORNERS_$(kit)),\
  $(foreach cell,$(CI_CELLS_$(kit)),$(eval $(call cell_rule,$(kit),$(corner),$(cell))))\
  $(eval $(call corner_rule,$(kit),$(corner),$(CI_CELLS_$(kit))))))

# two rules writing one file would let a direct and a predicted library overwrite each other
ifneq ($(words $(TARGETS)),$(words $(sort $(TARGETS))))
$(error two rules write one file: $(TARGETS))
endif

ci-libs: $(CI_LIBS)

# DC proof of the Vth sampler on both kits: six decks of 1,000 devices
VTH_CORES ?= 2

check-vth: $(VENV)/.installed
	$(VENV)/bin/python -m asnear.vth --cores $(VTH_CORES) sky130 ihp-sg13g2

# Monte Carlo of the CI sample at each kit's nominal corner
CI_SAMPLES = 50

ci-montecarlo: $(VENV)/.installed
	$(ASNEAR) montecarlo $(CI_CELLS_sky130) $(CI_CELLS_ihp-sg13g2) --samples $(CI_SAMPLES)

signoff-ci: ci-libs
	signoff run signoff/ci-sky130.toml
	signoff run signoff/ci-ihp.toml

clean:
	rm -rf build
