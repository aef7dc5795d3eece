PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS = primitives subdac ota

.PHONY: all views layouts netlists sizing signoff test clean

all: views signoff

views: layouts netlists

# Magic reads any CELL.mag in its working folder, so every build starts in an empty one
layouts:
	rm -rf build/magic
	mkdir -p build/magic
	cd build/magic && PANTILE_RUN=../../lib/build_layouts.tcl \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../lib/magic_run.tcl </dev/null

netlists:
	tclsh xschem/export.tcl

sizing:
	tclsh sizing/sizing.tcl

signoff: views
	@for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || exit 1; \
	done

test:
	bash tests/run

clean:
	rm -rf build
