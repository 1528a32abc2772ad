PYTHON ?= python3
CONFIG := signoff/krestel_bias.toml
CONFIGS := signoff/krestel_bias.toml signoff/krestel_layout.toml
CORNER ?= tt
BENCHES := func trim model compliance line psrr startup trip iq stab noise standby pulse dip enable wake_codes transition

.PHONY: deps test signoff cells codes table layout crossings mismatch logic flow verilog_model symbol datasheet $(BENCHES)

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

cells:
	$(PYTHON) cells/gen_trim.py cells/krestel_trim.spice

# outside CI: the code table from the model's trim at every corner, crossings included
codes: layout
	$(PYTHON) bench/gen_codes.py model

# outside CI: the Verilog model's table from the model bench at tt
table: layout
	$(PYTHON) views/gen_table.py

# outside CI: each block's shortest bench where the ranges cross
crossings: layout
	@status=0; signoff run signoff/krestel_crossings.toml || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# after make signoff: the datasheet's tables and plots from that run, one wake's inner nodes at tt, and the layout plot
datasheet:
	signoff sim $(CONFIG) transition --corner tt
	$(PYTHON) doc/datasheet.py
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/layout_png.py

layout: deps
	$(PYTHON) layout/krestel_bias.py build/gds

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

mismatch:
	signoff sim $(CONFIG) mismatch --corner tt --samples 30

# the trim register's benches and the views' checks have no corner of their own
logic flow verilog_model symbol:
	signoff sim $(CONFIG) $@ --corner tt
