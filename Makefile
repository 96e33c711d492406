# Recolo
PYTHON ?= python3
CONFIG = signoff/recolo.toml

.PHONY: all setup lock whole wires crossings crossings_sg13g2 datasheet test signoff layout pictures top_check clean

all: lock

setup:
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest

# typical lock run, with its plot
lock: setup
	RECOLO_PLOT=$(CURDIR)/doc/lock_tt.png signoff sim $(CONFIG) loop --corner tt

# whole transistor loop at one corner (CORNER=tt, ss or ff), about an hour, outside the sign-off's time limit
CORNER ?= tt
whole: setup
	RECOLO_CORNER=$(CORNER) $(PYTHON) benches/loop.py --form whole --folder build/whole/$(CORNER)

# every transistor row at 0.15 and 0.30 fF of wire load, outside CI (about 80 minutes on 8 cores)
wires: setup
	$(PYTHON) benches/wire_loads.py

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: setup
	$(PYTHON) benches/crossings.py

# the SG13G2 corrector at the crossings its corners leave out, outside CI
crossings_sg13g2: setup
	$(PYTHON) benches/crossings.py --kit sg13g2 --jobs 3

# datasheet tables and duty plot from a signoff output folder: make datasheet RUN=DIR NAME="CI run of commit abc1234"
# (and SG13G2_RUN=DIR SG13G2_NAME="..." for the corrector on both kits, with
# SG13G2_SCHEMATIC_RUN=DIR SG13G2_SCHEMATIC_NAME="..." to set its schematics beside its extraction)
datasheet: setup
	$(PYTHON) benches/datasheet.py --run "$(RUN)" --name "$(NAME)" \
		$(if $(SG13G2_RUN),--sg13g2-run "$(SG13G2_RUN)" --sg13g2-name "$(SG13G2_NAME)") \
		$(if $(SG13G2_SCHEMATIC_RUN)$(SG13G2_SCHEMATIC_NAME),--sg13g2-schematic-run "$(SG13G2_SCHEMATIC_RUN)" \
			--sg13g2-schematic-name "$(SG13G2_SCHEMATIC_NAME)")

# the SG13G2 corrector's leaves, then the top that places them, into build/layout/
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LEAF_SCRIPTS = $(filter-out layout/sg13g2/kit.py layout/sg13g2/dcc_top.py layout/sg13g2/pictures.py,$(wildcard layout/sg13g2/*.py))
layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	@for script in $(LEAF_SCRIPTS) $(wildcard layout/sg13g2/dcc_top.py); do \
		$(KLAYOUT_PYTHON) $$script || exit 1; \
	done

# a PNG of each drawn block, from build/layout/, into doc/
pictures: layout
	$(KLAYOUT_PYTHON) layout/sg13g2/pictures.py

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	signoff run $(CONFIG)

clean:
	rm -rf build

# dcc_top's own DRC and LVS (outside CI: signoff lists the leaves alone), from a configuration in build/
top_check: layout
	mkdir -p build/top_check
	for leaf in dcc_input dcc_chain outbuf dcc_pump dcc_filter dcc_ota dcc_bias; do cat spice/sg13g2/$$leaf.sp; done > build/top_check/dcc_top.sp
	grep -v '^Cw' spice/sg13g2/dcc_top.sp >> build/top_check/dcc_top.sp
	printf '%s\n' 'include = "signoff/dcc_sg13g2.limits.toml"' '[library]' 'cells = ["dcc_top"]' '[[cell]]' \
		'name = "dcc_top"' 'schematic = "build/top_check/dcc_top.sp"' 'layout = "build/layout/dcc_top.gds"' > build/top_check/dcc_top.toml
	signoff run build/top_check/dcc_top.toml --only drc,lvs
