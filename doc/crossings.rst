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
The ring and idle columns were run again, with the same command for those two benches, after the latch filters of gro_core were resized (doc/failures.rst, "Latch outputs with a short low pulse").
The pulse and comparator delay columns were run again on the replica-biased comparator (``signoff sim benches/crossings.toml cmp --corner CROSSING``, 2 ns step limit, reltol 1e-4), and the start-up columns were not rerun with it.
A negative delay means that the comparator fired before the ramp reached the threshold, which the bleed's overcompensation of the overlap current does at ff, 1.9 V and -20 C.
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
     - 2.426
     - 27.3
     - 4.607
     - 0.086
   * - ss_hot
     - 10.53
     - 11.93
     - 1.410
     - 33.5
     - 4.554
     - 0.146
   * - ff_hot_low_supply
     - 10.48
     - 12.08
     - 1.332
     - 26.5
     - 2.995
     - 0.475
   * - ff_cold_passives_high
     - 10.82
     - 12.56
     - 3.651
     - -14.2
     - 2.330
     - 0.104
   * - sf
     - 11.79
     - 13.25
     - 1.936
     - 14.7
     - 3.184
     - 0.112
   * - fs
     - 10.53
     - 12.08
     - 2.385
     - 22.6
     - 3.336
     - 0.101

Every block works at every crossing, and no figure is outside its limit, so no crossing needed a change or a row of its own.
The longest start-up, 15.3 us, comes with slow transistors and low resistors at -20 C, 4.7 us inside the limit.
The slowest stage delay is 0.77 ns (ss_cold_passives_low), and the shortest period is 2.33 ns (ff_cold_passives_high).
The drawn core has no resistor or capacitor of the kit, so its figures do not move with the passives' corners: ss_cold_passives_low gives the same period as the ss corner.
The freeze and drift benches were not run at the crossings.

Comparator delay at the skewed corners
--------------------------------------

The architecture holds the comparator delay to at most 100 ns, its drift to at most 0.3 ns/K and its change over 1.7 V to 1.9 V to at most 0.5 ns.
At sf and fs these come from the cmp bench on the schematic, run outside CI with

.. code-block:: sh

   signoff sim benches/crossings.toml cmp --corner sf,fs --at temp=-20,85
   signoff sim benches/crossings.toml cmp --corner sf,fs --at vdd=1.7,1.9

The supply columns were checked with the same deck at a 0.25 ns step limit and reltol 1e-5, which moved each delay by up to 0.7 ns, so the table gives the finer run and the bench's own figure in parentheses.

.. list-table:: Comparator delay at sf and fs (schematic, nominal sample)
   :header-rows: 1

   * - Corner
     - Delay at -20 C, 27 C, 85 C (ns)
     - Drift (ns/K)
     - Delay at 1.7 V, 1.8 V, 1.9 V, 27 C (ns)
     - Change over 1.7 V to 1.9 V (ns)
   * - sf
     - 8.2, 14.7, 29.0
     - 0.20
     - 15.97, 15.02, 14.00 (15.48, 14.72, 13.62)
     - 1.97 (1.86)
   * - fs
     - 14.8, 22.6, 33.6
     - 0.18
     - 21.45, 22.96, 23.68 (20.76, 22.57, 23.37)
     - 2.22 (2.61)

The delay and its drift are met at both corners, but the change with the supply is about four times its budget, as at the sign-off corners (doc/failures.rst, "Pulse moves with the supply with the replica-biased cascode").
