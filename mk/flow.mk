.PHONY: flow
flow:
	scripts/flow.sh
	python3 benches/flow_report.py build/flow
