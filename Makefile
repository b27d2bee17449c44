# yucca-phase: build, one bench at one corner, tests, sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/yucca_phase.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= zac
CORNER ?= tt
LOGIC := build/logic/yucca_ctrl.sp

.PHONY: all build impedance sim test signoff pending check clean layout layout-png

all: build

build: $(LOGIC)

$(LOGIC): rtl/yucca_ctrl.sv python/logic_netlist.py benches/cosim/yucca_ctrl_cosim.v
	TMPDIR=/tmp $(PYTHON) python/logic_netlist.py rtl/yucca_ctrl.sv $@

# the differentiator core drawn with the kit's PCells (signoff/yucca_diff.toml reads the GDS), and its picture
LAYOUT := build/layout/yucca_diff.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(LAYOUT)

$(LAYOUT): layout/yucca_diff.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/yucca_diff.py $@

layout-png: $(LAYOUT)
	$(KLAYOUT_PYTHON) layout/yucca_diff_png.py $(LAYOUT) layout/yucca_diff.png

# the main job: the emulator's impedance at typical
impedance: build
	$(SIGNOFF) sim $(CONFIG) zac --corner tt

# one bench at one corner while designing: make sim BENCH=thd CORNER=slow
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff: build
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the README's test command: tests, sign-off of every configuration, then the pending list, printed
# whatever the sign-off's verdict
check: build test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
