# ----------------------------------------------------------------------
# Makefile    Channel runs, tests and sign-off
# ----------------------------------------------------------------------

SIGNOFF ?= signoff
CORES   ?= 8
MAGIC   ?= magic
PYTHON  ?= $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/pewtick.toml
BLOCKS  := benches/blocks.toml
PLOTS   := build/plots
SCAN    := build/scan
REMOVED := build/servo_removed
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: all channel test gain blocks crossed mismatch-split servo-removed scan layout layout-png clean \
        plots plots-channel plots-thresholds plots-scan

# main benches at the typical corner
# One signoff call runs all three, prints every row and exits non-zero
# at the end when one missed.
all: channel

channel: layout
	$(SIGNOFF) sim $(CONFIG) function jitter power --corner tt -j $(CORES)

# what CI runs
test:
	tclsh tests/ci.tcl

# chain gain over the corners and over temperature
# The recovery bench prints Gq, A1 and A2 from a 1 fC pulse, and
# s2_mv_per_fc, which is Gq x A1 x A2.
gain: layout
	$(SIGNOFF) sim $(CONFIG) recovery -j $(CORES)
	$(SIGNOFF) sim $(CONFIG) recovery --corner tt --at temp=-40,27,125 -j $(CORES)

# block runs at every corner, then at the typical corner at both ends
# of the temperature range and between them, so that Gq, A0, A1 and A2
# are seen over the corners and over temperature
blocks: layout
	$(SIGNOFF) sim $(BLOCKS) block_tia block_tia_op block_disc block_servo block_ladder block_bias \
	    -j $(CORES)
	$(SIGNOFF) sim $(BLOCKS) block_tia block_tia_op block_disc block_servo block_ladder block_bias \
	    --corner tt --at temp=-40,27,125 -j $(CORES)

# block benches and the function bench at the crossed corners
# Not a sign-off. signoff prints every row met or missed and exits
# non-zero when one missed, but cuts a long list of figures short, so
# every run's figures are printed again from its log before that status.
crossed:
	@status=0; \
	$(SIGNOFF) sim benches/crossed.toml block_tia block_disc stage1_gain block_servo \
	    block_ladder block_bias function -j $(CORES) --out build/crossed || status=$$?; \
	for log in build/crossed/spec/*/*/run.log; do \
	    run=$${log#build/crossed/spec/}; \
	    echo "$${run%/run.log}: $$(sed -n 's/^\([a-z0-9_]*\) *= *\([-+0-9.e]*\).*$$/\1=\2/p' $$log | paste -sd' ')"; \
	done; \
	exit $$status

# threshold mismatch by block, 20 samples at -40 and 125 C at tt
mismatch-split: layout
	tclsh benches/mismatch_split.tcl -samples 20 -temps -40,125 -cores $(CORES) -signoff $(SIGNOFF)

# threshold spread with and without the servo, 30 samples at -40 and 125 C
servo-removed: layout
	tclsh benches/servo_removed.tcl -samples 30 -cores $(CORES) -signoff $(SIGNOFF)

# charge scan of the model at tt, ss_hot and ff_cold with walk correction
# Each corner's parameters come from a run of the model bench, and the
# transistors are checked at 2.5, 15 and 100 fC at tt. Results go to
# build/scan/.
scan: layout
	tclsh model/scan.tcl -cores $(CORES) -signoff $(SIGNOFF)

# drawn cells from their Magic scripts
# Magic exits cleanly after a script error, so a missing GDS is the failure.
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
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

# ----------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------
# The channel runs are made every time. The histograms read the runs of
# servo-removed and the scan plots those of scan, each made only where
# they are missing.
plots: layout-png plots-channel plots-thresholds plots-scan

# a picture over 100 kB fails
small = @for png in $(1); do \
	    size=$$(stat -c %s $$png) && [ $$size -lt 102400 ] || { echo "$$png: not under 100 kB"; exit 1; }; \
	done

plots-channel: layout
	$(SIGNOFF) sim benches/plots.toml waveforms jitter_charge --corner tt -j $(CORES) --out $(PLOTS)/runs
	tclsh benches/plots/waveforms.tcl $(PLOTS)/runs/spec/waveforms/tt \
	    $(PLOTS)/waveforms.dat $(PLOTS)/waveforms_labels.gp
	gnuplot -e "data='$(PLOTS)/waveforms.dat'; labels='$(PLOTS)/waveforms_labels.gp'; \
	    output='doc/waveforms.png'" benches/plots/waveforms.gp
	tclsh benches/plots/jitter_charge.tcl $(PLOTS)/runs/spec/jitter_charge/tt \
	    $(PLOTS)/jitter_charge.dat $(PLOTS)/jitter_charge_labels.gp
	gnuplot -e "data='$(PLOTS)/jitter_charge.dat'; labels='$(PLOTS)/jitter_charge_labels.gp'; \
	    output='doc/jitter_charge.png'" benches/plots/jitter_charge.gp
	$(call small,doc/waveforms.png doc/jitter_charge.png)

# servo-removed exits 1 by design, since the copy has samples without a
# firing charge; the collector counts and checks every run instead.
plots-thresholds:
	@if [ ! -d $(REMOVED)/channel ] || [ ! -d $(REMOVED)/copy ]; then \
	    $(MAKE) servo-removed || echo "make servo-removed exited non-zero, its runs are checked below"; \
	fi
	tclsh benches/plots/thresholds.tcl $(REMOVED)/channel $(REMOVED)/copy 30 \
	    $(PLOTS)/thresholds.dat $(PLOTS)/thresholds_labels.gp
	gnuplot -e "data='$(PLOTS)/thresholds.dat'; labels='$(PLOTS)/thresholds_labels.gp'; \
	    output='doc/threshold_histograms.png'" benches/plots/thresholds.gp
	$(call small,doc/threshold_histograms.png)

plots-scan:
	@if [ ! -f $(SCAN)/summary.txt ]; then $(MAKE) scan; fi
	gnuplot -e "scan='$(SCAN)'; output='doc/scan_walk.png'" benches/plots/scan_walk.gp
	gnuplot -e "scan='$(SCAN)'; output='doc/scan_residual.png'" benches/plots/scan_residual.gp
	$(call small,doc/scan_walk.png doc/scan_residual.png)

clean:
	rm -rf build
