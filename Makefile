SIGNOFF ?= signoff
CONFIG := signoff/dolvik.toml
TT_BENCHES := vcg ifbw loop noise edges startup

.PHONY: run test unit signoff gmid crossings noise-inject clean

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

# OTA noise gain with the LO running against the noise bench's estimate (about 7 minutes at tt)
CORNER ?= tt
noise-inject:
	python3 benches/block/inject_copy.py build/inject
	$(SIGNOFF) sim design/injection/injection.toml noise noise_inject -j 1 --corner $(CORNER) --out build/inject/run
	python3 benches/post/noise_compare.py build/inject/run $(CORNER)

clean:
	rm -rf build
