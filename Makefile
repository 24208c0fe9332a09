# ----------------------------------------------------------------------------
# Makefile   benches, tests and sign-off of beatspread
# ----------------------------------------------------------------------------
PYTHON       ?= /usr/bin/python3
CONFIG       := signoff/beatspread.toml
CORNER       ?= tt
SEEDS_CORNER ?= ss_hot
TRADE        := build/signoff/beatspread.sim.model/spec/model/ss_hot/model_params.txt

.PHONY: loop check test test-unit test-rtl test-logic reset-test test-element test-model model logic-bench \
        model-bench trade signoff pending cpu-table kit-tables dco-noise dco-drift dcc-seeds bench clean

# ---------------------------------------------------------------- main job
loop:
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

model-bench: model
	signoff sim $(CONFIG) model --corner $(CORNER)

# relock time against jitter over the pump code, on the file that the model bench
# wrote at ss_hot
trade: model
	@test -f $(TRADE) || signoff sim $(CONFIG) model --corner ss_hot
	build/model/beatspread_model $(TRADE) trade

signoff:
	signoff run $(CONFIG)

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

clean:
	rm -rf build
