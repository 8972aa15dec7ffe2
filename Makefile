CONFIG := signoff/wta8.toml
LISTS_LOG := build/signoff/wta8.sim.lists/spec/lists/tt/post.log

include mk/rtl.mk
include mk/layout.mk
include mk/plots.mk
include mk/model.mk
include mk/flow.mk

.DEFAULT_GOAL := all

.PHONY: all lists netlists check-netlists unit test crossings arrays-alone clean

all: lists

lists: rtl layout
	signoff sim $(CONFIG) lists --corner tt
	@grep -E '^ *(strobe|[0-9]+ +[0-9.]+ +[0-9]+ |list |listed )' $(LISTS_LOG)

netlists:
	python3 scripts/netlists.py

check-netlists:
	python3 scripts/netlists.py --check

unit:
	python3 tests/run_unit.py

test: rtl layout check-netlists unit
	signoff run signoff/wta_array.toml
	signoff run signoff/replica_sources.toml
	signoff run $(CONFIG)

crossings: rtl layout
	python3 scripts/crossings.py

arrays-alone: check-netlists
	signoff sim $(CONFIG) arrays_alone --corner tt,ss

clean:
	rm -rf build
