PYTHON ?= python3
CONFIG := signoff/krestel_bias.toml
CORNER ?= tt
BENCHES := func trim line psrr startup iq stab noise

.PHONY: deps test signoff cells codes crossings mismatch $(BENCHES)

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

cells:
	$(PYTHON) cells/gen_trim.py cells/krestel_trim.spice

codes:
	$(PYTHON) bench/gen_codes.py

# outside CI: each block's shortest bench where the ranges cross
crossings:
	@status=0; signoff run signoff/krestel_crossings.toml || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

mismatch:
	signoff sim $(CONFIG) mismatch --corner tt --samples 30
