# pulskip build and checks

BUILD := build
PYTHON ?= python3

RTL := rtl/pulskip_ctrl.sv rtl/pulskip_ctrl_cosim.sv
CONTROLLER := $(BUILD)/rtl/pulskip_ctrl.vvp

.PHONY: all rtl layout picture test signoff frame bench clean

all: rtl

rtl: $(CONTROLLER)

$(CONTROLLER): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s pulskip_ctrl_cosim $(RTL)

# Drawn core: the kit's Magic generators placed by layout/sar_core.tcl
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(BUILD)/layout/sar_core.gds

layout: $(LAYOUT)

$(LAYOUT): layout/sar_core.tcl layout/dac_devices.tcl layout/comparator_devices.tcl
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sar_core.tcl < /dev/null > magic.log 2>&1
	test -s $@

# Picture of the drawn core for the README; doc/sar_core.png is committed and made by this target
PYTHON_EXE ?= python3
picture: $(LAYOUT)
	$(PYTHON_EXE) layout/picture.py $(LAYOUT) doc/sar_core.png

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run signoff/pulskip.toml
	signoff run signoff/sar_core.toml

# Crossing corners that the sign-off leaves out, run by hand (doc/corners.rst); check never runs them
CROSSINGS := ff_hot_low,ss_cold_typ,ss_cold_bcs,ff_hot_wcs,ff_cold,ss_hot_high
CROSSING_BENCHES := termination preamp_step preamp_loop cds comparator ratio
.PHONY: crossings
crossings: layout
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 --out $(BUILD)/crossings

# One frame at the typical corner; prints the code
frame: rtl layout
	signoff sim signoff/pulskip.toml frame --corner tt

# One bench at one corner while designing, as in: make bench BENCH=ratio CORNER=ss_cold
CORNER ?= tt
bench: rtl layout
	signoff sim signoff/pulskip.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf $(BUILD)

# The project's test command: measurement tests, then the whole sign-off of each configuration, then the open items
.PHONY: check pending
check: rtl layout
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	signoff run signoff/pulskip.toml
	signoff run signoff/sar_core.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
