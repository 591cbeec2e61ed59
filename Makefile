CORES ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps sim test unit signoff pending clean

deps:
	@scripts/deps.sh

sim: deps
	signoff sim signoff/jersigma.toml loop --corner tt --samples 0

unit: deps
	tclsh tests/all.tcl

signoff: deps
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config -j $(CORES) || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

test: unit pending signoff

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
	$(RECORD) review-cm signoff sim signoff/jersigma.toml cm_check --corner ss_cold

review-ota2-swing: deps
	$(RECORD) review-ota2-swing signoff sim signoff/jersigma.toml ota2_swing --corner ss_cold,tt,ff_hot

# the short run prints run statistics and no row figures, so signoff sim reports the rows unmeasured;
# the target checks the statistics instead
review-offset: deps
	$(RECORD) review-offset signoff sim signoff/jersigma.toml offset_drift --corner tt,ss_cold,ff_hot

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

review-spectrum: deps
	$(RECORD) review-spectrum signoff sim signoff/jersigma.toml spectrum --corner tt --samples 0

fault-swapped-tap-pair: deps
	scripts/fault.sh tests/faults/swapped_tap_pair.patch fault-swapped-tap-pair loop --corner tt --samples 0

.PHONY: plots
plots: deps
	@command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	scripts/plots.sh
