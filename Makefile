# =============================================================================
# Makefile   set-up, main sweep, tests and long runs
# =============================================================================
PYTHON  ?= python3
CONFIG  := signoff/rssi.toml
SIMRUNS := build/signoff/rssi.sim.sweep/spec/sweep
CORNER  ?= tt

LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))

.PHONY: setup build sweep test blocks crossings dip noisy-draws supply-drop frequency layout \
        extract results \
        plots clean

# ---- set-up -------------------------------------------------------------------
setup: build/.setup

build/.setup: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@command -v patch >/dev/null || { apt-get update && apt-get install -y patch; }
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

build: setup

# ---- main job: RSSI sweep at one corner ---------------------------------------
sweep: build extract
	signoff sim $(CONFIG) sweep --corner $(CORNER)
	$(PYTHON) scripts/plot_sweep.py $(SIMRUNS)/$(CORNER) --png build/plots/rssi_sweep_$(CORNER).png \
		--title "RSSI sweep, extracted, $(CORNER)"

# ---- tests: measurements, then sign-off of every configuration ----------------
test: build extract
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml|*crossings.toml|*supply_rc.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# ---- block testbenches and crossings, outside CI -------------------------------
BLOCKS            := gain_ac gain_noise stage_tran lna_ac load_ac bias_dc bias_startup \
                     rect_law rect_out_dc rect_mc rect_freq
CROSSING_BENCHES  := gain_ac lna_ac rect_out_dc rect_law load_ac bias_dc loop
CROSSING_CORNERS  := ff_hot_lorc,ss_cold_lorc,ff_cold_hirc

blocks: build
	signoff sim $(CONFIG) $(BLOCKS) --corner $(CORNER) -j 2 --out build/blocks

crossings: build
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		-j 2 --out build/crossings

# 300 mV supply dip at -60 dBm, recorded once
dip: build
	signoff sim $(CONFIG) dip --corner ss_cold_hirc,ff_cold_lorc -j 2 --out build/dip

# scatter of the sweep's paired noisy readings over six draws, at tt
noisy-draws: build extract
	signoff sim $(CONFIG) noisy_draws --corner tt --out build/noisy_draws
	@mkdir -p doc/results
	$(PYTHON) scripts/figures_csv.py build/noisy_draws/spec/noisy_draws/tt/post.log \
		--run "make noisy-draws (extracted chain, tt)" > build/noisy_draws.csv
	mv build/noisy_draws.csv doc/results/noisy_draws.csv

# supply drop at tt on the chain extracted with its wire resistance, which takes
# about six minutes to extract
supply-drop: build layout
	signoff sim signoff/supply_rc.toml supply_drop --corner tt --out build/supply_drop
	@mkdir -p doc/results
	$(PYTHON) scripts/figures_csv.py build/supply_drop/spec/supply_drop/tt/post.log \
		--run "make supply-drop (chain extracted with wire resistance, tt)" > build/supply_drop.csv
	mv build/supply_drop.csv doc/results/supply_drop.csv

# RSSI at 8 and 12 MHz against 10 MHz, at tt. NETLIST=schematic runs the chain
# schematic instead of the drawn chain.
NETLIST        ?= extracted
FREQUENCY_OUT  ?= build/frequency
FREQUENCY_VIEW := $(if $(filter schematic,$(NETLIST)),--schematic)

frequency: build $(if $(FREQUENCY_VIEW),,extract)
	signoff sim $(CONFIG) sweep_freq --corner tt $(FREQUENCY_VIEW) --out $(FREQUENCY_OUT)
	@mkdir -p doc/results
	$(PYTHON) scripts/figures_csv.py $(FREQUENCY_OUT)/spec/sweep_freq/tt/post.log \
		--run "make frequency NETLIST=$(NETLIST) ($(NETLIST) chain, tt)" > build/rssi_frequency.csv
	mv build/rssi_frequency.csv doc/results/rssi_frequency.csv

# ---- drawn chain ---------------------------------------------------------------
# The chain is always redrawn, because it takes seconds and a patched copy must never
# keep an old GDS.
layout:
	$(LAYOUT_PYTHON) layout/rssi_chain.py build/gds/rssi_chain.gds

# Magic's extraction with its parallel units merged into m instances, so that the
# chain testbenches run on the extracted chain at the schematic's speed
extract: layout
	signoff extract signoff/rssi_chain.toml rssi_chain
	$(PYTHON) scripts/reduce_extracted.py build/extracted/rssi_chain.spice \
		build/extracted/rssi_chain_reduced.spice

# ---- results tables, outside CI -------------------------------------------------
CORNERS   := tt,ss_hot_lorc,ss_hot_hirc,ss_cold_hirc,ff_cold_lorc
CHAIN     := sweep ac noise idd ringdown startup loop

results: build extract
	signoff sim $(CONFIG) $(CHAIN) --corner $(CORNERS) --schematic --out build/results/schematic
	signoff sim $(CONFIG) offset --corner tt --samples 30 --schematic --out build/results/schematic_offset
	signoff sim $(CONFIG) $(CHAIN) --corner $(CORNERS) --out build/results/extracted
	signoff sim $(CONFIG) offset --corner tt --samples 30 --out build/results/extracted_offset
	cat build/results/schematic*/spec/values.csv > build/results/schematic.csv
	cat build/results/extracted*/spec/values.csv > build/results/extracted.csv
	$(PYTHON) scripts/results_table.py build/results/schematic.csv build/results/extracted.csv

# ---- committed plots ---------------------------------------------------------
plots: sweep layout
	cp build/plots/rssi_sweep_tt.png doc/plots/rssi_sweep_tt.png
	$(PYTHON) scripts/plot_layout.py build/gds/rssi_chain.gds --png doc/plots/rssi_chain_layout.png \
		--title "rssi_chain, drawn"

clean:
	rm -rf build spec
