# fringe-sigma flow
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
# Keep every file that make builds, and remake any that is missing. A bare .SECONDARY would also make each
# file intermediate, so a deleted cell library was never rebuilt under a merged one that was up to date.
.NOTINTERMEDIATE:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD := build
FSIG := $(BUILD)/cmake/fsig
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)
LIBS := hd hdll

# Read the samples, the kit paths and the corners that signoff/pending leaves out
# Each make writes its own temporary name, so that two makes started together never share one
$(shell mkdir -p $(BUILD) && python3 flow/cells.py cells.toml signoff/pending > $(BUILD)/cells.mk.$$$$ \
  && mv $(BUILD)/cells.mk.$$$$ $(BUILD)/cells.mk || rm -f $(BUILD)/cells.mk $(BUILD)/cells.mk.$$$$)
include $(BUILD)/cells.mk

kit_lib = $(BUILD)/kit/$(1)/$(2).lib
cell_lib = $(BUILD)/cells/$(1)/$(2)/$(3).$(4).lib
lvf_lib = $(BUILD)/lvf/$(1)/$(2)/$(3).$(4).lib
mc_decks = $(BUILD)/mc/$(1)/$(2)/$(3).$(4)
# The characterised cell of a sample, with its sigma where the sample's montecarlo entry names it
sample_lib = $(if $(filter $(1)/$(2)/$(3)/$(4),$(MONTECARLO_$(5))),$(call lvf_lib,$(1),$(2),$(3),$(4)),$(call \
  cell_lib,$(1),$(2),$(3),$(4)))
MODELS := $(BUILD)/models/sky130.lib.spice
netlist = $(BUILD)/netlists/$(1)/$(2)/$(3).spice
lib_name = sky130_fd_sc_$(1)__$(2).lib

# Each sample merges every corner that it characterises, and writes only those that pending keeps in
CI_SETS := $(foreach corner,$(CORNERS),$(foreach policy,$(POLICIES_AT_$(corner)),\
  $(foreach lib,$(LIBS),$(lib)/$(policy)/$(corner))))
FULL_SETS := $(foreach corner,$(FULL_CORNERS),$(foreach policy,$(FULL_POLICIES_AT_$(corner)),\
  $(foreach lib,$(LIBS),$(lib)/$(policy)/$(corner))))
part = $(word $(1),$(subst /, ,$(2)))
set_file = $(1)/$(call part,1,$(2))/$(call part,2,$(2))/$(call lib_name,$(call part,1,$(2)),$(call part,3,$(2)))
MERGED := $(foreach set,$(CI_SETS),$(call set_file,$(BUILD)/merged,$(set)))
LIBRARIES := $(foreach set,$(filter-out $(LEFT_OUT),$(CI_SETS)),$(call set_file,$(BUILD)/lib,$(set)))
FULL_MERGED := $(foreach set,$(FULL_SETS),$(call set_file,$(BUILD)/full/merged,$(set)))
FULL_LIBRARIES := $(foreach set,$(filter-out $(LEFT_OUT),$(FULL_SETS)),$(call set_file,$(BUILD)/full/lib,$(set)))
SIGNOFF_CONFIGS := $(foreach lib,$(LIBS),$(foreach policy,$(POLICIES),$(BUILD)/signoff-config/$(lib)-$(policy).toml \
  $(BUILD)/signoff-config/$(lib)-$(policy)-corners.toml)) \
  $(foreach lib,$(LIBS),$(foreach policy,$(FULL_POLICIES),$(BUILD)/signoff-config/$(lib)-$(policy)-full.toml \
  $(BUILD)/signoff-config/$(lib)-$(policy)-full-corners.toml))

.PHONY: all full build test policy-tests lvf-tests netlists models check-models check-models-full grid cell report \
  reports-update check-shift timed-paths mapping signoff signoff-full corner-medians corner-medians-full \
  timed-paths-full mapping-full direct-mc direct-mc-full sigma-report report-full check-shift-full bench clean

comma := ,

# Print the written libraries of a sample, every corner and cell that pending leaves out of it, the corners
# of its libraries and policies that it does not build, and any pending row outside it
left_out_text = $(if $(call part,4,$(2)),$(call part,4,$(2)) in )$(call set_file,$(1),$(call part,1,$(2))/$(call \
  part,2,$(2))/$(call part,3,$(2))) ($(PENDING_ROW/$(2)))
count_of = $(1) $(if $(filter 1,$(1)),$(2),$(patsubst %y,%ie,$(2))s)
left_out_cells = $(foreach entry,$(LEFT_OUT_IN_$(1)),$(if $(call part,4,$(entry)),$(entry)))
unbuilt_text = $(subst /, ,$(2))$(if $(UNBUILT_ROWS_$(1)/$(2)), ($(UNBUILT_ROWS_$(1)/$(2))))
left_out_count = $(call count_of,$(words $(filter-out $(call left_out_cells,$(1)),$(LEFT_OUT_IN_$(1)))),corner) \
  and $(call count_of,$(words $(call left_out_cells,$(1))),cell)
define summary
	@echo "fsig: $(call count_of,$(words $(2)),library) written for the $(1) sample$(if $(2),:)"
	$(if $(2),@printf '  %s\n' $(2))
	@echo "fsig: signoff/pending leaves $(call left_out_count,$(1)) of the $(1) sample out$(if \
	  $(LEFT_OUT_IN_$(1)),$(comma) merged only in:)"
	$(if $(LEFT_OUT_IN_$(1)),@printf '  %s\n' $(foreach entry,$(LEFT_OUT_IN_$(1)),'$(call left_out_text,$(3),$(entry))'))
	@echo "fsig: the $(1) sample $(if $(UNBUILT_IN_$(1)),does not build $(call count_of,$(words \
	  $(UNBUILT_IN_$(1))),corner) of its libraries and policies$(UNBUILT_NOTE_$(1)):,builds every corner of its \
	  libraries and policies)"
	$(if $(UNBUILT_IN_$(1)),@printf '  %s\n' $(foreach entry,$(UNBUILT_IN_$(1)),'$(call unbuilt_text,$(1),$(entry))'))
	$(if $(OUTSIDE_$(1)),@echo "fsig: signoff/pending has $(call count_of,$(words $(OUTSIDE_$(1))),row) outside the \
	  $(1) sample:")
	$(if $(OUTSIDE_$(1)),@printf '  %s\n' $(foreach entry,$(OUTSIDE_$(1)),'$(PENDING_ROW/$(entry))'))
endef
all: $(MERGED) $(LIBRARIES) $(SIGNOFF_CONFIGS)
	$(call summary,CI,$(LIBRARIES),$(BUILD)/merged)
full: $(FULL_MERGED) $(FULL_LIBRARIES) $(SIGNOFF_CONFIGS)
	$(call summary,full,$(FULL_LIBRARIES),$(BUILD)/full/merged)

# Build the C++ tools
build: $(FSIG)
$(FSIG): $(shell find src -name '*.cpp' -o -name '*.h') CMakeLists.txt
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/cmake -j $$(nproc)
	touch $@

test: build
	ctest --test-dir $(BUILD)/cmake --output-on-failure -j 4

# Build and run the policy tests alone in a fresh folder, as the planted faults need
policy-tests:
	folder=$$(mktemp -d) && trap 'rm -rf "$$folder"' EXIT && \
	  cmake -S . -B "$$folder" -DCMAKE_BUILD_TYPE=Release > /dev/null && \
	  cmake --build "$$folder" --target policy_tests -j 2 > /dev/null && \
	  "$$folder/policy_tests" --colour-mode none

# Build and run the sigma and LVF tests alone in a fresh folder, as the planted faults need, without
# optimisation, because these tests are light and the build is most of the time
lvf-tests:
	folder=$$(mktemp -d) && trap 'rm -rf "$$folder"' EXIT && \
	  cmake -S . -B "$$folder" -DCMAKE_BUILD_TYPE=None > /dev/null && \
	  cmake --build "$$folder" --target lvf_tests -j 2 > /dev/null && \
	  "$$folder/lvf_tests" --colour-mode none

# Unpack the kit's Liberty
$(BUILD)/kit/hd/%.lib: $(call KIT_hd_liberty,%)
	mkdir -p $(@D)
	cp $< $@
$(BUILD)/kit/hdll/%.lib: $(call KIT_hdll_liberty,%)
	mkdir -p $(@D)
	zcat $< > $@.tmp
	mv $@.tmp $@

# Extract coupled and plain netlists from one Magic run, give each transistor terminal its access
# resistance once (the extracted network in coupled, the models' default on contacted terminals in
# plain), then check ports, devices and access resistance
extracted = $(BUILD)/extract/$(1)/$(2)/$(2).$(3)
define extract_rule
$(call netlist,$(1),coupled,$(2)) $(call netlist,$(1),plain,$(2)) &: flow/extract.tcl flow/extract_caps.tcl flow/magic_cell.tcl $(FSIG)
	mkdir -p $(BUILD)/extract/$(1)/$(2) $(BUILD)/netlists/$(1)/coupled $(BUILD)/netlists/$(1)/plain
	cd $(BUILD)/extract/$(1)/$(2) && FSIG_CELL=$(2) FSIG_GDS=$(KIT_$(1)_gds) FSIG_CDL=$(KIT_$(1)_cdl) \
	  FSIG_OUT_COUPLED=$(CURDIR)/$(call extracted,$(1),$(2),coupled.spice) \
	  FSIG_OUT_PLAIN=$(CURDIR)/$(call extracted,$(1),$(2),plain.spice) \
	  magic -dnull -noconsole -rcfile $(KIT_magicrc) $(CURDIR)/flow/extract.tcl > extract.log 2>&1 \
	  || { tail -20 extract.log; exit 1; }
	$(FSIG) set-access --policy rc $(call extracted,$(1),$(2),coupled.spice) -o $(call netlist,$(1),coupled,$(2))
	$(FSIG) set-access --policy plain --ext $(call extracted,$(1),$(2),ext) \
	  $(call extracted,$(1),$(2),plain.spice) -o $(call netlist,$(1),plain,$(2))
	$(FSIG) check-ports --cdl $(KIT_$(1)_cdl) --cell $(2) \
	  $(call netlist,$(1),coupled,$(2)) $(call netlist,$(1),plain,$(2))
	$(FSIG) check-plain --coupled $(call netlist,$(1),coupled,$(2)) --plain $(call netlist,$(1),plain,$(2))
	$(FSIG) check-access --ext $(call extracted,$(1),$(2),ext) \
	  --plain $(call netlist,$(1),plain,$(2)) --rc $(call netlist,$(1),coupled,$(2))
endef
$(foreach lib,$(LIBS),$(foreach cell,$(ALL_CELLS_$(lib)),$(eval $(call extract_rule,$(lib),$(cell)))))

# Write the grounded and reduced netlists from the coupled one, and check every reduction
define policy_rule
$(call netlist,$(1),grounded,$(2)): $(call netlist,$(1),coupled,$(2)) $(FSIG)
	mkdir -p $$(@D)
	$(FSIG) ground $$< --reference VNB -o $$@
	$(FSIG) check-access --rc $$@
$(call netlist,$(1),reduced,$(2)): $(call netlist,$(1),coupled,$(2)) $(FSIG)
	mkdir -p $$(@D)
	$(FSIG) reduce $$< --reference VNB -o $$@
	$(FSIG) check-reduction --original $$< --reduced $$@ --reference VNB
	$(FSIG) check-access --rc $$@
endef
$(foreach lib,$(LIBS),$(foreach cell,$(ALL_CELLS_$(lib)),$(eval $(call policy_rule,$(lib),$(cell)))))

netlists: $(foreach lib,$(LIBS),$(foreach policy,$(FULL_POLICIES),$(foreach cell,$(FULL_CELLS_$(lib)),\
  $(call netlist,$(lib),$(policy),$(cell)))))

# Write the subset of the kit's models that the full sample's netlists use, for every section of the corner table
MODEL_NETLISTS := $(foreach lib,$(LIBS),$(foreach cell,$(FULL_CELLS_$(lib)),$(call netlist,$(lib),coupled,$(cell))))
$(MODELS): $(MODEL_NETLISTS) cells.toml $(FSIG)
	$(FSIG) models --models $(KIT_models) $(SECTIONS:%=--section %) $(MODEL_NETLISTS:%=--netlist %) -o $(@D)
models: $(MODELS)

# Run one deck per corner on the full kit section and on the subset, nominal and with one mismatch seed
check-models: $(MODELS) $(call netlist,hd,coupled,sky130_fd_sc_hd__xnor2_1) cells.toml decks/model_identity.sp
	mkdir -p $(BUILD)/report
	python3 scripts/check_models.py --cells cells.toml --full $(KIT_models) --subset $(MODELS) \
	  --netlist $(call netlist,hd,coupled,sky130_fd_sc_hd__xnor2_1) --cell sky130_fd_sc_hd__xnor2_1 \
	  --run-root $(BUILD)/check-models --jobs 2 --markdown $(BUILD)/report/model-subset.md

# Run the same decks on every netlist of the full sample, with B of each NAND held at the supply so that A switches it
CHECK_MODELS_NETLISTS := $(foreach lib,$(LIBS),$(foreach policy,$(FULL_POLICIES),$(foreach cell,$(FULL_CELLS_$(lib)),\
  $(call netlist,$(lib),$(policy),$(cell)))))
check-models-full: $(MODELS) $(CHECK_MODELS_NETLISTS) cells.toml decks/model_identity.sp
	python3 scripts/check_models.py --cells cells.toml --full $(KIT_models) --subset $(MODELS) \
	  $(CHECK_MODELS_NETLISTS:%=--netlist %) --high '*__nand2_1:B' --run-root $(BUILD)/check-models-full --jobs 2 \
	  --markdown $(BUILD)/check-models-full/model-subset.md

# Number each characterisation within the goal's sample, the full sample for its own goals and else the CI one
FULL_GOALS := full signoff-full corner-medians-full timed-paths-full mapping-full
PROGRESS_SAMPLE ?= $(if $(filter $(FULL_GOALS),$(MAKECMDGOALS)),full,CI)
COUNT_cell := 1
NUMBER_cell/$(LIB)/$(POLICY)/$(CELL)/$(CORNER) := 1
progress = $(if $(NUMBER_$(PROGRESS_SAMPLE)/$(1)),cell $(NUMBER_$(PROGRESS_SAMPLE)/$(1)) of \
  $(COUNT_$(PROGRESS_SAMPLE)),cell outside the $(PROGRESS_SAMPLE) sample): $(subst /, ,$(1))

# Characterise one cell, corner and policy on the committed grid of the cell
common_args = --cell $(2) --cells cells.toml --models $(MODELS) --decks decks \
  --run-root $(BUILD)/run --cache $(BUILD)/cache
define char_rule
$(call cell_lib,$(1),$(2),$(3),$(4)): $(call netlist,$(1),$(2),$(3)) $(call kit_lib,$(1),$(4)) \
    $(call kit_lib,hd,$(4)) grids/$(1)/$(3).toml cells.toml decks/comb.sp decks/comb_state.sp decks/drive_state.sp \
    $(MODELS) $(FSIG)
	@echo "fsig: $(call progress,$(1)/$(2)/$(3)/$(4))"
	mkdir -p $$(@D)
	$(FSIG) char $(call common_args,$(1),$(3)) --grid grids/$(1)/$(3).toml --kit-lib $(call kit_lib,$(1),$(4)) \
	  --header-lib $(call kit_lib,hd,$(4)) --netlist $(call netlist,$(1),$(2),$(3)) --corner $(4) --policy $(2) \
	  --library-name sky130_fd_sc_$(1)__$(4) -o $$@
endef
$(foreach lib,$(LIBS),$(foreach policy,$(FULL_POLICIES),$(foreach corner,$(ALL_CORNERS),\
  $(foreach cell,$(ALL_CELLS_$(lib)),$(eval $(call char_rule,$(lib),$(policy),$(cell),$(corner)))))))

# Draw the sigma of one cell, corner and policy on the corner's mismatch section, keeping every sample deck
define mc_rule
$(call lvf_lib,$(1),$(2),$(3),$(4)): $(call cell_lib,$(1),$(2),$(3),$(4)) $(call netlist,$(1),$(2),$(3)) \
    $(call kit_lib,$(1),$(4)) $(call kit_lib,hd,$(4)) grids/$(1)/$(3).toml cells.toml decks/comb.sp \
    decks/comb_state.sp decks/drive_state.sp $(MODELS) $(FSIG)
	@echo "fsig: Monte Carlo of $(1) $(2) $(3) $(4)"
	mkdir -p $$(@D)
	$(FSIG) mc $(call common_args,$(1),$(3)) --grid grids/$(1)/$(3).toml --kit-lib $(call kit_lib,$(1),$(4)) \
	  --header-lib $(call kit_lib,hd,$(4)) --netlist $(call netlist,$(1),$(2),$(3)) --corner $(4) --policy $(2) \
	  --nominal $(call cell_lib,$(1),$(2),$(3),$(4)) --deck-dir $(call mc_decks,$(1),$(2),$(3),$(4)) \
	  --moments $$(@:.lib=.csv) --library-name sky130_fd_sc_$(1)__$(4) -o $$@
endef
$(foreach key,$(MONTECARLO_full),$(eval $(call mc_rule,$(call part,1,$(key)),$(call part,2,$(key)),$(call \
  part,3,$(key)),$(call part,4,$(key)))))

# Build one cell, as in make cell LIB=hd CELL=sky130_fd_sc_hd__xnor2_1 CORNER=tt_025C_1v80 POLICY=coupled
cell:
	@test -n "$(LIB)" -a -n "$(CELL)" -a -n "$(CORNER)" -a -n "$(POLICY)" \
	  || { echo "make cell needs LIB, CELL, CORNER and POLICY" >&2; exit 1; }
	@test -n "$(filter $(LIB),$(LIBS))" \
	  || { echo "make cell: library $(LIB) is not one of $(LIBS)" >&2; exit 1; }
	@test -n "$(filter $(CELL),$(ALL_CELLS_$(LIB)))" \
	  || { echo "make cell: $(CELL) is not a $(LIB) cell of the twin table in cells.toml" >&2; exit 1; }
	@test -n "$(filter $(CORNER),$(ALL_CORNERS))" \
	  || { echo "make cell: corner $(CORNER) is not in the corner table of cells.toml, which holds $(ALL_CORNERS)" >&2; \
	  exit 1; }
	@test -n "$(filter $(POLICY),$(FULL_POLICIES))" \
	  || { echo "make cell: policy $(POLICY) is not a policy of the full sample in cells.toml, which holds" \
	  "$(FULL_POLICIES)" >&2; exit 1; }
	@test -f grids/$(LIB)/$(CELL).toml \
	  || { echo "make cell: grids/$(LIB)/$(CELL).toml is missing; make grid-$(LIB)-$(CELL) writes it" >&2; exit 1; }
	$(MAKE) PROGRESS_SAMPLE=cell $(call cell_lib,$(LIB),$(POLICY),$(CELL),$(CORNER))

# Merge each library, policy and corner of a sample under the hd header: every characterised cell
# for the corner medians, and for the written library every cell that pending does not leave out,
# merged again whenever pending changes. The header comment names the commit of the merge, and the
# Monte Carlo seed and sample count that cells.toml gives, which every cell with LVF must match.
written_cells = $(foreach cell,$(4),$(if $(filter $(1)/$(2)/$(3)/$(cell),$(LEFT_OUT_CELLS)),,$(cell)))
define merge_one
$(1): $(foreach cell,$(5),$(call sample_lib,$(2),$(3),$(cell),$(4),$(7))) $(call kit_lib,hd,$(4)) \
    $(call kit_lib,hdll,$(4)) cells.toml $(6)
	mkdir -p $$(@D)
	$(FSIG) merge --header-from $(call kit_lib,hd,$(4)) --name sky130_fd_sc_$(2)__$(4) --commit $(COMMIT) \
	  --cells cells.toml -o $$@.tmp $$(filter $(BUILD)/cells/% $(BUILD)/lvf/%,$$^)
	$(FSIG) header-check --hd $(call kit_lib,hd,$(4)) --hdll $(call kit_lib,hdll,$(4)) --written $$@.tmp
	mv $$@.tmp $$@
endef
define merge_rule
$(call merge_one,$(call set_file,$(1)/merged,$(2)/$(3)/$(4)),$(2),$(3),$(4),$(5),,$(6))
$(call merge_one,$(call set_file,$(1)/lib,$(2)/$(3)/$(4)),$(2),$(3),$(4),$(call written_cells,$(2),$(3),$(4),$(5)),signoff/pending,$(6))
endef
merge_set = $(call merge_rule,$(1),$(call part,1,$(2)),$(call part,2,$(2)),$(call part,3,$(2)),$(3),$(4))
$(foreach set,$(CI_SETS),$(eval $(call merge_set,$(BUILD),$(set),$(CELLS_$(call part,1,$(set))),CI)))
$(foreach set,$(FULL_SETS),$(eval $(call merge_set,$(BUILD)/full,$(set),$(FULL_CELLS_$(call part,1,$(set))),full)))

# List the corners that each signoff configuration judges
$(BUILD)/signoff-config/%.toml: cells.toml signoff/pending flow/cells.py flow/signoff_corners.py
	mkdir -p $(@D)
	python3 flow/signoff_corners.py --build $(BUILD) --config $* -o $@ $(LEFT_OUT:%=--left-out %) \
	  $(foreach set,$(CI_SETS),--ci $(set)) $(foreach set,$(FULL_SETS),--full $(set)) \
	  $(foreach key,$(MONTECARLO_CI),--montecarlo $(key))

# Refine the axes of a cell of the twin table from the kit's index, over every corner that make cell takes
# and every policy of the full sample; make grid refines the cells of the full sample
define grid_rule
grid-$(1)-$(2): $(foreach policy,$(FULL_POLICIES),$(call netlist,$(1),$(policy),$(2))) \
    $(foreach corner,$(ALL_CORNERS),$(call kit_lib,$(1),$(corner)) $(call kit_lib,hd,$(corner))) \
    cells.toml decks/comb.sp decks/comb_state.sp decks/drive_state.sp $(FSIG)
	$(FSIG) grid $(call common_args,$(1),$(2)) --kit-axes --kit-lib $(BUILD)/kit/$(1)/{corner}.lib \
	  --header-lib $(BUILD)/kit/hd/{corner}.lib --netlist $(BUILD)/netlists/$(1)/{policy}/$(2).spice \
	  $(foreach corner,$(ALL_CORNERS),--corner $(corner)) $(foreach policy,$(FULL_POLICIES),--policy $(policy)) \
	  --command "make $(if $(filter $(2),$(FULL_CELLS_$(1))),grid,grid-$(1)-$(2)) on commit $(COMMIT)" -o grids/$(1)/$(2).toml
endef
$(foreach lib,$(LIBS),$(foreach cell,$(ALL_CELLS_$(lib)),$(eval $(call grid_rule,$(lib),$(cell)))))
.PHONY: $(foreach lib,$(LIBS),$(foreach cell,$(ALL_CELLS_$(lib)),grid-$(lib)-$(cell)))
grid: $(foreach lib,$(LIBS),$(foreach cell,$(FULL_CELLS_$(lib)),grid-$(lib)-$(cell)))

# Report the shift of every arc between policies at tt, and check one point per pair by direct runs
REPORT_CORNER := tt_025C_1v80
RUN ?= make $(firstword $(MAKECMDGOALS)) on commit $(COMMIT)
report: $(foreach lib,$(LIBS),$(foreach policy,$(POLICIES_AT_$(REPORT_CORNER)),$(foreach cell,$(CELLS_$(lib)),\
    $(call cell_lib,$(lib),$(policy),$(cell),$(REPORT_CORNER))))) cells.toml $(FSIG)
	mkdir -p $(BUILD)/report
	$(FSIG) report shifts --cells cells.toml --corner $(REPORT_CORNER) \
	  --cell-lib '$(BUILD)/cells/{lib}/{policy}/{cell}.{corner}.lib' \
	  --csv $(BUILD)/report/policy-shifts.csv --markdown $(BUILD)/report/policy-shifts.md --run "$(RUN)"
check-shift: report
	python3 scripts/check_shift.py --csv $(BUILD)/report/policy-shifts.csv --jobs 2

# Report the full sample's shifts with their sigma, and check one delay point of each pair and one sigma point
report-full: $(foreach lib,$(LIBS),$(foreach policy,$(FULL_POLICIES_AT_$(REPORT_CORNER)),$(foreach \
    cell,$(FULL_CELLS_$(lib)),$(call lvf_lib,$(lib),$(policy),$(cell),$(REPORT_CORNER))))) cells.toml $(FSIG)
	mkdir -p $(BUILD)/report
	$(FSIG) report shifts --cells cells.toml --sample full --corner $(REPORT_CORNER) \
	  --cell-lib '$(BUILD)/lvf/{lib}/{policy}/{cell}.{corner}.lib' \
	  --csv $(BUILD)/report/policy-shifts-full.csv --markdown $(BUILD)/report/policy-shifts-full.md --run "$(RUN)"
check-shift-full: report-full $(MODELS) decks/shift_mc.sp
	python3 scripts/check_shift.py --csv $(BUILD)/report/policy-shifts-full.csv --cells cells.toml \
	  --cell-lib '$(BUILD)/lvf/{lib}/{policy}/{cell}.{corner}.lib' --models $(MODELS) \
	  --run-root $(BUILD)/run/check-shift-full --jobs 2

# Report the sigma of the xnor2_1 twins at tt in every policy, drawing whatever Monte Carlo is missing
sigma-report: $(foreach lib,$(LIBS),$(foreach policy,$(FULL_POLICIES),\
    $(call lvf_lib,$(lib),$(policy),sky130_fd_sc_$(lib)__xnor2_1,tt_025C_1v80)))
	python3 scripts/sigma_report.py --function xnor2_1 --markdown $(BUILD)/report/sigma-xnor2_1.md --run "$(RUN)"

# Copy the tracked reports from build/report into reports/, only when every one of them is there
REPORT_COPIES := policy-shifts timed-paths signoff sigma-xnor2_1
made_by_sigma-xnor2_1 := make sigma-report
made_by_policy-shifts := make report
made_by_timed-paths := make timed-paths
made_by_signoff := the signoff figures stage of .ci/run
reports-update:
	@$(foreach name,$(REPORT_COPIES),test -f $(BUILD)/report/$(name).md || { echo "make reports-update:" \
	  "$(BUILD)/report/$(name).md is missing; $(made_by_$(name)) writes it" >&2; exit 1; };)
	$(foreach name,$(REPORT_COPIES),cp $(BUILD)/report/$(name).md reports/$(name).md.tmp; \
	  mv reports/$(name).md.tmp reports/$(name).md;)

# Time the paths of flow/timed_path.toml, flow/one_stage_path.toml, the two eight-stage chains and the two paths
# into xnor2_1 B in OpenSTA and in ngspice on every written library of a sample
TIMED_PATHS := flow/timed_path.toml flow/one_stage_path.toml flow/inv_chain_path.toml flow/nand_chain_path.toml \
  flow/xnor_b_high_path.toml flow/xnor_b_low_path.toml
define path_rule
$(1): $(2) $(foreach lib,$(LIBS),$(foreach policy,$(3),$(foreach cell,$($(4)_$(lib)),\
    $(call netlist,$(lib),$(policy),$(cell))))) $(TIMED_PATHS) flow/timed_path.tcl decks/path.sp cells.toml
	mkdir -p $(BUILD)/report
	python3 scripts/timed_path.py --jobs 2 --cells cells.toml --netlist '$(BUILD)/netlists/{lib}/{policy}/{cell}.spice' \
	  $(foreach path,$(TIMED_PATHS),--path $(path)) --run-root $(BUILD)/$(1) --csv $(BUILD)/report/$(1).csv \
	  --markdown $(BUILD)/report/$(1).md --run "$$(RUN)" $(2)

# Map a small design onto every written library of a sample with Yosys, and time it in OpenSTA
$(5): $(2)
	mkdir -p $(BUILD)/report
	python3 scripts/check_mapping.py --run-root $(BUILD)/$(5) --markdown $(BUILD)/report/$(5).md $(2)
endef
$(eval $(call path_rule,timed-paths,$(LIBRARIES),$(POLICIES),CELLS,mapping))
$(eval $(call path_rule,timed-paths-full,$(FULL_LIBRARIES),$(FULL_POLICIES),FULL_CELLS,mapping-full))

# Hold the written sigma of the fixed entries to a Monte Carlo run of the check's own, on DIRECT_JOBS ngspice runs
DIRECT_JOBS ?= 2
define direct_rule
$(1): $(2) flow/$(3).toml decks/direct_mc.sp cells.toml $(MODELS)
	mkdir -p $(BUILD)/report
	python3 scripts/direct_mc.py --cells cells.toml --entries flow/$(3).toml --models $(MODELS) \
	  --liberty '$(4)/{library}/{policy}/sky130_fd_sc_{library}__{corner}.lib' \
	  --netlist '$(BUILD)/netlists/{library}/{policy}/{cell}.spice' --decks '$(BUILD)/mc/{library}/{policy}/{cell}.{corner}' \
	  --run-root $(BUILD)/$(1) --jobs $$(DIRECT_JOBS) --markdown $(BUILD)/report/$(1).md --csv $(BUILD)/report/$(1).csv \
	  --run "$$(RUN)"
endef
$(eval $(call direct_rule,direct-mc,$(LIBRARIES),direct_mc,$(BUILD)/lib))
$(eval $(call direct_rule,direct-mc-full,$(FULL_LIBRARIES),direct_mc_full,$(BUILD)/full/lib))

# Judge every library and policy of the CI sample, planting the faults in the first hd run only
signoff: $(LIBRARIES) $(SIGNOFF_CONFIGS)
	$(foreach policy,$(POLICIES),signoff run signoff/hd.toml -D policy=$(policy) \
	  -D faults=$(if $(filter $(policy),$(firstword $(POLICIES))),all,none);)
	$(foreach policy,$(POLICIES),signoff run signoff/hdll.toml -D policy=$(policy);)

# Judge every written library of the full sample
signoff-full: $(FULL_LIBRARIES) $(SIGNOFF_CONFIGS)
	$(foreach lib,$(LIBS),$(foreach policy,$(FULL_POLICIES),signoff run signoff/$(lib)-full.toml -D policy=$(policy);))

# Measure the kit median of every characterised cell and corner of a sample, written or left out, and hold
# pending to it. Signoff's reference check fails (status 1) on a corner that misses, which the script judges
# from report.json; any other status stops the rule. The full sample must measure every present row.
define corner_rule
$(1): $(2) $(SIGNOFF_CONFIGS) flow/present_rows.py
	mkdir -p $(BUILD)/report/$(1)
	$(foreach lib,$(LIBS),$(foreach policy,$(3),\
	  signoff run signoff/$(lib)-corners.toml -D policy=$(policy) $(if $(4),-D sample=$(4)) --only reference \
	    > $(BUILD)/report/$(1)/$(lib)-$(policy).txt || test $$$$? -eq 1 \
	    || { cat $(BUILD)/report/$(1)/$(lib)-$(policy).txt; exit 1; }; \
	  tail -n 1 $(BUILD)/report/$(1)/$(lib)-$(policy).txt | grep '^SIGNOFF ' \
	    || { echo "$(1): signoff gave no verdict line for $(lib)-$(policy)"; exit 1; };))
	python3 scripts/corner_medians.py --pending signoff/pending --config-dir $(BUILD)/signoff-config $(5) \
	  --markdown $(BUILD)/report/$(1).md --run "$$(RUN)" \
	  $(foreach lib,$(LIBS),$(foreach policy,$(3),$(BUILD)/signoff/$(lib)-$(policy)$(4)-corners))
endef
$(eval $(call corner_rule,corner-medians,$(MERGED),$(POLICIES),,))
$(eval $(call corner_rule,corner-medians-full,$(FULL_MERGED),$(FULL_POLICIES),-full,--every-row))

# Run the whole CI flow of HEAD in a fresh clone with an empty cache on two cores, and print each stage's time
BENCH_CORES ?= 0,1
bench:
	folder=$$(mktemp -d) && trap 'rm -rf "$$folder"' EXIT && git clone -q . "$$folder/fringe-sigma" && \
	  cd "$$folder/fringe-sigma" && HOME="$$folder" CI_SKIP_INSTALL=1 \
	  CI_RUN_LABEL="make bench on commit $$(git rev-parse --short HEAD) on cores $(BENCH_CORES)" \
	  taskset -c $(BENCH_CORES) bash .ci/run

clean:
	rm -rf $(BUILD)/cells $(BUILD)/merged $(BUILD)/lib $(BUILD)/full $(BUILD)/signoff-config $(BUILD)/netlists \
	  $(BUILD)/extract $(BUILD)/run
