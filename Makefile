SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS := boota_amp boota_booster_n boota_booster_p boota_cmfb boota_bias
CORNERS := tt_1v80_27 ss_1v62_m40 ss_1v62_125 ff_1v98_m40 ff_1v98_125
CORNER ?= tt_1v80_27
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
export TMPDIR := /tmp
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

NETLISTS := $(CELLS:%=build/netlist/%.spice)

SIM_BENCHES := ac swing settle noise
# make sim VIEW=--schematic simulates the leaves' netlists in place of the extracted core
VIEW ?=
MC_SAMPLES ?= 100
comma := ,
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: build layout layout-plot extract sim mc mc-gain test unit margins switches cmcheck placement pairs model-check records logic flow plots clean

LEAVES := boota_amp boota_booster_n boota_booster_p boota_cmfb

build: $(NETLISTS) build/netlist/boota_core.spice build/netlist/boota_bias_plain.spice build/seq/boota_sequencer.spice

# boota_core's schematic holds every leaf below it, with the leaves' .subckt lines that xschem comments out
build/netlist/boota_core.spice: $(LEAVES:%=build/netlist/%.spice) spice/boota_core.spice
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $(LEAVES:%=build/netlist/%.spice) > $@
	cat spice/boota_core.spice >> $@

# the core bench takes its bias from a plain copy, so that its only listed cell is boota_core
build/netlist/boota_bias_plain.spice: build/netlist/boota_bias.spice
	sed 's/^\*\*\.subckt boota_bias /.subckt boota_bias_plain /; s/^\*\*\.ends/.ends/' $< > $@

# xschem runs that start together can fail where HOME has no .xschem, so make it first
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/$(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

build/seq/boota_sequencer.v: rtl/boota_sequencer.sv syn/boota_sequencer.ys
	@mkdir -p $(@D)
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(@D)/
	yosys -q -s syn/boota_sequencer.ys -l build/seq/yosys.log

build/seq/boota_sequencer.json: build/seq/boota_sequencer.v

build/seq/boota_sequencer.spice: build/seq/boota_sequencer.json tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py $< $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@

# the drawn core: one magic script per block, then the one that places and wires them
layout: build/layout/boota_core.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

build/layout/boota_core.gds: $(LEAVES:%=build/layout/%.gds)
build/layout/boota_booster_n.gds build/layout/boota_booster_p.gds: layout/booster_draw.tcl

# the datasheet's picture of the drawn core, committed beside its generator
layout-plot: build/layout/boota_core.gds
	$(PYTHON_EXE) tools/plot_layout.py $< doc/boota_core_layout.png --width 700 --height 600

# a wrong corner or view stops these targets before anything is built
ifneq ($(filter sim extract model-check,$(MAKECMDGOALS)),)
ifneq ($(words $(CORNER)) $(filter $(CORNER),$(CORNERS)),1 $(CORNER))
$(error unknown corner '$(CORNER)'; corners: $(CORNERS))
endif
ifneq ($(filter-out x x--schematic,x$(strip $(VIEW))),)
$(error unknown view '$(VIEW)'; empty or --schematic)
endif
endif

# lvs and extraction of the core, then make sim's benches on the extracted netlist at one corner
EXTRACT_OUT := build/signoff/extract

extract: build layout
	signoff extract signoff/boota_core.toml boota_core --out $(EXTRACT_OUT)
	@report=$(EXTRACT_OUT)/cells/boota_core/netgen.out; \
	verdict=$$(grep -m1 '^Final result:' $$report) || { echo "no LVS verdict in $$report"; exit 1; }; \
	echo "LVS of boota_core, netgen: $${verdict#Final result: } ($$report)"
	@$(MAKE) --no-print-directory sim CORNER=$(CORNER)

# each corner and view keeps its own folder, with the printed figures in summary.txt beside signoff's spec/
SIM_JOBS ?= 2
SIM_OUT = build/signoff/sim_$(CORNER)$(if $(VIEW),_schematic)

sim: build layout
	@mkdir -p $(dir $(SIM_OUT))
	signoff sim signoff/boota.toml $(SIM_BENCHES) --corner $(CORNER) --samples 0 $(VIEW) -j $(SIM_JOBS) \
		--out $(SIM_OUT) | tee $(SIM_OUT).txt
	@mv $(SIM_OUT).txt $(SIM_OUT)/summary.txt
	@echo "$(SIM_OUT): summary.txt, spec/table.md and spec/values.csv"

# offset samples at typical, then the gain rows at 3 sigma on the extracted core
mc: build layout
	signoff sim signoff/boota.toml offset --corner tt_1v80_27 --samples $(MC_SAMPLES) -j $(MC_JOBS) | tee build/mc_offset.txt
	@$(MAKE) --no-print-directory mc-gain

# 100 samples at each gain row's worst 1.62 V case and 30 at the other five; a case is a row corner with
# the supply and temperature set, so it keeps that corner's passives. signoff sim exits non-zero when a
# sample misses the row, so the runs go on, and mc_sigma fails unless every sample of every case is there.
MC_WORST ?= 100
MC_OTHER ?= 30
MC_JOBS ?= 6
MC_RUN = signoff sim signoff/boota.toml $(1) --corner $(2) --at vdd=1.62 --at temp=$(3) --samples $(4) \
	-j $(MC_JOBS) --out build/signoff/mc_$(1)_$(5) > build/mc_$(1)_$(5).log \
	|| echo "signoff sim $(1) at $(2) $(3) C exited non-zero: a sample missed its row or a run failed"
MC_SIGMA = $(PYTHON) tools/mc_sigma.py build/signoff/mc_$(1)_$(2) --row $(3) --bench $(1) --samples $(4)

mc-gain: build layout
	@mkdir -p build
	$(call MC_RUN,swing,ff_1v98_125,125,$(MC_WORST),worst)
	$(call MC_RUN,swing,ff_1v98_125,-40,$(MC_OTHER),ff_m40)
	$(call MC_RUN,swing,tt_1v80_27$(comma)ss_1v62_m40,-40$(comma)125,$(MC_OTHER),other)
	$(call MC_RUN,ac,ff_1v98_125,-40,$(MC_WORST),worst)
	$(call MC_RUN,ac,ff_1v98_125,125,$(MC_OTHER),ff_125)
	$(call MC_RUN,ac,tt_1v80_27$(comma)ss_1v62_m40,-40$(comma)125,$(MC_OTHER),other)
	{ $(call MC_SIGMA,swing,worst,gain_swing_mismatch,$(MC_WORST)) && \
	  $(call MC_SIGMA,swing,ff_m40,gain_swing_mismatch,$(MC_OTHER)) && \
	  $(call MC_SIGMA,swing,other,gain_swing_mismatch,$(MC_OTHER)) && \
	  $(call MC_SIGMA,ac,worst,dc_gain_mismatch,$(MC_WORST)) && \
	  $(call MC_SIGMA,ac,ff_125,dc_gain_mismatch,$(MC_OTHER)) && \
	  $(call MC_SIGMA,ac,other,dc_gain_mismatch,$(MC_OTHER)); } | tee build/mc_gain.txt

# project decks and the project's own rows, at the six 1.62 V cases and at ss_1v62_m40
CASES_1V62 := tt_1v62_m40,tt_1v62_125,ss_1v62_m40,ss_1v62_125,ff_1v62_m40,ff_1v62_125

margins: build
	signoff sim bench/project.toml margins --corner $(CASES_1V62) | tee build/margins.txt

switches: build
	signoff sim bench/project.toml switches --corner ss_1v62_m40 | tee build/switches.txt

cmcheck: build
	signoff sim bench/project.toml cm_clocked --corner $(CASES_1V62) | tee build/cm_clocked.txt
	signoff sim bench/project.toml reset_release --corner tt_1v62_m40 | tee build/reset_release.txt

# input pair candidates for inputs tolerant of 3.3 V, against the product's pair
pairs:
	@mkdir -p build
	signoff sim bench/project.toml pair_lv pair_native pair_thick --corner ss_1v62_m40,ff_1v62_125 --samples 30 \
		--out build/signoff/pairs | tee build/pairs.txt
	signoff sim bench/project.toml pair_lv pair_native pair_thick --corner ss_1v62_m40,ff_1v62_125 --samples 0 \
		--at vicm=1.1,1.3 --out build/signoff/pairs_cm | tee -a build/pairs.txt

# booster placement at the corners and the fast low-supply cases, start-up at its passive crossing
placement: build
	signoff sim bench/project.toml booster startup | tee build/placement.txt

# the model bench at one corner; its fitted parameters become model/params/$(CORNER).txt. Row
# model_params_current compares the fit with the file that this target replaces, so it alone may miss
MODEL_RUN = build/signoff/model_check_$(CORNER)
MODEL_LOG = build/model_check_$(CORNER).txt

model-check: build layout
	rm -rf $(MODEL_RUN)
	signoff sim signoff/boota.toml model --corner $(CORNER) --samples 0 --out $(MODEL_RUN) | tee $(MODEL_LOG) || true
	@fitted=$(MODEL_RUN)/spec/model/$(CORNER)/boota_model_$(CORNER).txt; \
	test -s $$fitted || { echo "the model bench wrote no $$fitted"; exit 1; }; \
	grep -q '^row ' $(MODEL_LOG) || { echo "signoff judged no row of the model bench"; exit 1; }; \
	if grep '^row ' $(MODEL_LOG) | grep -v '^row model_params_current, ' | grep -qv '^row [a-z_]*, met'; then \
		echo "a row of the model bench is not met, so model/params/$(CORNER).txt is kept"; exit 1; fi; \
	mkdir -p model/params; \
	{ echo "# generated by make model-check CORNER=$(CORNER)"; tail -n +2 $$fitted; } > model/params/$(CORNER).txt
	@echo "model/params/$(CORNER).txt written"

# the model over the whole code range at every corner's parameter file
records:
	@mkdir -p build
	$(PYTHON) tools/model_records.py | tee build/records.txt

# the sequencer's testbench and reset test, and its stock flow
logic:
	@$(MAKE) --no-print-directory build/seq/boota_sequencer.v
	@mkdir -p build
	$(PYTHON) tools/logic_bench.py | tee build/logic.txt

flow:
	@mkdir -p build
	$(PYTHON) tools/flow_bench.py $(if $(PERIOD),--period $(PERIOD)) | tee build/flow$(if $(PERIOD),_$(PERIOD)ns).txt

# the datasheet's plots
plots:
	@$(MAKE) --no-print-directory build layout
	@mkdir -p doc/plots
	run="signoff sim signoff/boota.toml ac swing settle noise --samples 0 -j 2 --out build/signoff/plots"; \
	$$run | tee build/plots.txt && \
	signoff sim signoff/boota.toml model --corner tt_1v80_27,ss_1v62_m40 --samples 0 -j 2 \
		--out build/signoff/plots_model | tee build/plots_model.txt && \
	$(PYTHON) tools/datasheet_plots.py --run build/signoff/plots --command "$$run" \
		--model-run build/signoff/plots_model --records doc/records.csv --out doc/plots

unit:
	$(PYTHON) -m pytest -q tests

test: build layout unit
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
