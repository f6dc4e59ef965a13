# ----------------------------------------------------------------------
# Makefile    Channel runs, tests and sign-off
# ----------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/pewtick.toml
BLOCKS  := benches/blocks.toml

.PHONY: all channel test gain blocks clean

# main bench at the typical corner
all: channel

channel:
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(SIGNOFF) sim $(CONFIG) jitter --corner tt
	$(SIGNOFF) sim $(CONFIG) power --corner tt

# what CI runs
test:
	tclsh tests/ci.tcl

# chain gain over temperature
# The recovery bench prints s2_mv_per_fc, which is Gq x A1 x A2.
gain:
	$(SIGNOFF) sim $(CONFIG) recovery --corner tt --at temp=-40,27,125

# block runs at the typical corner
blocks:
	for bench in block_tia block_disc block_servo block_ladder block_bias; do \
	    $(SIGNOFF) sim $(BLOCKS) $$bench --corner tt || exit 1; \
	done

clean:
	rm -rf build
