CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
IVERILOG ?= iverilog

.PHONY: all rtl test check signoff pending clean

all: rtl
	signoff sim signoff/loicds.toml function --corner tt

rtl: build/rtl/trim_ctrl.vvp

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

test: rtl
	tclsh tests/run.tcl

check: test signoff pending

signoff: rtl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
