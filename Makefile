MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = floz_preamp floz_latch floz_switches floz_caps floz_clkbuf floz_azcomp
DRAWN = floz_preamp floz_latch floz_switches floz_clkbuf
SPEC = specs/azcomp.tcl
PHASEGEN = digital/phasegen.v
COSIM = build/cosim
ICARUS = build/icarus

.PHONY: all tables size cells check layout cosim icarus signoff test clean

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

build/gds/%.gds: layout/%.tcl cells/%.spice layout/floz_layout.tcl layout/netlist_sizes.tcl
	$(MAGIC) $< </dev/null

# the Verilog phase generator as a d_cosim library, built by ngspice's vlnggen with Verilator
cosim: $(COSIM)/phasegen.so

# vlnggen exits 0 when Verilator fails, so the library it leaves is the test.
$(COSIM)/phasegen.so: $(PHASEGEN)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cd $(COSIM) && ngspice -b vlnggen -- --timing -j 2 $(abspath $(PHASEGEN)) >vlnggen.log 2>&1 </dev/null || true
	@test -f $@ || { tail -20 $(COSIM)/vlnggen.log; echo "vlnggen made no $@ from $(PHASEGEN)"; exit 1; }

# the Verilog phase generator alone under Icarus
icarus:
	mkdir -p $(ICARUS)
	iverilog -g2012 -Wall -o $(ICARUS)/tb_phasegen.vvp digital/tb_phasegen.v $(PHASEGEN)
	vvp -n $(ICARUS)/tb_phasegen.vvp

signoff: layout cosim
	signoff run signoff/azcomp.toml

test:
	bash tests/run

clean:
	rm -rf build
