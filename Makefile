# ----------------------------------------------------------------------
# Makefile    Channel runs, tests and sign-off
# ----------------------------------------------------------------------

SIGNOFF ?= signoff
MAGIC   ?= magic
PYTHON  ?= $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/pewtick.toml
BLOCKS  := benches/blocks.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: all channel test gain blocks layout layout-png clean

# main bench at the typical corner
all: channel

channel: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(SIGNOFF) sim $(CONFIG) jitter --corner tt
	$(SIGNOFF) sim $(CONFIG) power --corner tt

# what CI runs
test:
	tclsh tests/ci.tcl

# chain gain over temperature
# The recovery bench prints s2_mv_per_fc, which is Gq x A1 x A2.
gain: layout
	$(SIGNOFF) sim $(CONFIG) recovery --corner tt --at temp=-40,27,125

# block runs at the typical corner
blocks: layout
	for bench in block_tia block_disc block_servo block_ladder block_bias; do \
	    $(SIGNOFF) sim $(BLOCKS) $$bench --corner tt || exit 1; \
	done

# drawn cells from their Magic scripts
# Magic exits cleanly after a script error, so a missing GDS is the failure.
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/gds
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/$*.log 2>&1
	@test -s $@ || { cat build/gds/$*.log; echo "$<: no GDS written"; exit 1; }
	$(PYTHON) layout/extblock.py $@ || { rm -f $@; exit 1; }

# pictures of the drawn cells
layout-png: layout
	for cell in $(DRAWN); do \
	    $(PYTHON) layout/png.py build/gds/$$cell.gds doc/$$cell.png || exit 1; \
	done

clean:
	rm -rf build
