SIGNOFF ?= signoff
CONFIG := signoff/dolvik.toml
TT_BENCHES := vcg ifbw loop noise startup

.PHONY: run test unit signoff gmid crossings records clean

run:
	@for bench in $(TT_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

test: unit signoff

unit:
	python3 tests/run_unit.py

signoff:
	$(SIGNOFF) run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

gmid:
	python3 design/gmid/sweep.py

crossings:
	python3 design/crossings/run.py

records:
	python3 design/records/crf.py

clean:
	rm -rf build
