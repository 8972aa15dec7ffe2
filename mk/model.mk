.PHONY: model-record

# about 20 minutes on 4 cores: the offset bench's 30 samples, then the model at five corners
model-record: rtl layout
	python3 scripts/model_record.py
