IVERILOG ?= iverilog
IVFLAGS  := -g2012 -Wall
PYTHON_EXE ?= python3
KLAYOUT ?= klayout

build := build
rtl   := rtl/gro_counter.sv rtl/phase_decode.sv rtl/therm_logic.sv rtl/therm_digital.sv

.PHONY: all cosim gds picture logic pytest test signoff check crossings clean

all: cosim

cosim: $(build)/rtl/gro_probe.vvp $(build)/rtl/therm_cosim.vvp

$(build)/rtl/gro_probe.vvp: benches/gro_probe.sv rtl/gro_counter.sv rtl/phase_decode.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s gro_probe -o $@ $^

$(build)/rtl/therm_cosim.vvp: benches/therm_cosim.sv $(rtl)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s therm_cosim -o $@ $^

$(build)/logic/therm_tb.vvp: tests/logic/therm_tb.sv $(rtl)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s therm_tb -o $@ $^

gds: $(build)/gds/gro_core.gds

$(build)/gds/gro_core.gds: layout/gro_core.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/gro_core.py $@

picture: doc/gro_core_layout.png

doc/gro_core_layout.png: $(build)/gds/gro_core.gds layout/picture.py
	GDS=$< PNG=$@ $(KLAYOUT) -zz -r layout/picture.py

logic: $(build)/logic/therm_tb.vvp
	vvp -n $<

pytest:
	python3 -m pytest -q tests

test: logic pytest

signoff: cosim gds
	signoff run signoff/gro.toml
	signoff run signoff/therm.toml

check: test signoff

crossings := ss_cold_passives_low ss_hot ff_hot_low_supply ff_cold_passives_high sf fs

# outside CI: the shortest bench of each block at the crossings of benches/crossings.toml
crossings: cosim gds
	for bench in startup cmp ring idle; do \
	  for corner in $(crossings); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf $(build)
