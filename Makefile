# pulskip build and checks

BUILD := build
PYTHON ?= python3

RTL := rtl/pulskip_ctrl.sv rtl/pulskip_ctrl_cosim.sv
CONTROLLER := $(BUILD)/rtl/pulskip_ctrl.vvp

.PHONY: all rtl layout test signoff frame bench clean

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

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run signoff/pulskip.toml
	signoff run signoff/sar_core.toml

# One frame at the typical corner; prints the code
frame: rtl
	signoff sim signoff/pulskip.toml frame --corner tt

# One bench at one corner while designing, as in: make bench BENCH=ratio CORNER=ss_cold
CORNER ?= tt
bench: rtl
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
