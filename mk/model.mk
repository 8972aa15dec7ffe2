RECORD_OFFSET := build/record/offset

.PHONY: model-record

# about 20 minutes on 4 cores: the offset bench's 30 samples at tt, then the model at five corners
model-record: rtl layout
	rm -rf $(RECORD_OFFSET)
	signoff sim $(CONFIG) offset --corner tt --out $(RECORD_OFFSET)
	python3 scripts/model_record.py $(RECORD_OFFSET)/spec/values.csv
