# ----------------------------------------------------------------------------
# Makefile   Doura build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  := build/venv/bin/python
SIGNOFF := signoff
CONFIG  := signoff/doura.toml
B       ?= vco
C       ?= tt
BENCHES := loop model vco prescaler dtc divider slow offset_mc

.PHONY: all venv rtl test pytest signoff bench benches wireload loop loop-behavioural \
        behavioural lock corners plots crossings margins supply flow convergence clean

# ----------------------------------------------------------------- build
all: venv rtl

venv: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

rtl: build/rtl/loop_ctrl.vvp

build/rtl/loop_ctrl.vvp: benches/loop_ctrl.sv rtl/doura_ctrl.sv rtl/doura_dcc.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

behavioural: venv
	bash benches/behavioural/build.sh build/behavioural

# ----------------------------------------------------------------- check
test: all
	$(MAKE) --no-print-directory pytest
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	  echo "---- signoff/pending"; cat signoff/pending; exit $$status

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------- benches
bench: all
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(C)

benches: all
	for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench || exit 1; done

# Doubled wire loads stand in for layout. Every bench with a row runs at every
# corner with cwire = 0.3 fF; signoff sim exits non-zero when a row misses
# there. margins then sets its figures beside those of a signoff run (NOMINAL).
CORES   ?= $(shell nproc)
WIRE    := build/wireload

wireload: all
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --at cwire=0.3e-15 -j $(CORES) --out $(WIRE)

# Each block's shortest bench once at the corner crossings, outside CI
CROSSINGS := ss_cold,ff_hot_low,ff_rc_high,ss_rc_low
SHORT     := model vco prescaler dtc divider dutycheck slow cp pfd bbpd

crossings: all
	$(SIGNOFF) sim benches/crossings.toml $(SHORT) --corner $(CROSSINGS) -j $(CORES) --out build/crossings

NOMINAL ?= build/signoff/doura/spec/values.csv

margins:
	$(PYTHON) doc/margins.py $(NOMINAL) $(WIRE)/spec/values.csv

loop: all
	$(PYTHON) benches/loop.py --corner $(C) --out build/loop/$(C)

loop-behavioural: all behavioural
	$(PYTHON) benches/loop.py --corner $(C) --behavioural all --out build/loop/behavioural-$(C)

# Cold start at 25.6 from the committed tt corner file, which the model
# bench wrote with --write
lock: all
	$(PYTHON) benches/model_bench.py --params model/corners/tt.json --cases 25.6 --out build/model/lock_tt
	$(PYTHON) doc/plots.py --only lock_cold --cold build/model/lock_tt

# 10 mV supply steps in lock at 25.6 from the committed corner files
supply: all
	$(PYTHON) benches/model_bench.py --supply model/corners/tt.json model/corners/ss.json \
	  model/corners/ff.json --out build/model/supply
	$(PYTHON) doc/plots.py --only supply --supply build/model/supply

# The committed corner files of the model, with their noise fields
corners: all
	for corner in tt ss ff; do \
	  $(PYTHON) benches/model_bench.py --corner $$corner --out build/model/$$corner \
	    --write model/corners/$$corner.json || exit 1; done

# Every timing figure the model takes from a transient, rerun once at tt at
# half the step, with Gear-2 and at reltol 1e-4, and the ring's pin currents
# against transients, then the loop bench's first 0.1 us at tt at the bench's
# step, half of it and Gear-2; outside CI, into build/convergence
convergence: all
	$(PYTHON) benches/convergence.py --jobs 2 --out build/convergence
	$(PYTHON) benches/loop_convergence.py --out build/convergence/loop

# The logic through the kit's stock OpenROAD flow into build/flow, then its
# slack at both corners, routing violations, power, area and cells
flow: all
	$(PYTHON) benches/flow_bench.py

# The datasheet's plots from run folders that must exist: the vco bench at each
# corner (signoff sim $(CONFIG) vco --corner C --out build/docs/vco_C), the loop
# bench at tt (signoff sim $(CONFIG) loop --corner tt --out build/loop_ci_tt),
# the model bench at tt (build/model/tt, as make corners writes it), make lock,
# make supply and make flow. A missing folder stops it with an error.
plots: all
	$(PYTHON) doc/plots.py
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} doc/layout_png.py build/flow/run/results/asap7/doura_ctrl/base/6_final.gds \
	  doc/logic_layout.png

clean:
	rm -rf build
