# ----------------------------------------------------------------------------
# Makefile   benches, tests and sign-off of beatspread
# ----------------------------------------------------------------------------
PYTHON       ?= /usr/bin/python3
CONFIG       := signoff/beatspread.toml
CORNER       ?= tt
SEEDS_CORNER ?= ss_hot
TRADE        := build/signoff/beatspread.sim.model/spec/model/ss_hot/model_params.txt

.PHONY: loop check test test-unit test-rtl test-logic reset-test test-element test-model model logic-bench \
        logic-bench-fresh model-bench trade signoff pending cpu-table kit-tables dco-noise dco-drift dcc-seeds \
        bench clean wire-margins wire-table crossings crossings-table range-ends range-ends-table plots flow flow-layout

# ---------------------------------------------------------------- main job
loop: model
	signoff sim $(CONFIG) loop --corner $(CORNER)

# ---------------------------------------------------------------- tests
# pending is printed whatever the verdict, and the verdict's status is kept
check: test
	@status=0; signoff run $(CONFIG) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

test: test-unit test-logic test-element test-model

test-unit: model
	$(PYTHON) -m unittest discover -s tests/unit

test-rtl:
	bash tests/rtl/run_mash_test.sh

test-logic:
	bash tests/rtl/run_logic_tests.sh

reset-test:
	bash tests/rtl/run_reset_test.sh

test-element:
	bash tests/element/run.sh

test-model: model
	ctest --test-dir build/model --output-on-failure

# ---------------------------------------------------------------- loop model
model:
	cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release
	cmake --build build/model -j 2

logic-bench: model
	build/model/logic_bench tests/cases/logic_bench.txt

# A copied tree cannot reconfigure build/model, whose cache holds the original
# tree's path, so the logic bench is built afresh and put in its place. The old
# binary is removed first because a copy may share its file with the original.
logic-bench-fresh:
	rm -rf build/fresh
	cmake -S model -B build/fresh -DCMAKE_BUILD_TYPE=Release
	cmake --build build/fresh --target logic_bench -j 2
	mkdir -p build/model
	rm -f build/model/logic_bench
	cp build/fresh/logic_bench build/model/logic_bench

model-bench: model
	signoff sim $(CONFIG) model --corner $(CORNER)

# relock time against jitter over the pump code, on the file that the model bench
# wrote at ss_hot
trade: model
	@test -f $(TRADE) || signoff sim $(CONFIG) model --corner ss_hot
	build/model/beatspread_model $(TRADE) trade

signoff:
	signoff run $(CONFIG)

# ---------------------------------------------------------------- logic through the stock flow
# NUM_CORES is taken from the environment, nproc when unset
FLOW_WORK := build/flow
FLOW_GDS  := $(FLOW_WORK)/results/asap7/beatspread_logic/base/6_final.gds

flow:
	rm -rf $(FLOW_WORK)
	flow/run.sh $(FLOW_WORK)

# PYTHON_EXE is the Python that carries the klayout module
flow-layout:
	@test -f $(FLOW_GDS) || $(MAKE) --no-print-directory flow
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} flow/layout_png.py $(FLOW_GDS) doc/flow_layout.png

pending:
	@echo "---- signoff/pending: open rows, cells and faults ----"
	@cat signoff/pending

cpu-table:
	$(PYTHON) benches/cpu_table.py build/signoff/beatspread

# ---------------------------------------------------------------- design runs
kit-tables:
	$(PYTHON) benches/characterise/tables.py

dco-noise:
	signoff sim $(CONFIG) dco_noise --corner ss_hot

dco-drift:
	for corner in tt ss_hot ff_cold; do signoff sim $(CONFIG) dco_drift --corner $$corner || exit 1; done

# the corrector bench over 100 mismatch seeds, for its 3 sigma duty error
dcc-seeds:
	DCC_SEEDS=100 signoff sim $(CONFIG) dcc --corner $(SEEDS_CORNER) --out build/dcc_seeds

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- datasheet plots
# RUN is a sign-off run. A bench's own run from signoff sim goes in DCO_RUN, LOOP_RUN or
# MODEL_RUN, and DCO_RUN may list several runs that hold one corner each.
RUN       ?= build/signoff/beatspread
DCO_RUN   ?= $(RUN)
LOOP_RUN  ?= $(RUN)
MODEL_RUN ?= $(RUN)

plots: model
	$(PYTHON) doc/plots/plots.py --dco $(DCO_RUN) --loop $(LOOP_RUN) --model $(MODEL_RUN)

# ---------------------------------------------------------------- margins outside CI
# BENCHES, WIRE_CORNERS, CROSS_BENCHES, CROSSINGS and RANGE_ENDS take subsets, and WIRE_RUNS
# tables a sweep taken in several runs (folders with their .log beside). signoff's exit
# status is left to the table, which names every crashed bench and missing figure.
JOBS          ?= 3
BENCHES       ?= $(shell $(PYTHON) benches/margins.py benches $(CONFIG))
WIRE_CORNERS  ?= tt,ss_hot,ff_cold
WIRE_LOADS    := 0.15e-15,0.30e-15
WIRE_RUNS     ?= build/wire-margins
CROSS_BENCHES ?= pfd pump filter dco divider bias buffer $(if $(wildcard benches/dcc.py),dcc)
CROSSINGS     ?= ss_cold ff_hot_low_supply ss_passives_low ff_passives_high

crossing_ss_cold           := --corner ss_hot  --at temp=-40
crossing_ff_hot_low_supply := --corner ff_cold --at temp=125 --at vdd=0.665
crossing_ss_passives_low   := --corner ss_hot  --at rscale=0.8 --at cscale=0.8
crossing_ff_passives_high  := --corner ff_cold --at rscale=1.2 --at cscale=1.2

# each corner with one setting moved to the far end of its range
RANGE_JOBS ?= 2
RANGE_ENDS ?= tt_cold tt_hot tt_low_supply tt_high_supply ss_cold ss_high_supply ff_hot ff_low_supply

range_end_tt_cold         := --corner tt      --at temp=-40
range_end_tt_hot          := --corner tt      --at temp=125
range_end_tt_low_supply   := --corner tt      --at vdd=0.665
range_end_tt_high_supply  := --corner tt      --at vdd=0.735
range_end_ss_cold         := --corner ss_hot  --at temp=-40
range_end_ss_high_supply  := --corner ss_hot  --at vdd=0.735
range_end_ff_hot          := --corner ff_cold --at temp=125
range_end_ff_low_supply   := --corner ff_cold --at vdd=0.665

wire-margins: model
	@mkdir -p build
	signoff sim $(CONFIG) $(BENCHES) --corner $(WIRE_CORNERS) --at cwire=$(WIRE_LOADS) -j $(JOBS) \
	    --out build/wire-margins 2>&1 | tee build/wire-margins.log
	@$(MAKE) --no-print-directory wire-table

wire-table:
	$(PYTHON) benches/margins.py wire $(CONFIG) $(WIRE_RUNS) --benches "$(BENCHES)" \
	    --corners $(WIRE_CORNERS) --loads $(WIRE_LOADS) --table build/wire-margins.md

crossings:
	@mkdir -p build/crossings
	$(foreach crossing,$(CROSSINGS),signoff sim $(CONFIG) $(CROSS_BENCHES) $(crossing_$(crossing)) -j $(JOBS) \
	    --out build/crossings/$(crossing) 2>&1 | tee build/crossings/$(crossing).log;)
	@$(MAKE) --no-print-directory crossings-table

crossings-table:
	$(PYTHON) benches/margins.py crossings $(CONFIG) $(addprefix build/crossings/,$(CROSSINGS)) \
	    --benches "$(CROSS_BENCHES)" --table build/crossings.md

range-ends:
	@mkdir -p build/range-ends
	@$(MAKE) --no-print-directory -j $(RANGE_JOBS) $(addprefix range-end-,$(RANGE_ENDS))
	@$(MAKE) --no-print-directory range-ends-table

# one dco run a point, so that make keeps RANGE_JOBS of them going
range-end-%:
	signoff sim $(CONFIG) dco $(range_end_$*) -j 1 --out build/range-ends/$* 2>&1 | tee build/range-ends/$*.log

range-ends-table:
	$(PYTHON) benches/margins.py crossings $(CONFIG) $(addprefix build/range-ends/,$(RANGE_ENDS)) \
	    --benches dco --table build/range-ends.md

clean:
	rm -rf build
