MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = floz_preamp

.PHONY: all layout signoff test clean

all: layout signoff

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl cells/%.spice layout/netlist_sizes.tcl
	$(MAGIC) $< </dev/null

signoff: layout
	signoff run signoff/azcomp.toml

test:
	bash tests/run

clean:
	rm -rf build
