# hyarin
VENV = build/venv
PYTHON ?= $(VENV)/bin/python3
CORNER ?= tt
N ?= 16
BLOCK_BENCHES = refbuf sampler pfd pump handover filter regulator bias divider outbuf cdac comparator

# Benches, signoff's commands and the tests all run from the project's own environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
ENVIRONMENT = $(VENV)/.installed

.PHONY: test unit signoff lock lock-ends osc-starts convergence tuning blocks clean venv

# Known-answer tests, then the whole sign-off
test: unit signoff

venv: $(ENVIRONMENT)

$(ENVIRONMENT): requirements.txt
	@echo "== python environment in $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

unit: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q tests

signoff: $(ENVIRONMENT)
	@echo "== pending"
	@cat signoff/pending
	signoff run signoff/hyarin.toml

# Closed loop at one corner and N, with its transient plot (doc/ holds the 4 GHz plots)
LOCK_PLOT = $(if $(filter 16,$(N)),doc/lock_$(CORNER).png,build/lock_$(CORNER)_n$(N).png)

lock: $(ENVIRONMENT)
	HYARIN_CORNER=$(CORNER) $(PYTHON) benches/loop.py --divide $(N) --name loop_$(CORNER)_n$(N) \
	    --plot $(LOCK_PLOT)

# Loop where the bands end: 3.5 GHz at ff_cold and 4.5 GHz at ss_hot, side by side
lock-ends: $(ENVIRONMENT)
	$(MAKE) -j2 lock-end-ff_cold-14 lock-end-ss_hot-18

lock-end-%: $(ENVIRONMENT)
	$(MAKE) lock CORNER=$(word 1,$(subst -, ,$*)) N=$(word 2,$(subst -, ,$*)) \
	    > build/lock_$*.log 2>&1; status=$$?; tail -25 build/lock_$*.log; exit $$status

# Settled phase error at half reltol and half the step, at tt
convergence: $(ENVIRONMENT)
	HYARIN_CORNER=tt $(PYTHON) benches/loop.py --convergence

# Starts over the reach, four-level tuning curves and the sampler's load step, outside CI
osc-starts: $(ENVIRONMENT)
	$(PYTHON) benches/osc.py --starts --corner $(CORNER)

tuning: $(ENVIRONMENT)
	$(PYTHON) doc/plots/tuning.py

# Every block bench at one corner
blocks: $(ENVIRONMENT)
	for bench in $(BLOCK_BENCHES); do \
	    echo "== $$bench"; HYARIN_CORNER=$(CORNER) $(PYTHON) benches/$$bench.py || exit 1; \
	done

clean:
	rm -rf build

# Logic bench around the model and the reset test, then a generic synthesis of rtl/
.PHONY: logic logic-synth
logic: $(ENVIRONMENT)
	$(PYTHON) benches/logic.py

logic-synth: $(ENVIRONMENT)
	yosys -q -p "read_slang -I . rtl/*.sv --top hyarin_ctrl; synth -top hyarin_ctrl; tee -o /dev/stdout stat"

# Logic through the stock OpenROAD flow, timed after routing at the slow and fast libraries
.PHONY: flow
flow: $(ENVIRONMENT)
	$(PYTHON) benches/flow.py

# Loop model: its bench at one corner, the block figures of every corner, the itrim table, the noise plot
.PHONY: model model-blocks itrim-table phase-noise
MODEL_CORNERS = tt ss_hot ff_cold

model: $(ENVIRONMENT)
	$(PYTHON) benches/model.py --corner $(CORNER)

model-blocks: $(ENVIRONMENT)
	for corner in $(MODEL_CORNERS); do \
	    $(PYTHON) -m hyarin.characterise --corner $$corner --output tests/cases/blocks_$$corner.json || exit 1; \
	done

itrim-table: $(ENVIRONMENT)
	$(PYTHON) -m hyarin.model $(foreach corner,$(MODEL_CORNERS),tests/cases/blocks_$(corner).json) \
	    --output rtl/itrim_table.svh

phase-noise: $(ENVIRONMENT)
	$(PYTHON) doc/plots/phase_noise.py

# Cornered benches again with the wire load doubled, then the report against a sign-off run
.PHONY: wireload wireload-runs wireload-report
JOBS ?= 2
SIGNOFF_RUN ?= build/signoff/hyarin
WIRELOAD_REPORT ?= doc/wire_load.rst
WIRELOAD ?= build/wireload
WIRELOAD_RUNS = $(shell python3 -m hyarin.wireload --list-runs)

wireload: $(ENVIRONMENT)
	rm -rf $(WIRELOAD)
	mkdir -p $(WIRELOAD)
	test -n "$(WIRELOAD_RUNS)"
	echo "$$(git rev-parse HEAD) $$(git status --porcelain --untracked-files=no | grep -q . && echo dirty)" \
	    > $(WIRELOAD)/source.txt
	$(MAKE) -j$(JOBS) wireload-runs
	$(MAKE) wireload-report

wireload-runs: $(foreach run,$(WIRELOAD_RUNS),$(WIRELOAD)/$(run).status)

# Keep going past a failed run, because signoff sim also exits 1 when a row is missed. The report
# tells the two apart and ends non-zero on a failed run.
$(WIRELOAD)/%.status:
	@bench=$(firstword $(subst _, ,$*)); corner=$(patsubst $(firstword $(subst _, ,$*))_%,%,$*); \
	echo "== $$bench at $$corner, cwire 0.3 fF"; \
	echo "$$(git rev-parse HEAD) $$(git status --porcelain --untracked-files=no | grep -q . && echo dirty)" \
	    > $(WIRELOAD)/$*.source; \
	signoff sim signoff/hyarin.toml $$bench --corner $$corner --at cwire=0.3e-15 --out $(WIRELOAD)/$* \
	    > $(WIRELOAD)/$*.stdout 2> $(WIRELOAD)/$*.stderr; \
	echo $$? > $@; echo "== $$bench at $$corner ended with status $$(cat $@)"

wireload-report: $(ENVIRONMENT)
	$(PYTHON) -m hyarin.wireload --signoff-run $(SIGNOFF_RUN) --runs $(WIRELOAD) --output $(WIRELOAD_REPORT)
