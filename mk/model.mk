.PHONY: model-record yield

# about 20 minutes on 4 cores once the offset bench's 30 samples at tt have run for the plots
model-record: rtl layout $(PLOT_DIR)/offset_tt.date
	python3 scripts/model_record.py $(PLOT_DIR)/offset_tt/spec/values.csv

# about 20 minutes a corner on 3 cores
yield: rtl layout
	python3 scripts/yield_record.py
