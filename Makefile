CELLS := input_receiver limiting_amp output_driver mod_dac bias_dac reference
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := mod_dac output_driver
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3

.PHONY: all netlists layouts pictures unit signoff test channel feedforward blocks linearity prbs15 datasheet clean

all: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS) $(MERGED)

# xschem exits 1 with no netlist when several start at once without these, and comments out its top .subckt
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $@

unit:
	$(PYTHON) -m pytest -q tests

# one KLayout script a drawn block, with the kit's PCells
build/gds/%.gds: layout/%.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<

# capacitance extraction, then one device for each group of parallel fingers
build/merged/%.spice: build/gds/%.gds build/xschem/%.spice signoff/%.toml matchtrim/extraction.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m matchtrim.extraction build/extracted/$*.spice $@

# layout pictures in doc/
pictures: $(LAYOUTS)
	@for cell in $(DRAWN); do \
		KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py -rd gds=build/gds/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

signoff: netlists layouts
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run $$config || exit 1; \
	done

test: netlists unit signoff

channel: netlists layouts
	signoff sim signoff/laser_driver.toml channel --corner tt

# channel figures at tt against the feed-forward capacitance, extracted
feedforward: netlists layouts
	$(PYTHON) benches/feedforward_sweep.py

# each block's shortest bench, by hand, at the typical corner
blocks: netlists
	@mkdir -p build/blocks
	@for deck in benches/blocks/*.spice; do \
		name=$$(basename $$deck .spice); \
		mkdir -p build/blocks/$$name; \
		cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/$$name/; \
		sed -e 's#\.\./\.\./build/xschem/#$(CURDIR)/build/xschem/#' -e 's#\.\./vcsel\.spice#$(CURDIR)/benches/vcsel.spice#' $$deck > build/blocks/$$name/deck.spice; \
		(cd build/blocks/$$name && PDK=ihp-sg13g2 ngspice -b deck.spice > run.log 2>&1) || { echo "$$name failed"; exit 1; }; \
		grep -E '^[a-z][a-z_0-9]* = [-0-9]' build/blocks/$$name/run.log | sed "s/^/$$name: /"; \
	done

# DNL and INL of both DACs at every code and corner, DC. The configuration lies outside signoff/*.toml, so neither
# CI nor the signoff target runs it
linearity: netlists layouts
	$(PYTHON) -m matchtrim.linearity signoff/extra/linearity.toml doc/records/linearity.csv

# the Verilog-A model, fitted at each corner by the model bench, on the whole PRBS15, outside CI
prbs15: netlists layouts
	$(PYTHON) -m matchtrim.model --record doc/records/prbs15.csv

# datasheet plots and characteristics table in doc/, from the last sign-off run
datasheet:
	$(PYTHON) -m matchtrim.datasheet build/signoff/laser_driver

clean:
	rm -rf build
