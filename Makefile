SIGNOFF ?= signoff
CONFIG := signoff/dolvik.toml
TT_BENCHES := vcg ifbw loop noise edges startup codestep model model_blocks logic flow
PYTHON ?= python3
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech

.PHONY: run run-check cost test unit signoff docs docs-check gmid layout extracted drc lvs crossings records attempts noise-inject plots logic flow flow-picture model model-records curves twotone ifresp offset-trace clean

JOBS ?= $(shell nproc)

# the benches side by side at tt; each prints its figures as it ends, then the table of rows. The rows
# that move a corner (`at`) are left out of this run's copy of the configuration.
# The configuration lies outside the output folder, which signoff keeps to files of its own.
run: build/layout/tia.gds build/extracted/tia_merged.spice build/cosim/dolvik_seq.vvp
	$(PYTHON) design/typical/config.py $(CONFIG) build/run_config/typical.toml
	@echo "make run: $(TT_BENCHES) at tt, side by side on $(JOBS) cores"
	$(SIGNOFF) sim build/run_config/typical.toml $(TT_BENCHES) --corner tt -j $(JOBS) --out build/run || test $$? -eq 1
	@cat build/run/spec/table.md

test: unit drc lvs signoff docs-check run-check

# the README's first command, walked on the logic bench alone
run-check:
	$(MAKE) run TT_BENCHES=logic JOBS=1

# the wall time of every run of the last `signoff run` into the README's CI section (design/cost/table.py)
cost:
	$(PYTHON) design/cost/table.py build/signoff/dolvik README.md

unit:
	python3 tests/run_unit.py

signoff: build/layout/tia.gds build/extracted/tia_merged.spice build/cosim/dolvik_seq.vvp
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/tia.toml
	@echo "== signoff/pending"
	@cat signoff/pending

# the README's and the datasheet's tables of figures from the last sign-off run (design/datasheet/tables.py);
# docs-check fails with a diff where the committed tables differ from it
docs:
	$(PYTHON) design/datasheet/tables.py build/signoff/dolvik

docs-check:
	$(PYTHON) design/datasheet/tables.py --check build/signoff/dolvik

gmid:
	python3 design/gmid/sweep.py

crossings: build/cosim/dolvik_seq.vvp
	python3 design/crossings/run.py

records: build/cosim/dolvik_seq.vvp
	python3 design/records/crf.py

# design attempts at unmet rows, each a patch run on a copy (docs/records/attempts/; about 45 minutes)
attempts: build/layout/tia.gds build/extracted/tia_merged.spice build/cosim/dolvik_seq.vvp
	python3 design/attempts/run.py

# datasheet plots from the last `make test` (docs/plots/)
plots:
	$(PYTHON) design/datasheet/plots.py build/signoff/dolvik docs/plots

# TEST-MODE SEQUENCER IN THE BRANCH BENCHES
# the Icarus image that the vcg and mismatch decks run inside ngspice through d_cosim
# (benches/harness/testmode.sp); the sequencer's own bench and flow are separate targets
build/cosim/dolvik_seq.vvp: rtl/dolvik_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/dolvik_seq.sv

# LAYOUT
layout:
	$(PYTHON) layout/tia.py

build/layout/tia.gds: layout/tia.py
	$(PYTHON) layout/tia.py --no-picture

build/layout/tia.cdl: layout/cdl.py cells/tia.sp cells/ota.sp cells/cmfb.sp
	$(PYTHON) layout/cdl.py tia $@

# Magic's extraction with the fingers of each transistor merged, for the branch benches
extracted: build/extracted/tia_merged.spice

build/extracted/tia_merged.spice: build/layout/tia.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/tia.toml tia
	$(PYTHON) layout/merge_fingers.py build/extracted/tia.spice $@

# the kit's deck on one thread, density aside (a block, not a finished tile)
drc: build/layout/tia.gds
	rm -rf build/drc && mkdir -p build/drc
	$(PYTHON) $(KLAYOUT_TECH)/drc/run_drc.py --path=build/layout/tia.gds --topcell=tia --run_dir=build/drc \
	  --mp=1 --density_thr=1 --no_density > build/drc/run.log 2>&1 || { tail -20 build/drc/run.log; exit 1; }
	$(PYTHON) layout/drc_count.py build/drc

lvs: build/layout/tia.gds build/layout/tia.cdl
	rm -rf build/lvs && mkdir -p build/lvs
	$(PYTHON) $(KLAYOUT_TECH)/lvs/run_lvs.py --layout=build/layout/tia.gds --netlist=build/layout/tia.cdl \
	  --topcell=tia --run_dir=build/lvs > build/lvs/run.log 2>&1 || { tail -20 build/lvs/run.log; exit 1; }
	@grep -q "Netlists match" build/lvs/run.log || { grep -E "Outcome|ERROR" build/lvs/run.log; echo "LVS: netlists do not match"; exit 1; }
	@echo "LVS: netlists match"

# OTA noise gain with the LO running against the noise bench's estimate (about 7 minutes at tt)
CORNER ?= tt
noise-inject:
	python3 benches/block/inject_copy.py build/inject
	$(SIGNOFF) sim design/injection/injection.toml noise noise_inject -j 1 --corner $(CORNER) --out build/inject/run
	python3 benches/post/noise_compare.py build/inject/run $(CORNER)

# TEST-MODE SEQUENCER
# the Icarus testbench and reset test, then the stock OpenROAD flow (build/flow)
logic:
	$(PYTHON) tb/logic.py

flow:
	$(PYTHON) flow/run.py

# the flow, then its picture of the routed block into docs/seq_layout.png
flow-picture:
	$(PYTHON) flow/run.py --picture

# MODEL
# the baseband Verilog-A model; the model bench compiles it too when the source is newer
model: build/model/dolvik_bb.osdi

build/model/dolvik_bb.osdi: model/dolvik_bb.va
	mkdir -p build/model
	openvaf model/dolvik_bb.va -o $@

# code-11 gain against VDD and temperature at tt, and the mismatch spread, for the datasheet (about 20 CPU minutes)
curves: build/layout/tia.gds build/extracted/tia_merged.spice build/cosim/dolvik_seq.vvp
	$(PYTHON) design/curves/run.py

# IM3 against tone level and the output spectrum on the model at tt, after the model bench (about 4 minutes)
model-records: build/model/dolvik_bb.osdi build/extracted/tia_merged.spice
	python3 design/records/model.py

# a transistor two-tone run in code 00 at tt beside the model's IM3, into docs/records/twotone.md (one
# 2 us branch transient, about 20 CPU minutes, and the model bench)
twotone: build/model/dolvik_bb.osdi build/extracted/tia_merged.spice
	python3 design/records/twotone.py

# the VCG against the IF in RF mode beside the parked .ac, codes 00 and 11 at tt and slow_cold, into
# docs/records/ifresp.md and docs/plots/if_response_rf.png (twenty branch transients, IFRESP_JOBS at once)
IFRESP_JOBS ?= 3
ifresp: build/extracted/tia_merged.spice
	JOBS=$(IFRESP_JOBS) python3 design/records/ifresp.py

# the IF offset with the LO running traced sample by sample over the mismatch bench's ten fixed-seed samples at
# tt (design/offset/): the .op runs, thirty code-11 branch transients, the long
# run and the mend attempt's transient of samples 1 and 2, and the attempt's noise, OFFSET_JOBS at a time (about
# two and a half hours on two loaded cores), into docs/records/offset-trace.md
OFFSET_JOBS ?= 2
OFFSET_OPS := offset_op offset_op_loop offset_op_pair offset_op_loads offset_op_stage2 offset_op_sources offset_op_cmfb \
  offset_op_loads2
offset-trace: build/extracted/tia_merged.spice
	$(SIGNOFF) sim design/offset/offset.toml $(OFFSET_OPS) --corner tt --samples 10 --out build/offset/ops -j $(OFFSET_JOBS)
	$(SIGNOFF) sim design/offset/offset.toml offset_base offset_vos offset_held --corner tt --samples 10 \
	  --out build/offset/running -j $(OFFSET_JOBS)
	$(SIGNOFF) sim design/offset/offset.toml offset_long offset_base_loads2 --corner tt --samples 2 \
	  --out build/offset/extra -j $(OFFSET_JOBS)
	$(SIGNOFF) sim design/offset/offset.toml offset_noise_loads2 --corner tt --out build/offset/noise -j 1
	$(PYTHON) design/offset/trace.py build/offset docs/records/offset-trace.md

clean:
	rm -rf build
