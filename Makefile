# NOVIF

CONFIG := signoff/novif.toml
CORES ?= $(shell nproc)
CORNER ?= tt
SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := ss_cold
SIGNOFF_CORNER_ff := ff_hot
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: deps typ corners mc trim opamp plots gds core test unit signoff clean

# Python packages that the measurements and their tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# whole filter at typical: f0, Q, peak gain and the 5 MHz tone
typ: deps
	signoff sim $(CONFIG) ac tone --corner tt -j $(CORES) --out build/typ

# the same, with the trim search, at the three locked corners
corners: deps
	signoff sim $(CONFIG) ac tone trim --corner tt,ss_cold,ff_hot -j $(CORES) --out build/corners

# 30 fixed-seed mismatch samples at typical
mc: deps
	signoff sim $(CONFIG) ac --corner tt --samples 30 -j $(CORES) --out build/mc

# trim search at one corner: make trim CORNER=tt|ss|ff
trim: deps
	@test -n "$(SIGNOFF_CORNER_$(CORNER))" || { echo "CORNER must be tt, ss or ff"; exit 2; }
	signoff sim $(CONFIG) trim --corner $(SIGNOFF_CORNER_$(CORNER)) -j $(CORES) --out build/trim-$(CORNER)

# op-amp open loop in its in-circuit load at the three corners: A0, unity-gain frequency, margin, current
opamp: deps
	signoff sim $(CONFIG) opamp --corner tt,ss_cold,ff_hot -j $(CORES) --out build/opamp

# PNG plots in doc/ from the trim and stability benches at the three corners (needs matplotlib)
plots: deps
	signoff sim $(CONFIG) trim stb --corner tt,ss_cold,ff_hot -j $(CORES) --out build/plots
	$(PYTHON) doc/plot.py build/plots

# drawn loop and op-amp under build/gds and the picture in doc/, with the klayout module of PYTHON_EXE
gds:
	$(PYTHON_EXE) layout/novif_loop.py build/gds doc/novif_loop.png

# the drawn loop and its sign-off: DRC, LVS, extraction and Q on the extracted loop
core: deps gds
	signoff run signoff/novif_loop.toml -j $(CORES)

test: unit signoff

unit: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the loop's needs its GDS
signoff: deps gds
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(CORES); \
	done

clean:
	rm -rf build
