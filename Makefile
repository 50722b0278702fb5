# NOVIF

CONFIG := signoff/novif.toml
CORES ?= $(shell nproc)
CORNER ?= tt
# the five locked corners; ss and ff stand for ss_cold and ff_hot
CORNERS := tt,ss_cold,ff_hot,ss_hot,ff_cold
SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := ss_cold
SIGNOFF_CORNER_ff := ff_hot
SIGNOFF_CORNER_ss_cold := ss_cold
SIGNOFF_CORNER_ff_hot := ff_hot
SIGNOFF_CORNER_ss_hot := ss_hot
SIGNOFF_CORNER_ff_cold := ff_cold
CORNER_NAMES := tt, ss_cold (ss), ff_hot (ff), ss_hot or ff_cold
TYPICAL_CODE := $(shell sed -n 's/^\.param code=//p' benches/typical.inc)
ALL_CODES := $(shell seq -s , 0 63)
# signoff sim exits with 1 when a row is not met or not measured. On the whole extraction the locked rows that
# name a block inside the IP are never measured (signoff/pending), so a design run accepts 1 only when its
# row table, signoff's own verdicts, shows every other row met and every twin on the whole IP met
sim_done = status=$$?; test $$status -le 1 || exit $$status; test -f $(1)/spec/table.md || exit 1; \
	awk -F'|' 'NR > 2 { verdict = $$9; gsub(/^ +| +$$/, "", verdict); if (verdict ~ /^met/) next; \
		if (verdict ~ /^not measured/ && $$2 !~ /on the extraction of the whole IP/) next; \
		print "not met:" $$2 "(" verdict ")"; missed = 1 } END { exit missed }' $(1)/spec/table.md
PYTHON ?= python3
PYTHON_EXE ?= python3
comma := ,

.PHONY: deps typ corners trim opamp plots gds antenna trim-cell trim-check wireload wireload-check picture extract core test unit signoff clean mc codes tone800 ramp startup codestep crossings drift supplies vcm model-osdi model plotdeps datasheet signoff-novif signoff-schematic record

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

# whole filter at typical, without mismatch: f0, Q, peak gain, the 5 MHz tone's gain and THD
typ: deps gds model-osdi
	signoff sim $(CONFIG) ac tone --corner tt --samples 0 -j $(CORES) --out build/typ; $(call sim_done,build/typ)

# the same, with the trim search, at the five locked corners
corners: deps gds model-osdi
	signoff sim $(CONFIG) ac tone trim --corner $(CORNERS) --samples 0 -j $(CORES) --out build/corners; $(call sim_done,build/corners)

# trim search at one corner: make trim CORNER=tt|ss_cold|ff_hot|ss_hot|ff_cold
trim: deps gds model-osdi
	@test -n "$(SIGNOFF_CORNER_$(CORNER))" || { echo "CORNER must be $(CORNER_NAMES)"; exit 2; }
	signoff sim $(CONFIG) trim --corner $(SIGNOFF_CORNER_$(CORNER)) -j $(CORES) --out build/trim-$(CORNER); $(call sim_done,build/trim-$(CORNER))

# op-amp open loop in its in-circuit load at the five corners: A0, unity-gain frequency, margin, current
opamp: deps model-osdi
	signoff sim $(CONFIG) opamp --corner $(CORNERS) -j $(CORES) --out build/opamp

# PNG plots in doc/ from the trim, wake and stability benches at the five corners
plots: plotdeps gds model-osdi
	signoff sim $(CONFIG) trim stb wake --corner $(CORNERS) -j $(CORES) --out build/plots; $(call sim_done,build/plots)
	$(PYTHON) doc/plot.py build/plots

# model against the extracted transistor filter at the five corners: op-amp fit, summing-node capacitance, Q
model: deps gds model-osdi
	signoff sim $(CONFIG) model --corner $(CORNERS) -j $(CORES) --out build/model/run; $(call sim_done,build/model/run)

# datasheet and its plots from the filter's last sign-off run and the schematic's, each run first when there is none
datasheet: plotdeps $(if $(wildcard build/signoff/novif/report.json),,signoff-novif) \
		$(if $(wildcard build/signoff/novif_schematic/report.json),,signoff-schematic)
	$(PYTHON) doc/plot.py build/signoff/novif
	$(PYTHON) -m novif.datasheet build/signoff/novif doc/datasheet.md

# the filter's sign-off run alone; an unmet row (exit 1) still leaves every figure for the datasheet
signoff-novif: deps gds model-osdi
	signoff run $(CONFIG) -j $(CORES); test $$? -le 1

# the sign-off run on the whole IP's schematic alone, whose Q at typical the datasheet gives
signoff-schematic: deps
	signoff run signoff/novif_schematic.toml -j $(CORES); test $$? -le 1

# drawn blocks under build/gds, each from its own script with the klayout module of PYTHON_EXE, then the
# whole IP: novif_open with its loop breaks as pins, and novif with its LEF under build/lef
GDS := build/gds/novif_loop.gds
GDS_BLOCKS := $(foreach block,novif_opamp novif_loop novif_bias novif_vref novif_buf,build/gds/$(block).gds)
BLOCK_SCRIPTS := $(foreach block,novif_opamp novif_loop novif_bias novif_vref novif_buf,layout/$(block).py) layout/sky130.py
GDS_TOP := build/gds/novif_open.gds build/gds/novif.gds
LEF := build/lef/novif.lef

gds: $(GDS_BLOCKS) $(GDS_TOP) $(LEF)

build/gds/novif_open.gds: layout/novif_open.py $(BLOCK_SCRIPTS) $(wildcard cells/*.spice)
	$(PYTHON_EXE) layout/novif_open.py build/gds

build/gds/novif.gds $(LEF) &: layout/novif.py layout/novif_open.py $(BLOCK_SCRIPTS) $(wildcard cells/*.spice)
	$(PYTHON_EXE) layout/novif.py build/gds build/lef

$(GDS): layout/novif_loop.py layout/novif_opamp.py layout/sky130.py cells/novif_loop.spice cells/novif_opamp.spice cells/novif_trim.spice
	$(PYTHON_EXE) layout/novif_loop.py build/gds

build/gds/%.gds: layout/%.py layout/sky130.py cells/%.spice
	$(PYTHON_EXE) $< build/gds

# the layout pictures of the README and the datasheet: the loop and the whole IP
build/gds/novif_loop.png: $(GDS)
	$(PYTHON_EXE) -m novif.picture $< $@

build/gds/novif.png: build/gds/novif.gds
	$(PYTHON_EXE) -m novif.picture $< $@

picture: build/gds/novif_loop.png build/gds/novif.png
	cp build/gds/novif_loop.png doc/novif_loop.png
	cp build/gds/novif.png doc/novif.png

# Magic's antenna check of every drawn block and of the whole IP, with its logs under build/antenna
antenna: gds
	$(PYTHON) -m novif.antenna $(GDS_BLOCKS) build/gds/novif.gds

# the generated trim cell, written again by its generator; trim-check fails when the committed one differs
trim-cell:
	$(PYTHON) cells/novif_trim.py

trim-check:
	@mkdir -p build
	$(PYTHON) cells/novif_trim.py build/novif_trim.spice
	diff -u cells/novif_trim.spice build/novif_trim.spice

# the drawn loop's wiring on the schematic's nets, which schematic simulations include, written again from the
# loop's extraction; wireload-check fails when the committed netlist differs from what the layout gives
WIRELOAD := benches/wireload.inc

wireload: gds
	signoff extract signoff/novif_loop.toml novif_loop
	$(PYTHON) -m novif.wireload build/extracted/novif_loop.spice $(WIRELOAD)

wireload-check: gds
	signoff extract signoff/novif_loop.toml novif_loop
	$(PYTHON) -m novif.wireload build/extracted/novif_loop.spice build/wireload.inc
	diff -u $(WIRELOAD) build/wireload.inc

# each drawn block extracted to build/extracted/{block}.spice, the netlists that the benches simulate
extract: gds
	signoff extract signoff/novif_loop.toml novif_loop
	signoff extract signoff/novif_loop.toml novif_buf
	signoff extract signoff/novif_bias.toml novif_bias
	signoff extract signoff/novif_vref.toml novif_vref
	signoff extract signoff/novif.toml novif_open
	signoff extract signoff/novif_top.toml novif

# the drawn loop and its sign-off: DRC, LVS, extraction and Q on the extracted loop
core: deps gds
	signoff run signoff/novif_loop.toml -j $(CORES)

test: unit trim-check wireload-check antenna signoff

unit: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole. The filter's runs beside the others, whose longest is the
# whole IP's wake-up at five corners, and each prints its log when it ends.
signoff: deps gds model-osdi
	@mkdir -p build/logs; status=0; \
	signoff run signoff/novif.toml -j $(CORES) > build/logs/signoff-novif.log 2>&1 & filter=$$!; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | grep -v '^signoff/novif\.toml$$'); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(CORES) || status=1; \
	done; \
	wait $$filter || status=1; \
	echo "signoff run signoff/novif.toml"; cat build/logs/signoff-novif.log; \
	exit $$status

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

# 30 fixed-seed mismatch samples after trim: make mc CORNER=tt|ss_cold|ff_hot|ss_hot|ff_cold
mc: deps gds model-osdi
	@test -n "$(SIGNOFF_CORNER_$(CORNER))" || { echo "CORNER must be $(CORNER_NAMES)"; exit 2; }
	$(call record,mc-$(CORNER),$(CONFIG) trim --corner $(SIGNOFF_CORNER_$(CORNER)) --samples 30,mc,doc/records/mc_$(SIGNOFF_CORNER_$(CORNER)).rst)

# Q at every code at tt, the typical code and both ends of the trim range among them
codes: deps gds model-osdi
	$(call record,codes,$(CONFIG) ac --corner tt --samples 0 --at code=$(ALL_CODES),codes,doc/records/codes.rst)

# 5 MHz tone at 800 mVpp output: THD and the trim plates' voltage range
tone800: deps gds model-osdi
	$(call record,tone800,records/novif.toml tone800 --corner tt,tone800,doc/records/tone800.rst)

# whole filter from supply ramps of 1 us and 100 us with en high, at the five corners
ramp: deps gds model-osdi
	$(call record,ramp,records/novif.toml ramp --corner $(CORNERS) --at ramp=1u$(comma)100u,ramp,doc/records/ramp.rst)

# start-up after a 0 V ramp over 30 mismatch samples at ss_cold
startup: deps model-osdi
	$(call record,startup,$(CONFIG) startup --corner ss_cold --samples 30,startup,doc/records/startup.rst)

# the range bit turned on while the filter runs
codestep: deps gds model-osdi
	$(call record,codestep,records/novif.toml codestep --corner tt,codestep,doc/records/codestep.rst)

# shortest benches of each block at the four crossing corners
crossings: deps gds model-osdi
	$(call record,crossings,crossings/novif.toml opamp startup bank stb trim wake --samples 0 --corner ff_hot_low$(comma)ss_low_hot$(comma)ff_high_cold$(comma)fs_high_cold,crossings,doc/crossings.rst)

# f0 at the typical code over temperature and supply at tt
drift: deps gds model-osdi
	$(call record,drift,$(CONFIG) ac --corner tt --samples 0 --at temp=-40$(comma)27$(comma)85 --at vdd=1.62$(comma)1.8$(comma)1.98,drift,doc/records/drift.rst)

# Q at tt at the typical code on the whole extraction, with vcm held by the reference against vcm ideal
vcm: deps gds model-osdi
	$(call record,vcm,records/novif.toml ac ac_vcm_ideal --corner tt --samples 0,vcm,doc/records/vcm.rst)

# each op-amp's and the follower's supply at rest at tt, on the whole IP extracted with wire resistance
supplies: deps gds
	$(call record,supplies,records/novif_open_rc.toml supplies --corner tt,supplies,doc/records/supplies.rst)

# pole Q against the op-amps' unity-gain frequency from the model at tt, with two transistor anchors
record: plotdeps gds model-osdi
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/gbw/model; $(call sim_done,build/gbw/model)
	signoff sim records/novif.toml ringdown conventional --corner tt --samples 0 -j $(CORES) --out build/gbw/anchors
	$(PYTHON) -m novif.gbw_record build/gbw/model/spec/model/tt/model.json doc \
		--anchor novif "ringdown.sp, extracted loop" build/gbw/anchors/spec/ringdown/tt/post.log \
		--anchor conventional "conventional.sp, schematic cells" build/gbw/anchors/spec/conventional/tt/post.log
