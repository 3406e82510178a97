PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 2
KIT_JOBS ?= $(shell nproc)
# drawn blocks, each with the configuration whose report gives its area
BLOCKS := ota_sky130:ota_sky130 ota_contacted_sky130:primitives_sky130 ota_smallest_sky130:primitives_sky130 \
	ota_u7_sky130:primitives_sky130 ota_sg13g2:ota_sg13g2 ota_contacted_sg13g2:primitives_sg13g2 \
	ota_smallest_sg13g2:primitives_sg13g2 ota_u9_sg13g2:primitives_sg13g2

# the SG13G2 back end reads the kit's rule files when it is imported
export PDK_ROOT ?= /opt/pdk

.PHONY: all check test kit-checks signoff area draw clean

all: build/.built

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

build/.built: $(VENV)/.installed $(shell find tiles -name '*.py' -o -name 'sizes_*.toml')
	$(PY) -m tiles.build --out build
	$(PY) -m tiles.ota.netlist --out build
	$(PY) -m tiles.ota.layout --out build
	touch $@

check: test kit-checks signoff area

test: build/.built
	$(PY) -m pytest -q
	$(PY) -m tiles.checks.run --build build
	@for pair in $(BLOCKS); do \
		block=$${pair%%:*}; \
		$(PY) -m tiles.checks.counts --gds build/gds/$$block.gds --manifest build/gds/$$block.counts.json || exit 1; \
	done

# the SG13G2 checks with the kit's own KLayout decks, and our LU.b and wide-line space measurement
kit-checks: build/.built
	$(PY) -m tiles.checks.kit_lvs --build build --jobs $(KIT_JOBS)
	$(PY) -m tiles.checks.pcell_lvs --build build --jobs $(KIT_JOBS)
	$(PY) -m tiles.checks.ihp_rules --build build

# every configuration runs whole; the target fails when any run fails
signoff: build/.built
	@printf '%s\n' $(CONFIGS) | xargs -P $(JOBS) -I{} sh -c \
		'signoff run {} > build/$$(basename {} .toml).signoff.txt 2>&1; status=$$?; \
		 cat build/$$(basename {} .toml).signoff.txt; exit $$status'

# our bounding box of each block against the area that its last sign-off run reports
area:
	@for pair in $(BLOCKS); do \
		block=$${pair%%:*}; config=$${pair##*:}; \
		$(PY) -m tiles.checks.area --gds build/gds/$$block.gds --report build/signoff/$$config/report.json \
			--cell $$block || exit 1; \
	done

# a random draw judged by signoff, a score and not a gate: make draw SEED=1 COUNT=20 FAMILY=mos (KIT=sky130)
draw: $(VENV)/.installed
	$(PY) -m tiles.draw --family '$(FAMILY)' --seed '$(SEED)' --count '$(COUNT)' $(if $(KIT),--kit '$(KIT)')

clean:
	rm -rf build
