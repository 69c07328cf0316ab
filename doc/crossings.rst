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
The cmp column was run again with the present comparator (replica-biased, stacked sense cascode, cascoded gain sinks), with ``signoff sim benches/crossings.toml BENCH --corner CROSSING`` (nominal sample, the cmp bench's own 2 ns step limit and reltol 1e-4).
The startup columns come from the same command on commit 92ce174, whose cascode follower has a leg of its own; the dropout column is the case of startup_dropout, and the slow-return column that of startup_slow_return, where a negative figure means that the current was back before the supply reached its final value.
The ring and idle columns come from the runs made after the latch filters of gro_core were resized (doc/failures.rst, "Latch outputs with a short low pulse"), and gro_core has not changed since.
The limits are those of the rows that the benches feed at the sign-off corners: startup_time (at most 20 us, and the architecture's 15 us on the same clock), startup_dropout and startup_slow_return (at most 20 us each) and startup_settle (at most 32 us), the comparator's pulse inside the 0.8 us to 6 us of conv_ratio_corners and its delay inside the architecture's 100 ns, ring_period (at least 2.0 ns) with the slowest stage delay of at most 0.9 ns (a period of at most 5.4 ns), and idle_current (at most 10 nA).

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Crossing
     - Start-up (us)
     - Dropout (us)
     - Slow return (us)
     - Settling (us)
     - Pulse (us)
     - Comparator delay (ns)
     - Ring period (ns)
     - Idle current (nA)
   * - ss_cold_passives_low
     - 11.12
     - 7.28
     - -12.20
     - 16.03
     - 2.377
     - 35.9
     - 4.607
     - 0.086
   * - ss_hot
     - 11.17
     - 8.36
     - -26.82
     - 16.92
     - 1.390
     - 50.2
     - 4.554
     - 0.146
   * - ff_hot_low_supply
     - 11.68
     - 3.64
     - -41.38
     - 17.93
     - 1.321
     - 46.9
     - 2.995
     - 0.475
   * - ff_cold_passives_high
     - 14.28
     - 10.48
     - -32.62
     - 20.53
     - 3.578
     - 12.2
     - 2.330
     - 0.104
   * - sf
     - 11.82
     - 8.05
     - -24.51
     - 17.11
     - 1.906
     - 34.8
     - 3.184
     - 0.112
   * - fs
     - 14.46
     - 7.36
     - -33.64
     - 20.81
     - 2.342
     - 34.6
     - 3.336
     - 0.101

Every block works at every crossing, and no figure is outside its limit.
The longest start-up, 14.46 us, comes at fs, 0.54 us inside the architecture's 15 us; at fs at -20 C and 1.7 V it takes 15.16 us (next section).
The slowest stage delay is 0.77 ns (ss_cold_passives_low), and the shortest period is 2.33 ns (ff_cold_passives_high).
The drawn core has no resistor or capacitor of the kit, so its figures do not move with the passives' corners: ss_cold_passives_low gives the same period as the ss corner.
The freeze and drift benches were not run at the crossings.

Start-up after a supply dropout
-------------------------------

startup_dropout holds one case in CI: the supply falls to 0 V in 1 us, stays off for 1 us and returns in 1 us.
startup_slow_return holds a second dropout of the same run: 1 us fall, 1 us off and a 100 us return.
Other off times, edges and returns were run once on the schematic, nominal sample, outside CI, with

.. code-block:: sh

   make startup-dropouts

which sets the startup bench's t_off, t_fall, t_rise, t_off2 and t_rise2 at the three sign-off corners, the slow return also at each corner's process at -20 C and 85 C and 1.7 V and 1.9 V, and the first dropout at sf and fs at -20 C and 1.7 V through benches/crossings.toml (commit 92ce174).
In the first table each figure is timed from the start of the return to where the ramp current stays within 1 % of its final value.

.. list-table:: Dropouts (us)
   :header-rows: 1

   * - Off time, fall, return
     - tt
     - ss
     - ff
     - sf, -20 C, 1.7 V
     - fs, -20 C, 1.7 V
   * - 1 us, 1 us, 1 us
     - 8.85
     - 9.37
     - 7.43
     - 8.10
     - 9.85
   * - 2 us, 1 us, 1 us
     - 9.59
     - 9.59
     - 9.26
     - 
     - 
   * - 5 us, 1 us, 1 us
     - 10.02
     - 9.96
     - 9.69
     - 
     - 
   * - 10 us, 1 us, 1 us
     - 10.07
     - 10.08
     - 9.79
     - 
     - 
   * - 20 us, 1 us, 1 us
     - 10.15
     - 10.14
     - 9.77
     - 
     - 
   * - 50 us, 1 us, 1 us
     - 10.15
     - 10.17
     - 9.76
     - 
     - 
   * - 1 us, 10 us, 1 us
     - 
     - 
     - 
     - 8.17
     - 11.10
   * - 1 us, 1 us, 10 us
     - 18.22
     - 13.05
     - 17.45
     - 12.14
     - 25.73
   * - 1 us, 10 us, 10 us
     - 15.54
     - 9.63
     - 19.06
     - 12.66
     - 34.34

Every dropout with a 1 us return restarts within 11.1 us, and off times of 5 us to 50 us give 9.7 us to 10.2 us.
With a 10 us return the figures include the 10 us ramp, as startup_time's do.
At fs at -20 C and 1.7 V, where the kick coupled from the slower supply through 50 fF is cleared while the supply still rises, they miss 20 us with either fall.
That case is listed in signoff/pending (startup_dropout_fs_slow_edges) and described in doc/failures.rst; the bench's 100 us return takes 18.97 us there, and the start from a discharged supply 15.16 us.

The second table is the slow return, 1 us fall, timed from the moment the supply reaches its final value, the worse of 0.2 us and 5 us off.
A negative figure means that the current was within 1 % before the supply was up.

.. list-table:: Slow returns (us after the supply is up)
   :header-rows: 1

   * - Process, temperature, supply
     - 10 us return
     - 30 us return
     - 100 us return
     - 1 ms return
   * - tt, -20 C, 1.7 V
     - 8.16
     - 7.90
     - -8.97
     - -220.56
   * - tt, -20 C, 1.9 V
     - 6.84
     - 5.16
     - -16.80
     - -302.26
   * - tt, 85 C, 1.7 V
     - 6.75
     - 0.42
     - -32.79
     - -288.72
   * - tt, 85 C, 1.9 V
     - 6.11
     - -1.96
     - -38.30
     - -363.23
   * - ss, -20 C, 1.7 V
     - 4.45
     - 1.57
     - -5.96
     - -161.88
   * - ss, -20 C, 1.9 V
     - 3.17
     - 0.55
     - -15.12
     - -249.82
   * - ss, 85 C, 1.7 V
     - 8.64
     - -2.65
     - -28.48
     - -232.77
   * - ss, 85 C, 1.9 V
     - 7.88
     - -3.87
     - -35.12
     - -313.24
   * - ff, -20 C, 1.7 V
     - 9.46
     - 4.25
     - -13.23
     - -272.73
   * - ff, -20 C, 1.9 V
     - 8.50
     - 1.32
     - -21.06
     - -348.80
   * - ff, 85 C, 1.7 V
     - 11.16
     - 4.42
     - -36.08
     - -335.23
   * - ff, 85 C, 1.9 V
     - 9.81
     - 2.27
     - -40.61
     - -404.52

Every slow return is back within 11.2 us of the supply reaching its final value, and returns of 100 us and 1 ms are back before it.

Comparator at the skewed corners
--------------------------------

The architecture holds the comparator delay to at most 100 ns, its drift to at most 0.3 ns/K and its change over 1.7 V to 1.9 V to at most 0.5 ns.
At sf and fs the delay and its drift come from the cmp bench on the schematic, run outside CI with

.. code-block:: sh

   signoff sim benches/crossings.toml cmp --corner sf,fs --at temp=-20,85

The change with the supply was taken from the offset deck (benches/offset.sp) at a 0.25 ns step limit and reltol 1e-5, run at 1.7 V and 1.8 V and 1.9 V, as the change of the whole pulse, which at these corners is nearly all the comparator's.

.. list-table:: Comparator at sf and fs (schematic, nominal sample)
   :header-rows: 1

   * - Corner
     - Delay at -20 C, 27 C, 85 C (ns)
     - Drift (ns/K)
     - Pulse change over 1.7 V to 1.9 V at -20 C, 27 C, 85 C (ns)
   * - sf
     - 24.4, 34.8, 52.4
     - 0.27
     - 7.6, 1.3, 0.3
   * - fs
     - 28.8, 34.6, 56.6
     - 0.26
     - 1.8, 1.0, 0.7

The delay and its drift are met at both corners.
The change with the supply misses its budget at both, and at sf and -20 C it reaches 7.6 ns (0.28 % of the pulse), five times the 1.5 ns that pulse_supply allows there.
That case is listed in signoff/pending (cmp_supply_sf), and its cause is not traced.
