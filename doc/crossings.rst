Crossings
=========

The three sign-off corners put slow transistors with low supply and cold, and fast transistors with high supply and hot, each with passives that move the same way.
The specification's ranges also allow the crossings below, where one of those pairings is broken.
The shortest bench of each block was run once at each crossing, outside CI, with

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

The startup and cmp figures come from the schematic, and the ring and idle figures from gro_core's extracted layout (the benches' gro_core has its layout key in benches/crossings.toml).
The ring and idle columns were run again, with the same command for those two benches, after the latch filters of gro_core were resized (doc/failures.rst, "Latch outputs with a short low pulse"); the blocks of the startup and cmp benches did not change.
The limits are those of the rows that the benches feed at the sign-off corners: startup_time (at most 20 us) and startup_settle (at most 32 us), the comparator's pulse inside the 0.8 us to 6 us of conv_ratio_corners and its delay inside the architecture's 100 ns, ring_period (at least 2.0 ns) with the slowest stage delay of at most 0.9 ns (a period of at most 5.4 ns), and idle_current (at most 10 nA).

.. list-table:: Figures at the crossings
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
     - 4.607
     - 0.086
   * - ss_hot
     - 10.53
     - 11.93
     - 1.373
     - 31.7
     - 4.554
     - 0.146
   * - ff_hot_low_supply
     - 10.48
     - 12.08
     - 1.285
     - 19.5
     - 2.995
     - 0.475
   * - ff_cold_passives_high
     - 10.82
     - 12.56
     - 3.628
     - 13.4
     - 2.330
     - 0.104
   * - sf
     - 11.79
     - 13.25
     - 1.890
     - 7.8
     - 3.184
     - 0.112
   * - fs
     - 10.53
     - 12.08
     - 2.364
     - 39.3
     - 3.336
     - 0.101

Every block works at every crossing, and no figure is outside its limit, so no crossing needed a change or a row of its own.
The longest start-up, 15.3 us, comes with slow transistors and low resistors at -20 C, 4.7 us inside the limit.
The slowest stage delay is 0.77 ns (ss_cold_passives_low), and the shortest period is 2.33 ns (ff_cold_passives_high).
The drawn core has no resistor or capacitor of the kit, so its figures do not move with the passives' corners: ss_cold_passives_low gives the same period as the ss corner.
The freeze and drift benches were not run at the crossings.
