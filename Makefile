CORES ?= $(shell nproc)
# signoff starts runs in the order of the rows, one a slot; with a slot for each core the other benches
# queue behind the loop's long runs while cores stand idle. With twice as many slots every core is kept
# busy, and the priorities of the benches (nice) give the loop's corner runs, which end last, their cores
JOBS ?= $(shell expr 2 \* $(CORES))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps sim test unit signoff pending clean layout

deps:
	@scripts/deps.sh

sim: deps
	signoff sim signoff/jersigma.toml loop --corner tt --samples 0

unit: deps
	tclsh tests/all.tcl

# the configurations run side by side, each into its own log, printed in turn once both have ended
signoff: deps layout
	@mkdir -p build/logs; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { signoff run $$config -j $(JOBS) > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; wait; status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || { echo "signoff run $$config did not pass"; status=1; }; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

test: unit pending signoff

# drawn cells, each from its own script, into build/layout
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := tgate_1 tgate_2 tgate_8 ota1 cmfb integ1

layout: $(DRAWN:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

# the switch cells and cmfb draw their switches with the shared procedures of layout/tgate.tcl
build/layout/tgate_1.mag build/layout/tgate_2.mag build/layout/tgate_8.mag build/layout/cmfb.mag: layout/tgate.tcl
build/layout/cmfb.mag: build/layout/tgate_1.mag
build/layout/integ1.mag: $(filter-out build/layout/integ1.mag,$(DRAWN:%=build/layout/%.mag))

clean:
	rm -rf build

# review runs; each writes its record under doc/records
RECORD = scripts/record.sh

.PHONY: review review-reset review-sampling review-cm review-ota2-swing review-offset review-runtime review-saved-nodes review-saved-nodes-fewer review-saved-nodes-more review-spectrum fault-swapped-tap-pair

review: review-reset review-sampling review-cm review-ota2-swing review-offset review-runtime review-saved-nodes review-spectrum fault-swapped-tap-pair

review-reset: deps
	$(RECORD) review-reset signoff sim signoff/jersigma.toml reset_hold --corner ff_hot,ss_cold

review-sampling: deps
	$(RECORD) review-sampling signoff sim signoff/jersigma.toml sampling --corner ss_cold

review-cm: deps
	$(RECORD) review-cm signoff sim signoff/jersigma.toml cm_check --corner ss_cold --schematic

review-ota2-swing: deps
	$(RECORD) review-ota2-swing signoff sim signoff/jersigma.toml ota2_swing --corner ss_cold,tt,ff_hot

# the short run prints run statistics and no row figures, so signoff sim reports the rows unmeasured;
# the target checks the statistics instead
review-offset: deps
	$(RECORD) review-offset signoff sim signoff/jersigma.toml offset_drift --corner tt,ss_cold,ff_hot --schematic

review-runtime: deps
	-$(RECORD) review-runtime env LOOP_TIMING=20 signoff sim signoff/jersigma.toml loop --corner tt,ss_cold --samples 0
	@for corner in tt ss_cold; do grep -q "^loop $$corner: .*cpu_s=" doc/records/review-runtime.txt || \
	    { echo "review-runtime: no run statistics at $$corner"; exit 1; }; done

# two loop runs at ss_hot that differ only in the nodes that they save; make -j2 runs them side by side
review-saved-nodes: review-saved-nodes-fewer review-saved-nodes-more

review-saved-nodes-fewer: deps
	$(RECORD) review-saved-nodes-fewer signoff sim signoff/jersigma.toml loop --corner ss_hot --samples 0

review-saved-nodes-more: deps
	LOOP_SAVE="v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.p1) v(xdut.p2)" \
	    $(RECORD) review-saved-nodes-more signoff sim signoff/jersigma.toml loop --corner ss_hot --samples 0

# the transistors, then the model with its noise off on the same record (review-spectrum-model)
review-spectrum: deps layout review-spectrum-model
	$(RECORD) review-spectrum signoff sim signoff/jersigma.toml spectrum --corner tt --samples 0

# each block's shortest bench at the crossings of process, supply, temperature and passives
CROSSING_BENCHES = ota1_ac ota2_ac integ1_step cm_check sampling bias_check clockgen_check quantizer_check

.PHONY: review-crossings review-crossings-ff-cold review-crossings-ff-hot-low review-crossings-ss-cold-rc-low review-crossings-ff-hot-rc-high
review-crossings: review-crossings-ff-cold review-crossings-ff-hot-low review-crossings-ss-cold-rc-low review-crossings-ff-hot-rc-high

review-crossings-ff-cold: deps
	$(RECORD) $@ signoff sim signoff/jersigma.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.98 --at temp=-40 --schematic -j 2

review-crossings-ff-hot-low: deps
	$(RECORD) $@ signoff sim signoff/jersigma.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.62 --at temp=85 --schematic -j 2

review-crossings-ss-cold-rc-low: deps
	$(RECORD) $@ signoff sim review/crossings.toml $(CROSSING_BENCHES) --corner ss_cold_rc_low --schematic -j 2

review-crossings-ff-hot-rc-high: deps
	$(RECORD) $@ signoff sim review/crossings.toml $(CROSSING_BENCHES) --corner ff_hot_rc_high --schematic -j 2

# 30 fixed-seed mismatch samples at tt, then the nominal trip points at every corner for the model
.PHONY: review-mismatch review-trip-corners
review-mismatch: deps
	$(RECORD) review-mismatch signoff sim review/mismatch.toml ota1_offset trip_points --corner tt --samples 30 -j 2

review-trip-corners: deps
	$(RECORD) review-trip-corners signoff sim review/mismatch.toml ota1_offset trip_points --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2

.PHONY: review-dac1-charge
review-dac1-charge: deps layout
	$(RECORD) review-dac1-charge signoff sim signoff/jersigma.toml dac1_charge --corner tt

.PHONY: review-ota-curves
review-ota-curves: deps layout
	$(RECORD) review-ota-curves signoff sim signoff/jersigma.toml ota_curves --corner tt,ss_cold,ss_hot,ff_hot -j 1

# the behavioural model with its noise off on the record of review-spectrum, beside the ideal loop
.PHONY: review-spectrum-model
review-spectrum-model: deps layout
	$(RECORD) review-spectrum-model env SPECTRUM_MODEL=only signoff sim signoff/jersigma.toml spectrum --corner tt --samples 0

# model sndr against amplitude and over 30 seeds of the dac draw, at ff_hot, the corner of the lowest
# model_sndr, and at ss_hot, the corner of the smallest clip
.PHONY: review-model-sweep
review-model-sweep: deps layout
	$(RECORD) review-model-sweep signoff sim signoff/jersigma.toml model_sweep --corner ff_hot,ss_hot -j 2

fault-swapped-tap-pair: deps
	scripts/fault.sh tests/faults/swapped_tap_pair.patch fault-swapped-tap-pair loop --corner tt --samples 0

# picture of the drawn first integrator for the datasheet, generated from the layout scripts
.PHONY: layout-png
layout-png: build/layout/integ1.mag
	cd build/layout && $(MAGIC) ../../scripts/write_gds.tcl </dev/null > integ1_gds.log 2>&1
	$(PYTHON_EXE) scripts/layout_png.py build/layout/integ1.gds doc/plots/integ1-layout.png 800

.PHONY: plots
plots: deps
	@command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	scripts/plots.sh $(RUNS)
