IVERILOG ?= iverilog
IVFLAGS  := -g2012 -Wall
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout

build := build
rtl   := rtl/gro_counter.sv rtl/phase_decode.sv rtl/therm_logic.sv rtl/therm_digital.sv

netlist     := $(build)/flow/results/sky130hd/therm/base/6_final.v
cell_models := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
               $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
# the kit's models switch in zero time, so the flops get 0.1 ns to keep them from racing down the clock tree
gate_flags  := -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.1 -DGATE_LEVEL

.PHONY: all cosim gds flow picture logic pytest test signoff check crossings startup-samples startup-dropouts datasheet conversion agree-temps clean

all: cosim

cosim: $(build)/rtl/gro_probe.vvp $(build)/rtl/therm_cosim.vvp

$(build)/rtl/gro_probe.vvp: benches/gro_probe.sv rtl/gro_counter.sv rtl/phase_decode.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s gro_probe -o $@ $^

$(build)/rtl/therm_cosim.vvp: benches/therm_cosim.sv $(rtl)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s therm_cosim -o $@ $^

$(build)/logic/therm_tb.vvp: tests/logic/therm_tb.sv tests/logic/ring_model.sv tests/logic/comparator_model.sv $(rtl)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s therm_tb -o $@ $^

gds: $(build)/gds/gro_core.gds

# every call runs the whole flow afresh
flow:
	$(PYTHON_EXE) flow/run.py

# the logic bench takes the netlist as the flow left it and never reruns the flow, so a planted
# fault in the RTL reruns the RTL bench only
$(build)/logic/therm_tb_gates.vvp: tests/logic/therm_tb.sv tests/logic/ring_model.sv tests/logic/comparator_model.sv $(wildcard $(netlist))
	@test -f $(netlist) || { echo "error: no routed netlist, run make flow first" >&2; exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) $(gate_flags) -s therm_tb -o $@ $< tests/logic/ring_model.sv tests/logic/comparator_model.sv $(netlist) $(cell_models)

$(build)/gds/gro_core.gds: layout/gro_core.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/gro_core.py $@

picture: doc/gro_core_layout.png

doc/gro_core_layout.png: $(build)/gds/gro_core.gds layout/picture.py
	GDS=$< PNG=$@ $(KLAYOUT) -zz -r layout/picture.py

# the package goes first, because the view imports it
$(build)/logic/view_tb.vvp: rtl/therm_view_pkg.sv rtl/therm_behavioural.sv $(rtl) tests/logic/view_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s view_tb -o $@ $^

logic: $(build)/logic/therm_tb.vvp $(build)/logic/therm_tb_gates.vvp $(build)/logic/view_tb.vvp
	python3 tests/logic/run.py $^

pytest:
	python3 -m pytest -q tests

test: logic pytest

signoff: cosim gds flow
	signoff run signoff/gro.toml
	signoff run signoff/therm.toml

check: flow test signoff

crossings := ss_cold_passives_low ss_hot ff_hot_low_supply ff_cold_passives_high sf fs

# outside CI: the shortest bench of each block at the crossings of benches/crossings.toml
crossings: cosim gds
	for bench in startup cmp ring idle; do \
	  for corner in $(crossings); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# outside CI: the startup bench's dropout at each corner with off times from 1 us to 50 us and with 10 us edges,
# its slow return with off times of 0.2 us and 5 us and returns of 10 us to 1 ms at each corner's process at both
# ends of temperature and supply, and at the sf and fs crossings at -20 C and 1.7 V with 1 us and 10 us edges
startup-dropouts: gds
	status=0; \
	for corner in tt ss ff; do \
	  signoff sim signoff/therm.toml startup --corner $$corner --samples 0 --at t_off=1u,2u,5u,10u,20u,50u \
	    --out $(build)/dropouts/off_$$corner -j 2 || status=1; \
	  signoff sim signoff/therm.toml startup --corner $$corner --samples 0 --at t_fall=1u,10u --at t_rise=10u \
	    --out $(build)/dropouts/edges_$$corner -j 2 || status=1; \
	  signoff sim signoff/therm.toml startup --corner $$corner --samples 0 --at temp=-20,85 --at vdd=1.7,1.9 \
	    --at t_off2=0.2u,5u --at t_rise2=10u,30u,100u,1000u --out $(build)/dropouts/slow_$$corner -j 2 || status=1; \
	done; \
	for corner in sf fs; do \
	  signoff sim benches/crossings.toml startup --corner $$corner --at temp=-20 --at vdd=1.7 \
	    --at t_fall=1u,10u --at t_rise=1u,10u --out $(build)/dropouts/$$corner -j 2 || status=1; \
	done; \
	exit $$status

# one conversion at tt on transistors, read with the model's trim of the typical part; reading.py
# fails if the model run printed no trim
conversion: cosim gds
	signoff sim signoff/therm.toml conv --corner tt --out $(build)/conversion/conv
	signoff sim signoff/therm.toml model --corner tt --samples 0 --out $(build)/conversion/model || \
	  echo "conversion: the model bench missed a row (see signoff/pending), its trim is still read"
	python3 model/reading.py $(build)/conversion/conv/spec/conv/tt $(build)/conversion/model/spec/model/tt

# outside CI: the agree bench at both ends of the temperature range at tt
agree-temps: cosim gds
	signoff sim signoff/therm.toml agree --corner tt --at temp=-20,85 --out $(build)/agree_temps -j 2

# outside CI: the startup bench with 30 mismatch samples at ss, the first eight being CI's
startup-samples: gds
	signoff sim signoff/therm.toml startup --corner ss --samples 30 --out $(build)/signoff/startup_samples

# outside CI: the datasheet's plots, from a model run made here and the last make signoff (needs matplotlib)
datasheet: cosim gds
	python3 doc/datasheet.py

clean:
	rm -rf $(build)
