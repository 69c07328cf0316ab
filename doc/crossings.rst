Crossings
=========

The three sign-off corners put slow transistors with low supply and cold, and fast transistors with high supply and hot, each with passives that move the same way.
The specification's ranges also allow the crossings below, where one of those pairings is broken.
The shortest bench of each block was run once at each crossing on the schematic, outside CI, with

.. code-block:: sh

   make crossings

which runs ``signoff sim benches/crossings.toml BENCH --corner CROSSING`` for the startup, cmp, ring and idle benches.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_passives_low
     - ss
     - 1.7 V
     - -20 C
     - low
   * - ss_hot
     - ss
     - 1.7 V
     - 85 C
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.7 V
     - 85 C
     - typical
   * - ff_cold_passives_high
     - ff
     - 1.9 V
     - -20 C
     - high
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical

Results
-------

Every figure below comes from the schematic.
The limits are those of the rows that the benches feed at the sign-off corners: startup_time (at most 20 us) and startup_settle (at most 32 us), the comparator's pulse inside the 0.8 us to 6 us of conv_ratio_corners and its delay inside the architecture's 100 ns, ring_period (at least 2.0 ns) with the slowest stage delay of at most 0.9 ns (a period of at most 5.4 ns), and idle_current (at most 10 nA).

.. list-table:: Figures at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - Start-up (us)
     - Settling (us)
     - Pulse (us)
     - Comparator delay (ns)
     - Ring period (ns)
     - Idle current (nA)
   * - ss_cold_passives_low
     - 15.29
     - 15.59
     - 2.417
     - 47.9
     - 4.471
     - 0.090
   * - ss_hot
     - 10.53
     - 11.93
     - 1.373
     - 31.7
     - 4.572
     - 0.141
   * - ff_hot_low_supply
     - 10.48
     - 12.08
     - 1.285
     - 19.5
     - 3.113
     - 0.516
   * - ff_cold_passives_high
     - 10.82
     - 12.56
     - 3.628
     - 13.4
     - 2.417
     - 0.113
   * - sf
     - 11.79
     - 13.25
     - 1.890
     - 7.8
     - 3.287
     - 0.118
   * - fs
     - 10.53
     - 12.08
     - 2.364
     - 39.3
     - 3.363
     - 0.111

Every block works at every crossing, and no figure is outside its limit, so no crossing needed a change or a row of its own.
The longest start-up, 15.3 us, comes with slow transistors and low resistors at -20 C, 4.7 us inside the limit.
The slowest stage delay is 0.76 ns (ss_hot), and the shortest period is 2.42 ns (ff_cold_passives_high).
The freeze and drift benches were not run at the crossings.
