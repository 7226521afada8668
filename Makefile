# =============================================================================
# Makefile   set-up, main sweep, tests and long runs
# =============================================================================
PYTHON  ?= python3
CONFIG  := signoff/rssi.toml
SIMRUNS := build/signoff/rssi.sim.sweep/spec/sweep
CORNER  ?= tt

LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))

.PHONY: setup build sweep test blocks crossings layout plots clean

# ---- set-up -------------------------------------------------------------------
setup: build/.setup

build/.setup: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@command -v patch >/dev/null || { apt-get update && apt-get install -y patch; }
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

build: setup build/spice/corners.lib

build/spice/corners.lib: scripts/gen_corners.py
	$(PYTHON) scripts/gen_corners.py $@

# ---- main job: RSSI sweep at one corner ---------------------------------------
sweep: build
	signoff sim $(CONFIG) sweep --corner $(CORNER)
	$(PYTHON) scripts/plot_sweep.py $(SIMRUNS)/$(CORNER) --png build/plots/rssi_sweep_$(CORNER).png \
		--title "RSSI sweep, schematic, $(CORNER)"

# ---- tests: measurements, then sign-off of every configuration ----------------
test: build
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml|*crossings.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# ---- block testbenches, outside CI -------------------------------------------
blocks: build
	@mkdir -p build/blocks
	@for deck in benches/blocks/*.sp; do \
		echo "== $$deck"; ngspice -b $$deck > build/blocks/$$(basename $$deck .sp).log 2>&1 || exit 1; \
		grep -E '^[a-z_0-9]+ = ' build/blocks/$$(basename $$deck .sp).log; \
	done

# ---- drawn chain ---------------------------------------------------------------
# The chain is always redrawn, because it takes seconds and a patched copy must never
# keep an old GDS.
layout:
	$(LAYOUT_PYTHON) layout/rssi_chain.py build/gds/rssi_chain.gds

# ---- committed plots ---------------------------------------------------------
plots: sweep layout
	cp build/plots/rssi_sweep_tt.png doc/plots/rssi_sweep_tt.png
	$(PYTHON) scripts/plot_layout.py build/gds/rssi_chain.gds --png doc/plots/rssi_chain_layout.png \
		--title "rssi_chain, drawn"

clean:
	rm -rf build spec
