MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = floz_preamp floz_latch floz_switches floz_caps floz_clkbuf floz_azcomp
DRAWN = floz_preamp
SPEC = specs/azcomp.tcl

.PHONY: all tables size cells check layout signoff test clean

all: layout signoff

tables:
	./floz tables

size:
	./floz size $(SPEC)

# the generated netlists replace the committed ones
cells: size
	cp $(CELLS:%=build/cells/%.spice) cells/

check:
	./floz check $(SPEC)

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl cells/%.spice layout/netlist_sizes.tcl
	$(MAGIC) $< </dev/null

signoff: layout
	signoff run signoff/azcomp.toml

test:
	bash tests/run

clean:
	rm -rf build
