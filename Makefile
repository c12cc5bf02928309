CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
IVERILOG ?= iverilog

# simulations at a time: the cores, at most four. a start-up run took 190 cpu seconds at a load
# of two and 288 at a load of eleven, so a full machine spends much of its time on contention
JOBS ?= $(shell cores=$$(nproc); echo $$(( cores < 4 ? cores : 4 )))

.PHONY: all rtl gds layout rules test check signoff pending crossings clean

all: rtl layout
	signoff sim signoff/loicds.toml function --corner tt

rtl: build/rtl/trim_ctrl.vvp

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

gds: build/layout/core.gds

layout: build/extracted/core_merged.spice

build/layout/core.gds: layout/core.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl </dev/null

# the extracted core with the fingers of each transistor merged, which the benches simulate
build/extracted/core_merged.spice: build/layout/core.gds scripts/merge_fingers.tcl
	signoff extract layout/extract.toml core
	tclsh scripts/merge_fingers.tcl build/extracted/core.spice $@

# the committed picture of the layout
doc/layout.png: build/layout/core.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py

# two of the kit's layout rules on the drawn core (LU.b and the wide-metal spacings), which the
# kit's deck checks with shielding that hides most wide-metal violations
rules: build/layout/core.gds
	tclsh scripts/rules.tcl build/layout/core.gds

test: rtl
	tclsh tests/run.tcl

check: test rules signoff pending

signoff: rtl layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

# each block's shortest bench at the crossings of the ranges, outside ci
CROSSING_BENCHES := stability gain clocks control_shifter trim
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ss_bcs,ff_wcs

crossings: rtl
	@mkdir -p build
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
		--out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
