export PLATFORM        = sky130hd
export DESIGN_NAME     = therm_digital
export DESIGN_NICKNAME = therm

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(THERM_ROOT)/rtl/gro_counter.sv \
                       $(THERM_ROOT)/rtl/phase_decode.sv \
                       $(THERM_ROOT)/rtl/therm_logic.sv \
                       $(THERM_ROOT)/rtl/therm_digital.sv
export SDC_FILE   = $(THERM_ROOT)/flow/therm.sdc

# OPENROAD_CLKGATE maps to the kit's dlclkp only with this define
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export THERM_SDC  = $(SDC_FILE)

# the kit's adder map makes the counter's increment a ripple of half adders, 1.4 ns too slow at ss
export ADDER_MAP_FILE :=

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# repair both corners: the ss Liberty at 1.60 V and -40 C bounds the project's ss corner (1.7 V,
# -20 C), and the ff Liberty at 1.95 V and -40 C is the fastest of the kit's views near the ff corner
# (1.9 V), so hold is repaired where the flops are quickest
export KIT_LIB    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS    = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# repair after the tree with the SDC read again, so that the tree's latencies are seen
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(THERM_ROOT)/flow/post_cts.tcl

# Trees on the gated clock and the four clocks gated from it, of small buffers and with no dummy
# loads. qc clocks one flop, the ripple counter's first bit, and also feeds the phase decoder as data,
# where a tree of its own drew about 0.4 uA while the ring ran. On the free 32 MHz clock, which drives
# only the clock gate and needs no tree, the builder's buffers and the delay buffers that matched it to
# the gated tree drew about 20 uA.
export CTS_ARGS = -clk_nets {logic_core.gclk logic_core.p0_clock logic_core.p1_clock logic_core.p2_clock logic_core.result_clock} \
                  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
                  -root_buf sky130_fd_sc_hd__clkbuf_4 \
                  -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# qa, qb and qc toggle at the ring's rate, and the input buffers that the flow put on qa and qb drew
# 0.2 uA, about twice what the unbuffered nets add
export BUFFER_PORTS_ARGS = -outputs

export PRE_DETAIL_PLACE_TCL = $(THERM_ROOT)/flow/padding.tcl
export PRE_CTS_TCL          = $(THERM_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(THERM_ROOT)/flow/padding.tcl

export NUM_CORES = 2
