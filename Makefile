# ----------------------------------------------------------------------
# Makefile    Channel runs, tests and sign-off
# ----------------------------------------------------------------------

SIGNOFF ?= signoff
CORES   ?= 8
CONFIG  := signoff/pewtick.toml
BLOCKS  := benches/blocks.toml

.PHONY: all channel test gain blocks mismatch-split servo-removed clean

# main benches at the typical corner
# One signoff call runs all three, prints every row and exits non-zero
# at the end when one missed.
all: channel

channel:
	$(SIGNOFF) sim $(CONFIG) function jitter power --corner tt -j $(CORES)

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

# threshold mismatch by block, 20 samples at tt and 125 C
mismatch-split:
	tclsh benches/mismatch_split.tcl -samples 20 -cores $(CORES) -signoff $(SIGNOFF)

# threshold spread with and without the servo, 30 samples at -40 and 125 C
servo-removed:
	tclsh benches/servo_removed.tcl -samples 30 -cores $(CORES) -signoff $(SIGNOFF)

clean:
	rm -rf build
