# yucca-phase: build, one bench at one corner, tests, sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/yucca_phase.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= zac
PDK_ROOT ?= /opt/pdk
CORNER ?= tt
LOGIC := build/logic/yucca_ctrl.sp
# the drawn differentiator core (set before `build`, whose prerequisites are expanded where they are read)
LAYOUT := build/layout/yucca_diff.gds
# nodesets from the design's own settled state (benches/state, written by make nodesets), one file for each instance
# of the emulator or its core in the AC decks
NODESET_EMU := xdut xfwd xrev xbal xfin
NODESET_CORE := xport xint xres xsrv
NODESET := $(foreach i,$(NODESET_EMU) $(NODESET_CORE),build/nodeset/$(i).inc)
STATES := benches/state/schematic.txt benches/state/extracted.txt
# the state with ACQ high, for sstab's copy, which runs in acquisition too
ACQ_STATES := benches/state/acquisition-schematic.txt benches/state/acquisition-extracted.txt

.PHONY: all build impedance servo servo-inband sim test signoff pending check clean crossings layout layout-png contribution \
  nodesets

all: build

build: $(LOGIC) $(LAYOUT) $(NODESET)

# the extracted state last: where a node has both, its figure is the one that the sign-off's runs start from
$(NODESET) &: $(STATES) $(ACQ_STATES) python/yucca/nodeset.py
	PYTHONPATH=python $(PYTHON) -m yucca.nodeset expand --out build/nodeset $(addprefix --emulator ,$(NODESET_EMU)) \
	  $(addprefix --core ,$(NODESET_CORE)) --acquired xsrv $(addprefix --acquisition ,$(ACQ_STATES)) $(STATES)

$(LOGIC): rtl/yucca_ctrl.sv python/logic_netlist.py benches/cosim/yucca_ctrl_cosim.v
	TMPDIR=/tmp $(PYTHON) python/logic_netlist.py rtl/yucca_ctrl.sv $@

# the differentiator core drawn with the kit's PCells (signoff/yucca_diff.toml reads the GDS), and its picture
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(LAYOUT)

$(LAYOUT): layout/yucca_diff.py spice/yucca_ota.sp spice/yucca_diff.sp
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/yucca_diff.py $@

layout-png: $(LAYOUT)
	$(KLAYOUT_PYTHON) layout/yucca_diff_png.py $(LAYOUT) doc/yucca_diff_layout.png

# the main job: the emulator's impedance at typical, the zac deck run by ngspice with the kit's settings, one thread;
# it prints |Z| and phase against frequency and fails only if the run does; the rows are judged by `make check`
RUN := build/impedance
impedance: $(NODESET)
	rm -rf $(RUN) && mkdir -p $(RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUN)/.spiceinit
	echo "set num_threads=1" >> $(RUN)/.spiceinit
	cd $(RUN) && PDK=ihp-sg13g2 ngspice -b ../../benches/zac.sp > run.log 2>&1 || { tail -n 20 run.log; exit 1; }
	PYTHONPATH=python $(PYTHON) -m yucca.impedance $(RUN)

# outside CI: the DC servo's block bench at one corner (benches/servo.toml, not a sign-off configuration)
servo:
	$(SIGNOFF) sim benches/servo.toml servo --corner $(CORNER) --schematic -j 1 --out build/servo/$(CORNER)

# one bench at one corner while designing: make sim BENCH=thd CORNER=slow
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# outside CI: each block's shortest benches once at every crossing of benches/crossings.toml; the table, misses
# included, goes to doc/crossings.md with the command that made it
CROSSINGS := ss_hot,ff_lowv_hot,ff_cold,ss_cold_rc_bcs,ff_hot_rc_wcs,tt_rc_bcs,tt_rc_wcs
CROSSING_BENCHES := zac float blocks stab thd
crossings: build
	rm -rf build/crossings
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 \
	  --out build/crossings > build/crossings.log 2>&1; \
	status=$$?; { echo "# Crossings"; echo; \
	  echo "Made by \`make crossings\` on $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD): \`$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0\`, schematic unless the table says otherwise. signoff sim exited $$status (1: a row missed somewhere). Generated file: rerun the command to renew it."; \
	  echo; echo "## Figures"; echo; echo '```'; grep -E '^[a-z]+ [a-z_]+(:| alpha)' build/crossings.log; echo '```'; \
	  echo; echo "## Rows"; echo; cat build/crossings/spec/table.md; } > doc/crossings.md
	@tail -n 3 build/crossings.log

# outside CI: one line of the mismatch contribution table, zac's 30 samples at slow on the schematic with mismatch on
# the cells of GROUP alone (the kit's mm_ok=0 on every other device, in copies of the netlists), and their spread
GROUP ?= yucca_port
space := $(subst ,, )
GROUP_DIR := build/contribution/$(subst $(space),+,$(strip $(GROUP)))
# the DC servo's in-band cost: zac's phase at 10 kHz with and without the servo (its instance taken out of a copy
# of the netlists), nominal devices, every corner and ALPHA code, schematic; outside CI, about 18 runs of a minute
INBAND_DIR := build/servo-inband
servo-inband: build
	rm -rf $(INBAND_DIR)
	PYTHONPATH=python $(PYTHON) -m yucca.inband copies --out $(INBAND_DIR)/spice spice/*.sp
	-$(SIGNOFF) sim $(CONFIG) zac --corner tt,slow,fast --samples 0 --at alpha=0.3,0.5,0.7 --schematic -j 4 \
	  --out $(INBAND_DIR)/with > $(INBAND_DIR)/with.log 2>&1
	-$(SIGNOFF) sim $(CONFIG) zac --corner tt,slow,fast --samples 0 --at alpha=0.3,0.5,0.7 --schematic -j 4 \
	  -D netlists=$(INBAND_DIR)/spice --out $(INBAND_DIR)/without > $(INBAND_DIR)/without.log 2>&1
	PYTHONPATH=python $(PYTHON) -m yucca.inband table $(INBAND_DIR)/with/spec/zac $(INBAND_DIR)/without/spec/zac \
	  | tee $(INBAND_DIR)/table.txt

contribution: build
	rm -rf $(GROUP_DIR)
	PYTHONPATH=python $(PYTHON) -m yucca.contribution copies --keep $(GROUP) --out $(GROUP_DIR)/spice spice/*.sp
	-$(SIGNOFF) sim $(CONFIG) zac --corner slow --samples 30 --schematic -j 4 -D netlists=$(GROUP_DIR)/spice \
	  --out $(GROUP_DIR)/run > $(GROUP_DIR)/sim.log 2>&1
	PYTHONPATH=python $(PYTHON) -m yucca.contribution spread $(GROUP_DIR)/run/spec/zac | tee $(GROUP_DIR)/spread.txt

# outside CI, after a change of the design: the settled on-state again (zac's operating point at every corner and
# ALPHA code, nominal devices, extracted and schematic), written to benches/state for the nodesets
NODESET_DIR := build/nodeset-runs
nodesets: build
	rm -rf $(NODESET_DIR)
	for netlist in extracted schematic; do \
	  flag=$$( [ $$netlist = schematic ] && echo --schematic ); \
	  $(SIGNOFF) sim $(CONFIG) zac --corner tt,slow,fast --samples 0 --at alpha=0.3,0.5,0.7 -j 8 $$flag \
	    --out $(NODESET_DIR)/$$netlist > $(NODESET_DIR).$$netlist.log 2>&1; \
	  PYTHONPATH=python $(PYTHON) -m yucca.nodeset solve $(NODESET_DIR)/$$netlist/spec/zac --netlist $$netlist -j 8 \
	    > $(NODESET_DIR)/$$netlist.txt || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) zac --corner tt,slow,fast --samples 0 --at alpha=0.3,0.5,0.7 --at acq=1 -j 8 $$flag \
	    --out $(NODESET_DIR)/acquisition-$$netlist > $(NODESET_DIR).acquisition-$$netlist.log 2>&1; \
	  PYTHONPATH=python $(PYTHON) -m yucca.nodeset solve $(NODESET_DIR)/acquisition-$$netlist/spec/zac --acquisition \
	    --netlist $$netlist -j 8 > $(NODESET_DIR)/acquisition-$$netlist.txt || exit 1; \
	  cp $(NODESET_DIR)/$$netlist.txt $(NODESET_DIR)/acquisition-$$netlist.txt benches/state/; \
	done

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff: build
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the README's test command: tests, sign-off of every configuration, then the pending list, printed
# whatever the sign-off's verdict
check: build test impedance
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
