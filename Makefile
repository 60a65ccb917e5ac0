# khotile make targets

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC ?= magic
PYTHON ?= /usr/bin/python3
KLAYOUT_PYTHON ?= python3
JOBS ?= 2
PARASITICS ?= c
CELLS = kt_pair_n kt_mirror_n kt_mirror_p kt_pair_iso kt_leaf_pair kt_leaf_core kt_leaf_tail kt_leaf_corep kt_leaf_mirp kt_leaf_mirn kt_leaf_switch kt_caparray kt_rstring_core kt_rstring_div kt_rstring_lead kt_mirror_casc_p kt_mirror_casc_n kt_leaf_pswitch kt_leaf_hold kt_leaf_bcp kt_leaf_startp kt_leaf_bcn ota_unit bias vcm_ref logic park bpf_biquad
CONFIGS = signoff/khotile.toml signoff/bpf_biquad.toml

export PDK_ROOT ?= /opt/pdk

.PHONY: all layout check pictures test figures-before sizing devices mismatch unit-figures merged top-wiring cells-extracted signoff clean

all: layout signoff

# One Magic session per cell: in a shared session, a cell written after
# another that places the same rppd leaf lost that leaf's pSD in its GDS
layout:
	@mkdir -p build/layout
	@rm -f build/layout/manifest.json build/layout/manifest.d/*.json
	@rm -f build/layout/magic.log $(foreach cell,$(CELLS),build/layout/$(cell).gds)
	@for cell in $(CELLS); do \
		CELLS="$$cell" $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl >> build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }; \
	done
	@grep -E "^layout:" build/layout/magic.log
	@for cell in $(CELLS); do test -s build/layout/$$cell.gds || { echo "layout: no GDS for $$cell"; exit 1; }; done
	@out=$$($(KLAYOUT_PYTHON) layout/extblock.py $(foreach cell,$(CELLS),build/layout/$(cell).gds)) || { echo "$$out"; exit 1; }; \
		echo "$$out" | grep -v ": 0 top cell" || true

check: layout
	@status=0; for cell in $(CELLS); do \
		$(KLAYOUT_PYTHON) checks/layout_check.py build/layout/$$cell.gds build/layout/manifest.json --only $$cell || status=1; \
	done; exit $$status

pictures: layout
	$(KLAYOUT_PYTHON) scripts/render.py build/layout/ota_unit.gds doc/ota_unit.png --width 2400
	$(KLAYOUT_PYTHON) scripts/render.py build/layout/bpf_biquad.gds doc/bpf_biquad.png --width 1200
	@for cell in bias vcm_ref logic park; do \
		$(KLAYOUT_PYTHON) scripts/render.py build/layout/$$cell.gds doc/$$cell.png --width 1600 || exit 1; \
	done

test:
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q -p no:cacheprovider $(PYTEST_FLAGS) tests/sizing tests/benches tests/scripts
	$(KLAYOUT_PYTHON) -m pytest -q -p no:cacheprovider tests/checks

figures-before:
	$(PYTHON) tests/benches/figures_before.py

sizing:
	$(PYTHON) -m sizing

devices:
	$(PYTHON) sizing/characterise.py

mismatch:
	$(PYTHON) sizing/characterise.py --mismatch-only

# figures of the extracted OTA unit and array for the sizing
unit-figures: layout
	$(PYTHON) scripts/unit_figures.py -j $(JOBS)

# the block's capacitance extraction with its parallel fingers merged,
# which the benches simulate
merged: layout
	@rm -rf build/merged
	signoff extract signoff/bpf_biquad_raw.toml bpf_biquad --to build/merged/raw
	$(PYTHON) scripts/merge_fingers.py build/merged/raw/bpf_biquad.spice build/merged/bpf_biquad.spice

# wiring of the top's routes on bp and lp for the sizing
top-wiring: merged
	@rm -rf build/top_wiring
	signoff extract signoff/bpf_biquad.toml ota_unit park --to build/top_wiring
	$(PYTHON) scripts/net_wiring.py build/merged/raw/bpf_biquad.spice \
		--cell ota_unit=build/top_wiring/ota_unit.spice --cell park=build/top_wiring/park.spice \
		--csv sizing/data/top_wiring.csv

# ac bench of the block on its extracted cells
cells-extracted: layout
	$(PYTHON) scripts/cells_extracted.py -j $(JOBS) --parasitics $(PARASITICS)

signoff: layout merged
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
