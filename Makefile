# NOVIF

CONFIG := signoff/novif.toml
CORES ?= $(shell nproc)
CORNER ?= tt
SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := ss_cold
SIGNOFF_CORNER_ff := ff_hot
PYTHON ?= python3
PYTHON_EXE ?= python3
comma := ,

.PHONY: deps typ corners trim opamp plots gds core test unit signoff clean mc codes tone800 ramp startup codestep crossings model-osdi model plotdeps datasheet signoff-novif record

# Python packages that the measurements and their tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# plotting, for the plots, the datasheet and the long record only
plotdeps: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

# Verilog-A biquad, compiled for ngspice's OSDI
MODEL_OSDI := build/model/novif_biquad.osdi

model-osdi: $(MODEL_OSDI)

$(MODEL_OSDI): model/novif_biquad.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# whole filter at typical: f0, Q, peak gain and the 5 MHz tone
typ: deps
	signoff sim $(CONFIG) ac tone --corner tt -j $(CORES) --out build/typ

# the same, with the trim search, at the three locked corners
corners: deps
	signoff sim $(CONFIG) ac tone trim --corner tt,ss_cold,ff_hot -j $(CORES) --out build/corners

# trim search at one corner: make trim CORNER=tt|ss|ff
trim: deps
	@test -n "$(SIGNOFF_CORNER_$(CORNER))" || { echo "CORNER must be tt, ss or ff"; exit 2; }
	signoff sim $(CONFIG) trim --corner $(SIGNOFF_CORNER_$(CORNER)) -j $(CORES) --out build/trim-$(CORNER)

# op-amp open loop in its in-circuit load at the three corners: A0, unity-gain frequency, margin, current
opamp: deps
	signoff sim $(CONFIG) opamp --corner tt,ss_cold,ff_hot -j $(CORES) --out build/opamp

# PNG plots in doc/ from the trim, wake and stability benches at the three corners
plots: plotdeps model-osdi
	signoff sim $(CONFIG) trim stb wake --corner tt,ss_cold,ff_hot -j $(CORES) --out build/plots
	$(PYTHON) doc/plot.py build/plots

# model against the extracted transistor filter at the three corners: op-amp fit, summing-node capacitance, Q
model: deps gds model-osdi
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j $(CORES) --out build/model/run

# datasheet and its plots from the filter's last sign-off run, which runs first when there is none
datasheet: plotdeps $(if $(wildcard build/signoff/novif/report.json),,signoff-novif)
	$(PYTHON) doc/plot.py build/signoff/novif
	$(PYTHON) -m novif.datasheet build/signoff/novif doc/datasheet.md

# the filter's sign-off run alone; an unmet row (exit 1) still leaves every figure for the datasheet
signoff-novif: deps gds model-osdi
	signoff run $(CONFIG) -j $(CORES); test $$? -le 1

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
signoff: deps gds model-osdi
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(CORES); \
	done

clean:
	rm -rf build

# Records outside CI
# Each runs signoff sim, keeps its log under build/records and writes a committed record under doc/
# that names the run. Every deck of the run is then rerun in plain ngspice, whose model checks signoff
# turns off. Missed rows and rejected decks (exit status 1) are recorded; a run that cannot finish fails.
define record
	@mkdir -p build/records doc/records
	@echo "signoff sim $(2)"
	@$(PYTHON) -m novif.record --stamp > build/records/$(1).commit
	@signoff sim $(2) -j $(CORES) --out build/records/$(1) > build/records/$(1).log 2>&1; status=$$?; \
		cat build/records/$(1).log; test $$status -le 1
	@$(PYTHON) -m novif.modelcheck build/records/$(1) $(CORES) > build/records/$(1).plain 2>&1; status=$$?; \
		tail -1 build/records/$(1).plain; test $$status -le 1
	$(PYTHON) -m novif.record $(3) build/records/$(1).log "signoff sim $(2)" build/records/$(1).plain build/records/$(1).commit > $(4)
	@echo "wrote $(4)"
endef

# 30 fixed-seed mismatch samples after trim: make mc CORNER=tt|ss|ff
mc: deps
	@test -n "$(SIGNOFF_CORNER_$(CORNER))" || { echo "CORNER must be tt, ss or ff"; exit 2; }
	$(call record,mc-$(CORNER),$(CONFIG) trim --corner $(SIGNOFF_CORNER_$(CORNER)) --samples 30,mc,doc/records/mc_$(SIGNOFF_CORNER_$(CORNER)).rst)

# Q at both ends of the trim range and at the typical code, at tt
codes: deps
	$(call record,codes,$(CONFIG) ac --corner tt --samples 0 --at code=0$(comma)12$(comma)31,codes,doc/records/codes.rst)

# 5 MHz tone at 800 mVpp output: THD and the trim plates' voltage range
tone800: deps
	$(call record,tone800,records/novif.toml tone800 --corner tt,tone800,doc/records/tone800.rst)

# whole filter from supply ramps of 1 us and 100 us with en high, at the three corners
ramp: deps
	$(call record,ramp,records/novif.toml ramp --corner tt$(comma)ss_cold$(comma)ff_hot --at ramp=1u$(comma)100u,ramp,doc/records/ramp.rst)

# start-up after a 0 V ramp over 30 mismatch samples at ss_cold
startup: deps
	$(call record,startup,$(CONFIG) startup --corner ss_cold --samples 30,startup,doc/records/startup.rst)

# bit 4 turned on while the filter runs
codestep: deps
	$(call record,codestep,records/novif.toml codestep --corner tt,codestep,doc/records/codestep.rst)

# shortest benches of each block at the five crossing corners
crossings: deps
	$(call record,crossings,crossings/novif.toml opamp startup bank stb trim wake --samples 0 --corner ff_hot_low$(comma)ss_low_hot$(comma)ff_high_cold$(comma)ss_hot$(comma)ff_cold,crossings,doc/crossings.rst)

# pole Q against the op-amps' unity-gain frequency from the model at tt, with two transistor anchors
record: plotdeps gds model-osdi
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/gbw/model
	signoff sim records/novif.toml ringdown conventional --corner tt --samples 0 -j $(CORES) --out build/gbw/anchors
	$(PYTHON) -m novif.gbw_record build/gbw/model/spec/model/tt/model.json doc \
		--anchor novif "ringdown.sp, extracted loop" build/gbw/anchors/spec/ringdown/tt/post.log \
		--anchor conventional "conventional.sp, schematic cells" build/gbw/anchors/spec/conventional/tt/post.log
