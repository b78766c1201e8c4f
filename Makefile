# hyarin
PYTHON ?= python3
CORNER ?= tt
BLOCK_BENCHES = refbuf sampler pfd pump handover filter regulator bias divider outbuf cdac comparator

.PHONY: test unit signoff lock tuning blocks clean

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

tuning:
	$(PYTHON) doc/plots/tuning.py

# Every block bench at one corner
blocks:
	for bench in $(BLOCK_BENCHES); do \
	    echo "== $$bench"; HYARIN_CORNER=$(CORNER) $(PYTHON) benches/$$bench.py || exit 1; \
	done

clean:
	rm -rf build
