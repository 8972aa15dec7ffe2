PLOT_DIR := build/plots
PLOT_CORES ?= 1
PLOT_INPUTS := $(RTL_VVP) $(LAYOUT_GDS) $(wildcard circuits/*.spice) signoff/wta8.toml signoff/wta8.limits.toml

# Debian's matplotlib is built for the system python, which need not be the python3 on PATH
PLOT_PYTHON = $(shell python3 -c "import matplotlib" 2>/dev/null && echo python3 || echo /usr/bin/python3)

LISTS_RUN := signoff sim $(CONFIG) lists --corner ss --samples 0
LEVELS_CORNERS := tt,ss,ff,fs_hot_low,ff_cold
LEVELS_RUN := signoff sim $(CONFIG) levels --corner $(LEVELS_CORNERS) --samples 0
OFFSET_SAMPLES := 30
OFFSET_RUN := signoff sim $(CONFIG) offset --corner tt --samples $(OFFSET_SAMPLES)

PLOTS := doc/lists_ss.png doc/levels_corners.png doc/offset_samples.png

.PHONY: plots plot-deps
plots: $(PLOTS)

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

doc/lists_ss.png: $(PLOT_DIR)/lists_ss.date scripts/plots.py | plot-deps
	$(PLOT_PYTHON) scripts/plots.py lists $(PLOT_DIR)/lists_ss $@ --corner ss \
		--run "$(LISTS_RUN)" --date "$$(cat $<)"

doc/levels_corners.png: $(PLOT_DIR)/levels.date scripts/plots.py | plot-deps
	$(PLOT_PYTHON) scripts/plots.py levels $(PLOT_DIR)/levels $@ --corners $(LEVELS_CORNERS) \
		--run "$(LEVELS_RUN)" --date "$$(cat $<)"

doc/offset_samples.png: $(PLOT_DIR)/offset_tt.date scripts/plots.py | plot-deps
	$(PLOT_PYTHON) scripts/plots.py offset $(PLOT_DIR)/offset_tt $@ --corner tt --samples $(OFFSET_SAMPLES) \
		--run "$(OFFSET_RUN)" --date "$$(cat $<)"
