Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that was made.

Logic in d_cosim read as all zeros
----------------------------------

The first whole-circuit run never started a conversion: busy stayed low through the hold-off.
The logic's 40-bit output vector came back from d_cosim as zeros, because the Icarus shim passes at most 32 bits a port.
The wrapper now has an 8-bit flags port and a 32-bit counts port, which d_cosim maps in port order.

Hold-off too slow to simulate
-----------------------------

With the 32 MHz clock driven from the deck through a kit buffer and an adc_bridge, every clock edge became a breakpoint of the analog solver, and the 64 us hold-off alone took about 5 CPU minutes (17.7 s for 4 us at tt).
The clock reaches nothing but the logic, so the d_cosim wrapper now makes it in Verilog time, and only the logic's output changes reach ngspice.

Outputs unknown after a reset held from time zero
-------------------------------------------------

With rst_n low from the first instant, the flops of the testbench's first version saw no falling edge and stayed unknown.
The benches now raise rst_n at time zero and pull it low 5 ns (Icarus bench) or 20 ns (decks) later, as a power-on reset pulse does.

Logic bench counted done on a racing edge
-----------------------------------------

The bench counted done strobes at the rising edge of clk, the same instant at which the gated-clock flop raises done, so strobes were missed or not by event order.
The bench now counts rising edges of done itself.

Counter stepped twice for one qc edge
-------------------------------------

The first whole-circuit conversion at tt reported count_window 11096 against 6512 ring transitions (count_error 4584).
The adc_bridge between qc and the counter had separate low and high thresholds, so an edge that spent a time step between them passed through an unknown state, and Verilog takes both 0 to x and x to 1 as rising edges.
The bridges into the logic now switch at one threshold, vdd/2.
