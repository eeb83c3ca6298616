# ----------------------------------------------------------------------------
# Makefile   Doura build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  := build/venv/bin/python
SIGNOFF := signoff
CONFIG  := signoff/doura.toml
B       ?= vco
C       ?= tt
BENCHES := vco prescaler dtc loop

.PHONY: all venv rtl test pytest signoff bench benches wireload loop loop-behavioural \
        behavioural lock plots clean

# ----------------------------------------------------------------- build
all: venv rtl

venv: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

rtl: build/rtl/loop_ctrl.vvp

build/rtl/loop_ctrl.vvp: benches/loop_ctrl.sv rtl/doura_ctrl.sv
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

# Doubled wire loads stand in for layout
wireload: all
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --at cwire=0.3e-15 || exit 1; done

loop: all
	$(PYTHON) benches/loop.py --corner $(C) --out build/loop/$(C)

loop-behavioural: all behavioural
	$(PYTHON) benches/loop.py --corner $(C) --behavioural all --out build/loop/behavioural-$(C)

lock:
	@echo "make lock: the loop model and its cold start are not built yet (signoff/pending)"; exit 1

plots: all
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
