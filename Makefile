# hyarin
PYTHON ?= python3
CORNER ?= tt
BLOCK_BENCHES = refbuf sampler pfd pump handover filter regulator bias divider outbuf cdac comparator

.PHONY: test unit signoff lock convergence tuning blocks clean

# Known-answer tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== pending"
	@cat signoff/pending
	signoff run signoff/hyarin.toml

# Lock at the typical corner, with its transient plot
lock:
	HYARIN_CORNER=$(CORNER) $(PYTHON) benches/loop.py --plot doc/lock_$(CORNER).png

# Settled phase error at half reltol and half the step, at tt
convergence:
	HYARIN_CORNER=tt $(PYTHON) benches/loop.py --convergence

tuning:
	$(PYTHON) doc/plots/tuning.py

# Every block bench at one corner
blocks:
	for bench in $(BLOCK_BENCHES); do \
	    echo "== $$bench"; HYARIN_CORNER=$(CORNER) $(PYTHON) benches/$$bench.py || exit 1; \
	done

clean:
	rm -rf build

# Logic bench around the model and the reset test, then a generic synthesis of rtl/
.PHONY: logic logic-synth
logic:
	$(PYTHON) benches/logic.py

logic-synth:
	yosys -q -p "read_slang -I . rtl/*.sv --top hyarin_ctrl; synth -top hyarin_ctrl; tee -o /dev/stdout stat"

# Loop model: its bench at one corner, the block figures of every corner, the itrim table, the noise plot
.PHONY: model model-blocks itrim-table phase-noise
MODEL_CORNERS = tt ss_hot ff_cold

model:
	$(PYTHON) benches/model.py --corner $(CORNER)

model-blocks:
	for corner in $(MODEL_CORNERS); do \
	    $(PYTHON) -m hyarin.characterise --corner $$corner --output tests/cases/blocks_$$corner.json || exit 1; \
	done

itrim-table:
	$(PYTHON) -m hyarin.model $(foreach corner,$(MODEL_CORNERS),tests/cases/blocks_$(corner).json) \
	    --output rtl/itrim_table.svh

phase-noise:
	$(PYTHON) doc/plots/phase_noise.py

# Cornered benches again with the wire load doubled, then the report against a sign-off run
.PHONY: wireload wireload-runs wireload-report
JOBS ?= 2
SIGNOFF_RUN ?= build/signoff/hyarin
WIRELOAD_REPORT ?= doc/wire_load.rst
WIRELOAD ?= build/wireload
WIRELOAD_RUNS = $(shell $(PYTHON) -m hyarin.wireload --list-runs)

wireload:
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

wireload-report:
	$(PYTHON) -m hyarin.wireload --signoff-run $(SIGNOFF_RUN) --runs $(WIRELOAD) --output $(WIRELOAD_REPORT)
