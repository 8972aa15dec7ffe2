PLOT_DIR := build/plots
PLOT_CORES ?= 3
PLOT_INPUTS := $(RTL_VVP) $(LAYOUT_GDS) $(wildcard circuits/*.spice) signoff/wta8.toml signoff/wta8.limits.toml
PLOT_SCRIPTS := scripts/plots.py benches/measure.py

# Debian's matplotlib is built for the system python, which need not be the python3 on PATH
PLOT_PYTHON = $(shell python3 -c "import matplotlib" 2>/dev/null && echo python3 || echo /usr/bin/python3)

CORNERS := tt,ss,ff,fs_hot_low,ff_cold
LISTS_RUN := signoff sim $(CONFIG) lists --corner ss --samples 0
LEVELS_RUN := signoff sim $(CONFIG) levels --corner $(CORNERS) --samples 0
OFFSET_SAMPLES := 30
OFFSET_RUN := signoff sim $(CONFIG) offset --corner tt --samples $(OFFSET_SAMPLES)
WINNER_RUN := signoff sim $(CONFIG) winner --corner tt --samples 0
NEAR_LOSER_RUN := signoff sim $(CONFIG) near_loser --corner $(CORNERS) --samples 0

# the yield record is made by make yield; its caption must say what it simulates
YIELD_CSV := build/yield/ss/lists.csv
YIELD_RUN ?= make yield
YIELD_SOURCE ?= real-number model, its parameters fitted to the extracted core

PLOTS := doc/lists_ss.png doc/levels_corners.png doc/offset_samples.png doc/winner_step_tt.png \
	doc/near_loser_corners.png

.PHONY: plots plots-yield plot-deps
plots: $(PLOTS)

plots-yield: doc/yield_margins_ss.png

plot-deps:
	@$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || { \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib; }
	@$(PLOT_PYTHON) -c "import matplotlib"

# the date file is written only after the run succeeds
$(PLOT_DIR)/%.date:
	@mkdir -p $(PLOT_DIR)
	@rm -f $@
	$(RUN) -j $(PLOT_CORES) --out $(PLOT_DIR)/$* > $(PLOT_DIR)/$*.log 2>&1 || { tail -n 20 $(PLOT_DIR)/$*.log; exit 1; }
	@tail -n 3 $(PLOT_DIR)/$*.log
	@date | tee -a $(PLOT_DIR)/$*.log
	date '+%-d %B %Y' > $@

$(PLOT_DIR)/lists_ss.date: RUN = $(LISTS_RUN)
$(PLOT_DIR)/lists_ss.date: $(PLOT_INPUTS) benches/lists.sp benches/measure.py
$(PLOT_DIR)/levels.date: RUN = $(LEVELS_RUN)
$(PLOT_DIR)/levels.date: $(PLOT_INPUTS) benches/levels.sp benches/measure.py
$(PLOT_DIR)/offset_tt.date: RUN = $(OFFSET_RUN)
$(PLOT_DIR)/offset_tt.date: $(PLOT_INPUTS) benches/offset.sp benches/core_start.inc
$(PLOT_DIR)/winner_tt.date: RUN = $(WINNER_RUN)
$(PLOT_DIR)/winner_tt.date: $(PLOT_INPUTS) benches/winner.sp benches/winner_step.py benches/core_start.inc
$(PLOT_DIR)/near_loser.date: RUN = $(NEAR_LOSER_RUN)
$(PLOT_DIR)/near_loser.date: $(PLOT_INPUTS) benches/near_loser.sp benches/core_start.inc

doc/lists_ss.png: $(PLOT_DIR)/lists_ss.date $(PLOT_SCRIPTS) | plot-deps
	$(PLOT_PYTHON) scripts/plots.py lists $(PLOT_DIR)/lists_ss $@ --corner ss \
		--run "$(LISTS_RUN)" --date "$$(cat $<)"

doc/levels_corners.png: $(PLOT_DIR)/levels.date $(PLOT_SCRIPTS) | plot-deps
	$(PLOT_PYTHON) scripts/plots.py levels $(PLOT_DIR)/levels $@ --corners $(CORNERS) \
		--run "$(LEVELS_RUN)" --date "$$(cat $<)"

doc/offset_samples.png: $(PLOT_DIR)/offset_tt.date $(PLOT_SCRIPTS) | plot-deps
	$(PLOT_PYTHON) scripts/plots.py offset $(PLOT_DIR)/offset_tt $@ --corner tt --samples $(OFFSET_SAMPLES) \
		--run "$(OFFSET_RUN)" --date "$$(cat $<)"

doc/winner_step_tt.png: $(PLOT_DIR)/winner_tt.date $(PLOT_SCRIPTS) benches/winner_step.py | plot-deps
	$(PLOT_PYTHON) scripts/plots.py winner $(PLOT_DIR)/winner_tt $@ --corner tt \
		--run "$(WINNER_RUN)" --date "$$(cat $<)"

doc/near_loser_corners.png: $(PLOT_DIR)/near_loser.date $(PLOT_SCRIPTS) | plot-deps
	$(PLOT_PYTHON) scripts/plots.py near_loser $(PLOT_DIR)/near_loser $@ --corners $(CORNERS) \
		--run "$(NEAR_LOSER_RUN)" --date "$$(cat $<)"

doc/yield_margins_ss.png: $(YIELD_CSV) $(PLOT_SCRIPTS) | plot-deps
	@test -n "$(YIELD_SOURCE)" || { echo "plots-yield: set YIELD_SOURCE to what the record simulates"; exit 1; }
	$(PLOT_PYTHON) scripts/plots.py yield $< $@ --corner ss --source "$(YIELD_SOURCE)" \
		--run "$(YIELD_RUN)" --date "$$(date -r $< '+%-d %B %Y')"
