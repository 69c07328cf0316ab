wigwag-therm datasheet
======================

wigwag-therm is a temperature and process monitor for SKY130, delivered as one hard analog macro (top netlist therm) with its control logic in synthesisable SystemVerilog.
It is placed beside the all-digital PLL of a radio transmitter and draws a few microamperes at one conversion a millisecond.

Temperature is turned into the width of one pulse.
A PTAT current from a self-biased reference charges a MIM capacitor from ground, and a comparator ends the pulse when the ramp reaches the gate-source voltage of a diode-connected NMOS in weak inversion, so the width is a CTAT voltage over a PTAT current (about 2.1 us at 27 C).
A three-stage gated ring oscillator counts stage delays during the pulse and then during a window of 128 clk cycles.
Both counts are in the same stage delays, so their ratio cancels the ring's own process, supply and temperature dependence.
The ring is never reset between gates, so the phase left at the end of one gate starts the next and the quantization error is first-order shaped.

In test mode the ring is gated by a window that the tester sets, and the count reads NMOS and PMOS speed together.

The ring with its phase latches and gating (gro_core) is drawn, and the figure below shows its layout.
The reference, the ramp and the comparator are hand-written transistor netlists.
The drawn core occupies 2421 um2 (gro.toml, CI run of commit cd7ea85).

.. figure:: gro_core_layout.png
   :width: 100%

   The drawn gro_core (made by ``make picture`` from layout/gro_core.py).

Pins
----

The logic pins swing between vss and vdd.

.. list-table:: Pins
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - One supply domain for the analog blocks, the ring and the logic.
   * - clk
     - input
     - 32 MHz reference clock, taken from the PLL's reference.
   * - rst_n
     - input
     - Asynchronous reset, active low, released on clk. It is normally driven by the chip's power-on reset.
   * - start
     - input
     - Conversion request, one clk cycle wide and synchronous to clk. A start while busy is high is ignored, and a start while busy is low is always taken (see Modes).
   * - test_mode
     - input
     - Static mode select, synchronised by two flops. When high, the sequencer is stopped and the ring is gated by a clk-domain copy of test_gate.
   * - test_gate
     - input
     - The tester's window in test mode, asynchronous to clk, at most 640 clk cycles (20 us). It is synchronised, and the ring runs for the whole clk cycles in which it is sampled high.
   * - count_sense[15:0]
     - output
     - Stage delays counted during the sensor pulse, or during the tester's window in test mode.
   * - count_window[15:0]
     - output
     - Stage delays counted during the window of 128 clk cycles.
   * - done
     - output
     - Strobe of one clk cycle. The counts and flags are valid from done until the next done. A start in the cycle of done begins the next conversion.
   * - busy
     - output
     - High through the reset hold-off, through a conversion, and while test mode primes the ring.
   * - timeout
     - output
     - The comparator did not fire within 256 clk cycles, and the sense gate was closed at that limit.
   * - phase_error
     - output
     - A latched ring state was 000 or 111.
   * - overflow
     - output
     - A count saturated at 65535, or the tester's window was longer than 640 clk cycles.

Operating conditions
--------------------

.. list-table:: Operating conditions
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply, vdd to vss
     - 1.7 V to 1.9 V
   * - Temperature
     - -20 C to 85 C
   * - clk
     - 32 MHz
   * - Conversion rate
     - 1 kS/s, at which the supply current is specified
   * - Tester's window in test mode
     - at most 640 clk cycles (20 us)
   * - Gap between tester's windows
     - at least 4 clk cycles

The window count is taken over 128 clk periods, so the ratio scales with the clk period.
The trim holds only at the clk frequency that was used when the part was trimmed.

Modes
-----

Conversion
~~~~~~~~~~

After rst_n is released, busy stays high for a hold-off of 2048 clk cycles (64 us) while the reference settles, and a start in that time is ignored.
A start then runs one conversion, and done is strobed at its end.
The sequencer is idle again in the cycle of done, so a start in that cycle is taken and conversions can run back to back.
Between conversions the clock is gated inside the macro and the ring is frozen.

A start while busy is low is never lost.
In test mode, where busy is low while the tester's windows run, a start is held and its conversion begins when test mode ends, including a start in the two cycles in which the synchronised test_mode still lags the pin.
Raising test_mode abandons a conversion in progress, which then gives no done.

Test mode
~~~~~~~~~

Raising test_mode stops the sequencer and primes the ring as a conversion does, with busy high.
busy falls within 14 clk cycles of test_mode rising.
The tester must hold test_gate low until busy has fallen, then hold it high for its window.

test_gate passes through a two-flop synchroniser into a clk-domain flop that opens and closes the ring (test_window), so the ring never runs while a snapshot is taken.
The ring opens on the third clk edge after test_gate rises and closes on the third edge after it falls.
The window therefore lasts a whole number N of clk cycles, where N is the number of rising clk edges at which test_gate was sampled high, and differs from the tester's own width by less than one cycle.
count_sense is the ring's count over those N cycles, and it is valid with done three clk cycles after the ring closes.

Further windows may follow without leaving test mode, and each is counted from the end of the one before.
test_gate must stay low for at least 4 clk cycles between windows.
After a shorter gap the next window opens late and is shorter by the difference, although its count still matches the ring's window.
A window longer than 640 clk cycles (20 us) sets overflow, because beyond it the internal 14-bit cycle difference can wrap at the fastest ring period.
count_window is not updated in test mode.

Conversion sequence
-------------------

The ring's position (P0, P1 and P2, each 6 times the cycle count plus the decoded phase) is taken from the phase latches and the ripple counter only while the ring is frozen.
Each snapshot is taken on the second clk edge after the edge that closes a gate, and at least one edge before the edge that opens the next gate.
By then the latches and the counter's carry have settled, and they stay still until the snapshot has been taken.

.. list-table:: Conversion sequence
   :header-rows: 1
   :widths: 12 20 68

   * - Step
     - clk cycles
     - Action
   * - prime
     - 8
     - The ring runs briefly and freezes, so that its drift during the idle never enters a count.
   * - arm
     - 3
     - P0 is taken on the second edge after the prime closes, and the sense gate opens on the third.
   * - sense
     - t_pulse, at most 256
     - The ramp is released and the ring is enabled on the same edge. The comparator ends the gate inside gro_core.
   * - settle
     - 3
     - The comparator output is synchronised and ramp_run falls, which resets the ramp. P1 is taken on the second edge after ramp_run falls, and the window opens on the third.
   * - window
     - 128
     - window_en is high for exactly 128 clk periods.
   * - settle
     - 3
     - P2 is taken on the second edge after the window closes. count_sense = P1 - P0 and count_window = P2 - P1.
   * - done
     - 1
     - done is strobed. The clock gate closes after it unless a start arrives in the same cycle.

A conversion takes at most 402 clk cycles (12.6 us) from the edge that takes start to the end of done.
At 1 kS/s the macro is idle for 99 % of the time.

Analog blocks
-------------

The reference (cells/ptat_ref.spice) is a beta multiplier in weak inversion with a pair ratio of 8, a res_high_po source resistor of about 335 kohm and cascoded PMOS mirrors of 0.1 uA units.
Its core runs at two units a branch, and its mirror units are 0.84 um by 18 um, because the current mismatch of a mirror at a fixed current and w/l falls as 1/l.
Over eight mismatch samples the ramp current spreads by 2.2 % (one sigma) at tt and 2.9 % at ss (schematic, the startup bench's settled current, lone signoff sims of commit 92ce174), against 8.1 % and 10.4 % with 0.42 um by 6 um units in an earlier deck of the reference and its loads.
A kick capacitor on the supply and three switched start-up devices take the loop out of its zero-current state, and none of them conducts once the loop runs.
The kick is cleared once vcn is high and a small mirror leg has charged a node, arm, to vdd, and arm follows the supply down whenever it falls, so every return of the supply finds the kick armed.
The cascode follower's sink copies a leg of its own on vgp, without a cascode, so it pulls vcp down whenever the PMOS mirrors conduct, and vcp, coupled up by a returning supply, does not hold the cascoded mirrors off, whatever charge vcn has kept; returns of 1 us to 1 ms are given below.

The ramp (cells/ramp.spice) is four MIM units of about 1.9 pF in all, reset by a minimum NMOS while ramp_run is low.
The comparator's sense gate adds about 1.4 pF, which the model takes into account through the charge at the crossing.

The comparator (cells/cmp.spice) holds a diode-connected threshold device at i_thr and a matched sense device on the ramp, and compares the sense current with an equal load current at i_load.
The sense drain is held at the threshold device's drain voltage at the crossing by a cascode whose gate comes from a replica stacked on two threshold fingers, so no local loop regulates it.
While ramp_run is high the cascode carries twice i_cmp more than the sense current, sunk at the sense drain and returned at i_load, which keeps the sense drain's pole fast.
A clamp loop holds i_load until the sense current passes the load current, and a run-gated current-ratio detector with a regenerative stage then ends the pulse.
The only feedback loop is the clamp loop, whose least phase margin over the ramp is given in the Results.
The comparator draws about 0.3 uA with ramp_run low and about 1.3 uA while it is high (cmp bench, tt).

Temperature
-----------

The chip's controller forms temperature from the two counts of a conversion in which timeout, phase_error and overflow are low.
The count ratio is

.. math::

   r = \frac{\mathrm{count\_sense}}{\mathrm{count\_window}}

Each part is trimmed at two temperatures at 1.8 V.
The ratios r_0 at 0 C and r_70 at 70 C are stored, and a linear temperature is formed as

.. math::

   T_{lin} = 70 \cdot \frac{r - r_0}{r_{70} - r_0}

One fixed second-order correction is then applied, with the same constant k2 for every part,

.. math::

   T = T_{lin} + k_2 \cdot T_{lin} \cdot (T_{lin} - 70)

Temperatures are in degrees Celsius.
k2 is 2.80e-3 per degree, the least-squares fit of the correction to the model's typical corner at its nominal sample.
The model bench prints the fit of the present circuits beside it, and the project's row k2_drift holds the two within 2 % (0.16 % at tt, nominal sample, CI run of commit 6d5d804), so that a change of the circuits cannot leave k2 stale.
At ss and ff the fit of each corner's own nominal part lies 0.87 % and 1.66 % from k2, which the fixed correction leaves as error.
Each of the two trim readings is the mean of 16 conversions taken 1 ms apart (see Noise).
The model uses this calculation for the temperature_error and resolution rows.

One-point trim
--------------

Where a part can be held at only one temperature, the controller can trim it at 27 C instead.
The ratio r_27 is read at 27 C and 1.8 V as the mean of 16 conversions and stored, and temperature is formed from the natural logarithm of the ratio,

.. math::

   y = \ln \frac{r}{r_{27}}, \qquad T = 27 + \frac{2 y}{s - \sqrt{s^2 + 4 c y}}

This is the root of y = s (T - 27) + c (T - 27)^2 that stays finite as c goes to zero.
The ramp capacitance, the reference resistor and the mirror ratio each scale the pulse, so they shift ln(r) by a constant, which the one reading removes.
The slope s and the curvature c are fixed for every part.

.. list-table:: One-point trim constants
   :header-rows: 1

   * - Constant
     - Value
     - Source
   * - s
     - -7.381e-3 per degree
     - least-squares fit of ln(r) through its value at 27 C, tt nominal part at 1.8 V, -20 C to 85 C
   * - c
     - -4.891e-6 per degree squared
     - same fit

The model bench prints the fit of the present circuits beside these constants (one_point_slope_fit and one_point_curvature_fit), with their drift in percent and the largest change of a reading that the drift makes (one_point_drift_c).
At tt on the nominal part these are 0.006 %, 0.013 % and 0.003 C (model bench, tt, nominal sample, the run of the error table below).
The one-point error has no limit in the specification.

The model takes the 27 C reading from its 10 C grid by a quadratic in ln(r) through 20 C, 30 C and 40 C.
A model run at tt with 27 C added to the grid read r_27 0.0016 C away from this interpolation, against 0.012 C for a straight line between 20 C and 30 C, so the grid was left as it is.
The error is taken as for the two-point trim, with quantization, over 1.7 V to 1.9 V and -20 C to 85 C, and the supply's effect stays untrimmed.

.. list-table:: Error after the one-point trim, worst over -20 C to 85 C and 1.7 V to 1.9 V (model, model bench, nominal part and CI's mismatch samples 1 and 2 at each corner, CI run of commit 6d5d804)
   :header-rows: 1

   * - Trim
     - tt
     - tt, samples 1 and 2
     - ss
     - ss, samples 1 and 2
     - ff
     - ff, samples 1 and 2
   * - offset of ln(r), as above
     - 0.27 C
     - 1.60 C, 1.21 C
     - 0.39 C
     - 1.39 C, 0.95 C
     - 0.53 C
     - 1.30 C, 1.04 C
   * - offset of r itself, same fixed curve
     - 0.27 C
     - 2.56 C, 2.92 C
     - 15.7 C
     - 19.0 C, 19.6 C
     - 13.8 C
     - 12.2 C, 12.0 C

On the nominal parts the error is the curvature that the quadratic leaves (about 0.2 C at tt) and the slope's change between corners, 0.5 % at ss and ff.
In these mismatch samples the fitted slope of ln(r) lies 1.1 % to 2.4 % from s, which sets the error at both ends of the range, and which block's mismatch moves it was not traced.
The second row shows why the offset is taken in ln(r).
An offset on r itself leaves a pulse that is g times the nominal part's with an error of about (g - 1)(T - 27), and the corners' ratios at 27 C lie 21 % above and 20 % below the typical one.
The one-point figures are printed by the model bench as one_point_error_c and one_point_linear_error_c.

Error model
-----------

The temperature_error, resolution and pulse_supply rows come from the Python model (model/therm_model.py), whose parameters the model bench (benches/model.py) takes from block simulations at the same corner.
For each temperature and supply the model forms the pulse as

.. math::

   t_{pulse} = \frac{C_{ramp} \cdot V_{th}}{I_{ramp}} + t_{cmp}

V_th is the threshold device's voltage and I_ramp is the mean ramp current from the release of the ramp to its crossing of V_th.
C_ramp is the charge at the crossing over V_th, which counts the MIM capacitor and the comparator's sense gate, and t_cmp runs from the crossing to the comparator's output edge, so it holds the comparator's delay and offset.
The grid runs from -20 C to 80 C in steps of 10 C and includes 85 C, at 1.7 V, 1.8 V and 1.9 V.
A ramp transient is run at every temperature at 1.8 V and at -20 C and 85 C at 1.7 V and 1.9 V, with time points forced every 0.1 ns around the output edge.
At the other supplies, C_ramp, t_cmp and the ramp current are moved by their change with the supply, interpolated in temperature between -20 C and 85 C, and V_th and the ramp current come from an operating point with the ramp held at half of V_th.
That operating point reads the ramp current 0.11 % above its mean during the rise at every corner.
The counts are quantized with the ring's phase carried through one conversion, and the worst of four starting phases is taken.
The trim takes the ratios at 0 C and 70 C at 1.8 V without quantization, because each trim reading is a mean of 16 conversions, and the supply's effect at 1.7 V and 1.9 V stays untrimmed.

The model's count ratio agrees with a whole conversion on transistors, with the extracted gro_core and the logic in co-simulation, within 0.017 % at -20 C and 0.0084 % at 85 C at tt (``make agree-temps``, agree bench, nominal sample, one run at each temperature), against 0.3 % allowed at the corners.
Both conversions had a count_error of 1.

The model bench splits the worst error by cause.
Each part is the change of the worst error when its cause is added, in the order below, to a part that is trimmed on its own.

.. list-table:: Error by cause, worst over -20 C to 85 C (model, CI run of commit 6d5d804)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Cause
     - tt
     - tt, 8 samples
     - ss, 8 samples
     - ff, 8 samples
   * - curvature that the fixed correction leaves, nominal reference and threshold, no comparator delay
     - 0.80 C
     - 0.79 C to 0.80 C
     - 0.79 C to 0.80 C
     - 0.78 C
   * - the reference's mismatch, its ramp current in place of the nominal one
     - 0
     - 0.05 C to 0.19 C
     - 0.07 C to 0.20 C
     - 0.04 C to 0.18 C
   * - the comparator's delay and offset, with the threshold voltage
     - 0.19 C
     - 0.12 C to 0.22 C
     - 0.07 C to 0.13 C
     - 0.21 C to 0.33 C
   * - supply, 1.7 V and 1.9 V untrimmed
     - 0.024 C
     - 0.025 C to 0.049 C
     - 0.025 C to 0.037 C
     - 0.028 C to 0.060 C
   * - quantization of both counts
     - 0.053 C
     - 0.042 C to 0.061 C
     - 0.048 C to 0.065 C
     - 0.039 C to 0.056 C
   * - temperature_error, all causes
     - 0.73 C
     - 0.78 C to 0.96 C
     - 0.71 C to 1.01 C
     - 0.76 C to 0.94 C

The parts can have opposite signs, so they do not add up to the whole.
The curvature that the fixed correction leaves is now the largest part at every corner.
Over the eight samples at tt the ramp current at 30 C lies between 3.1 % below and 2.7 % above the nominal part's, against 12.7 % below and 10.7 % above before the reference's mirror units were lengthened, and the reference's part of the error is at most 0.21 C at any corner.
A part's nominal reference and threshold come from operating points of the same netlist with the kit's mismatch switched off.

Noise
-----

The noise figures are estimates.
ngspice has no periodic noise analysis, so the comparator and the reference are run in .noise at one operating point, from 1 Hz to 1 GHz so that flicker is counted, at the corner's temperature on the model's grid (30 C at tt) with ramp_run high and the ramp held at the threshold.
Held still, the comparator lacks the current that the moving ramp injects through the sense gate's overlap and would latch, so the least current into i_load that keeps it open stands in for that current (136 nA at tt with its 5 nA of margin).
The ramp current's noise is integrated over the pulse, and the comparator's input-referred noise is taken over its band, where its gain to i_load has fallen to its low-frequency value over the square root of 2 (18 MHz at tt).
Both are converted to timing on the ramp's slope and to degrees on the pulse's sensitivity, and they are added as if independent, which overstates the reference core's part slightly, because its noise moves i_ramp and the threshold in opposite senses.
The mean of 16 conversions 1 ms apart is taken with the noise that they share, so flicker below about 60 Hz is not averaged away.

.. list-table:: Noise (model and .noise, estimates, nominal samples, CI run of commit 6d5d804)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - timing jitter of one reading
     - 5.0 ns
     - 6.6 ns
     - 3.1 ns
   * - noise of one reading, the noise-limited resolution
     - 0.32 C rms
     - 0.27 C rms
     - 0.36 C rms

The comparator's bias and extra-current mirrors give most of the jitter, and the ramp current the rest.
The noise budget is 0.2 C rms a reading, and it is not met (noise_reading in signoff/pending).
A single reading resolves about 0.3 C rms, against a quantization step of 0.056 C, so a controller must average readings, and the mean of n conversions lowers the white part of the noise by the square root of n but not the flicker that they share.
Over the eight samples at tt one reading's noise lies between 0.33 C and 0.37 C.
The figures for the mean of 16 conversions and for the worst error with noise are printed by the model bench and were last tabulated for the regulated-cascode comparator, so they are not given here.

Results
-------

Every row of the specification's limits and of the project's own configuration is listed below with its figure at each corner.
The corners are tt (1.8 V, 27 C), ss (1.7 V, -20 C, resistors and capacitors high) and ff (1.9 V, 85 C, resistors and capacitors low), except where a row sets its own temperature or supply.
The benches of the whole circuit simulate the extracted gro_core with the other blocks as schematics.
signoff labels these rows "schematic", because most of their cells are.
Every figure comes from the CI run of commit 6d5d804 on a clean clone, which ended in SIGNOFF OPEN for therm, with only the project's own noise_reading row and the planted fault kick_arm_to_supply failing, both listed in signoff/pending, and SIGNOFF PASS for gro; the stage_delay_spread figures come from the CI run of commit cd7ea85, and gro_core has not changed since.

.. list-table:: Results
   :header-rows: 1
   :widths: 19 14 11 11 11 18 16

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Run
   * - conv_ratio_typ
     - 0.45 to 0.55, tt only
     - 0.53133
     -
     -
     - extracted core
     - conv bench
   * - conv_ratio_corners
     - 0.2 to 1.5
     - 0.5313
     - 0.8997
     - 0.2734
     - extracted core
     - conv bench
   * - conv_count_error
     - at most 1 count
     - 0
     - 1
     - 0
     - extracted core
     - conv bench
   * - conv_escape
     - at most 1 ring period
     - 0.22
     - 0.26
     - 0.45
     - extracted core
     - conv bench
   * - startup_time
     - at most 20 us, 8 samples
     - 13.26 us
     - 13.92 us
     - 11.34 us
     - schematic
     - startup bench
   * - startup_dropout
     - at most 20 us, 8 samples
     - 9.24 us
     - 9.74 us
     - 8.93 us
     - schematic
     - startup bench
   * - startup_slow_return
     - at most 20 us, 8 samples
     - -30.08 us
     - -5.59 us
     - -44.84 us
     - schematic
     - startup bench
   * - startup_settle
     - at most 32 us
     - 18.49 us
     - 18.88 us
     - 16.06 us
     - schematic
     - startup bench
   * - ref_loop_gain
     - at most 0.5
     - 0.341
     - 0.343
     - 0.339
     - schematic
     - stability bench
   * - cmp_phase_margin
     - at least 45 deg
     - 67.3 deg
     - 70.6 deg
     - 58.3 deg
     - schematic
     - stability bench
   * - cmp_offset
     - -15 mV to 15 mV, 8 samples
     - -5.71 mV to 1.50 mV
     - -3.45 mV to 3.42 mV
     - -10.19 mV to -2.23 mV
     - schematic
     - offset bench
   * - supply_current
     - at most 10 uA, tt only
     - 6.24 uA
     -
     -
     - extracted core and routed logic
     - power bench
   * - ring_period
     - at least 2.0 ns, at -20 C and 85 C
     - 3.188 ns
     - 4.554 ns
     - 2.330 ns
     - extracted core
     - ring bench
   * - speed_ss, speed_tt, speed_ff
     - at least 1000 counts, 27 C, 1.8 V
     - 7436
     - 5998
     - 9049
     - extracted core
     - speed bench
   * - speed_rise_slow_to_typical, speed_rise_typical_to_fast
     - at least 1.10
     - 1.2397 (ss to tt), 1.2169 (tt to ff)
     -
     -
     - extracted core
     - speed bench
   * - speed_count_error
     - at most 1 count, 27 C, 1.8 V
     - 0
     - 0
     - 1
     - extracted core
     - speed bench
   * - freeze_count_error
     - at most 1 count, 8 samples at tt
     - 1
     -
     -
     - extracted core
     - freeze bench
   * - idle_current
     - at most 10 nA
     - 0.098 nA
     - 0.086 nA
     - 0.545 nA
     - extracted core
     - idle bench
   * - drift_count_error
     - at most 1 count, ff only
     -
     -
     - 0
     - extracted core
     - drift bench
   * - stage_delay_spread (gro.toml)
     - at most 3 %
     - 1.42 %
     - 1.48 %
     - 1.41 %
     - extracted layout
     - spread bench
   * - temperature_error
     - at most 2.5 C, 8 samples
     - 0.96 C
     - 1.01 C
     - 0.94 C
     - model
     - model bench
   * - temperature_error_stretch
     - at most 1.0 C, stretch
     - 0.96 C, met
     - 1.01 C, missed in 1 of 8 samples
     - 0.94 C, met
     - model
     - model bench
   * - resolution
     - at most 0.1 C
     - 0.0562 C
     - 0.0579 C
     - 0.0583 C
     - model
     - model bench
   * - pulse_supply
     - at most 0.05 %
     - 0.040 %
     - 0.031 %
     - 0.043 %
     - model
     - model bench
   * - model_agreement
     - at most 0.3 %
     - 0.003 %
     - 0.027 %
     - 0.057 %
     - model against extracted core
     - agree bench
   * - logic_failures, logic_unknown_outputs
     - 0, tt only
     - 0, 0
     -
     -
     - RTL and routed netlist in Icarus
     - logic bench
   * - flow_setup_slack_slow, flow_hold_slack_slow
     - at least 0 ns
     - 3.236 ns, 0.216 ns
     -
     -
     - routed logic
     - flow bench
   * - flow_setup_slack_fast, flow_hold_slack_fast
     - at least 0 ns
     - 1.598 ns, 0.100 ns
     -
     -
     - routed logic
     - flow bench
   * - flow_route_violations
     - 0
     - 0
     -
     -
     - routed logic
     - flow bench

The ring_period figure at each corner is the shorter period of -20 C and 85 C.
startup_time, startup_dropout, startup_slow_return and temperature_error give the worst of eight mismatch samples at each corner, and cmp_offset the range of the eight samples.
The four start-up rows and cmp_offset equal lone signoff sims of commit 92ce174, whose reference is that of the CI run; 30 samples of the offset bench at ff give -16.53 mV to -2.23 mV, 1 of them outside the limit, which signoff/pending lists (cmp_offset_samples).
startup_time is a start from a discharged supply, timed from the start of a 10 us supply ramp.
startup_dropout is a restart after the supply has fallen to 0 V in 1 us and stayed off for 1 us, timed from the start of its 1 us return.
startup_slow_return is a second dropout in the same run, 1 us off with a 100 us return, timed from the moment the supply reaches its final value; a negative figure means that the current was back before that.
All end when the ramp current stays within 1 % of its final value, and startup_settle is the time to 0.05 % of the discharged start and of states seeded with the supply up.
After the 1 us dropout the current settles to 0.05 % within 15.5 us in every sample of the same runs, inside half the 64 us hold-off, so a conversion after a dropout keeps its accuracy if the chip's power-on reset asserts rst_n while the supply is low.
Off times of 1 us to 50 us, 10 us edges and returns of 10 us to 1 ms are given in doc/crossings.rst.
On the nominal part (make startup-dropouts, commit 92ce174, schematic), dropouts of 0.2 us and 5 us off with returns of 10 us to 1 ms come back within 11.2 us of the supply reaching its final value at tt, ss and ff, each at -20 C and 85 C and at 1.7 V and 1.9 V.
At the fs crossing at -20 C and 1.7 V a dropout with a 10 us return fails: it takes 25.7 us with a 1 us fall and 34.3 us with a 10 us fall from the start of the return, against 20 us, which signoff/pending lists.
The flow's slow corner is the kit's ss_n40C_1v60 Liberty with qc at 4.554 ns, the shortest ring period of the extracted core at ss.
Its fast corner is ff_100C_1v95 with qc at 2.0 ns, and hold is also checked with the cold ff_n40C_1v95 view, which gives the fast hold figure (0.100 ns, against 0.121 ns hot).
Each corner has a 5 % derate.
The routed logic has no slew, capacitance or fanout violation, no unannotated net and no unconstrained path at any of the three views.
The ripple counter's bits each have a clock of their own, and the paths from the ring's clocks into the clk domain and from rst_n into the ring's clocks are cut one by one in flow/therm.sdc, each with its reason.

The supply current is a sum of two parts, both from the power bench at tt.
The analog blocks, the extracted core and the interface cells draw 3.81 uA on transistors, of which 2.30 uA while idle and 1.52 nC a conversion.
The logic draws 2.33 uA, from OpenSTA's power analysis of the routed netlist at tt with the switching activity of a gate-level run of one conversion and the rest of 1 ms.
Of that, 0.45 uA charges the nets driven from the logic's ports, the free clk net among them, from their routed capacitance and the toggles of the same run, because OpenSTA gives such nets no switching power.
The clock gate's latch, which sees every edge of the free clk, draws 0.50 uA of the rest.
While it runs, the extracted ring draws 223 uA at tt and -20 C (ring bench), about 1.4 uA averaged at 1 kS/s over the 6.39 us that it runs in a conversion at tt.

The model bench gives a sensitivity of the pulse of 0.690 %/K at -20 C and 0.797 %/K at 85 C at tt.
The comparator's delay changes by 1.17 ns over 1.7 V to 1.9 V at tt, over the architecture's 0.5 ns, and temperature_error includes that supply term.
The comparator's and the reference's noise, estimated from .noise, are given under Noise.
signoff/pending gives every open item with its reason.

Behavioural view
----------------

rtl/therm_behavioural.sv is a view of the whole macro for event-driven simulation of the chip.
Its module therm has the pins of the Pins table, with vdd and vss as inputs, and contains the synthesisable logic (therm_digital and the modules that it instantiates, unchanged) together with behavioural models of gro_core and of the reference, ramp and comparator, whose timing is real-valued.
It is compiled with rtl/therm_view_pkg.sv first, then the view and the four RTL files, and it runs in Icarus Verilog with ``-g2012``.
The outputs are unknown unless vdd is 1 and vss is 0.
Verilator 5.046 (``--binary --timing``) runs the view's testbench with the same counts, but it has no unknown state, so without a supply the outputs read 0 there and the testbench's check of them fails (one run outside ``make logic``).

.. list-table:: Parameters and variables of the view
   :header-rows: 1
   :widths: 20 16 16 48

   * - Name
     - Kind
     - Default
     - Function
   * - TEMPERATURE
     - parameter, real
     - 27.0
     - Die temperature in degrees Celsius at the start of the run.
   * - temperature
     - variable, real
     - TEMPERATURE
     - Die temperature, which the testbench may change during the run (for example ``dut.temperature = 85.0``). It is read at every rise of ramp_run.
   * - STAGE_DELAY
     - parameter, real
     - 0.537924
     - Stage delay of the ring in ns.
   * - stage_delay
     - variable, real
     - STAGE_DELAY
     - Stage delay, which the testbench may change during the run.

The front-end model raises cmp one pulse width after ramp_run rises and clears it when ramp_run falls.
The pulse width is the one that the typical part's trim reads back as the set temperature, so the view's counts read back that temperature within their quantization.
rtl/therm_view_pkg.sv holds it at every whole degree from -40 C to 125 C, and the view interpolates linearly between degrees, which moves the reading by at most 0.0034 C (0.0016 C from -20 C to 85 C).
Outside that range the pulse of the nearest end is used and a warning is printed.
The package is generated by model/view_pulse.py, which inverts the model's own reading (model/therm_model.py) with the trim ratios 0.645695 at 0 C and 0.38375 at 70 C (model bench, tt, nominal sample, CI run of commit f522331, the same in that of 6d5d804) and the fixed k2.
The package also holds those constants, so that a chip testbench can form temperature from the counts in the same way.
At 27 C the pulse is 2128.2 ns, a ratio of 0.53205, against 0.53133 in the whole-circuit conversion at tt (conv bench, extracted core, CI run of commit 6d5d804).
Below -20 C and above 85 C the table extends the trim's reading beyond the range that the model covers.

The ring model forms en from ramp_run, cmp, window_en, test_sel and test_window as gro_core does, and steps through the six valid states of the phase latches once a stage delay while en is high.
A gate that closes in the middle of a stage keeps the time already spent, so the next gate completes that stage first, as the frozen ring does.
From reset until its first gate the ring is held in the state with node a low (a, b, c = 0, 1, 0).
The default stage delay is that of 7436 counts in the 4 us test-mode window at 27 C and 1.8 V (speed bench, extracted core, tt, CI run of commit 6d5d804).
The ss and ff counts of the same run, 5998 and 9049, correspond to 0.6669 ns and 0.4420 ns.

The view leaves out the dependence of the pulse on supply, process and mismatch, the curvature error that the fixed correction leaves on a real part (0.80 C at tt in the model), and every kind of noise.
The stage delay does not follow temperature or supply unless the testbench changes it.
The reference's start-up, the supply current, the delays of the interface cells, and metastability in the phase latches and the synchronisers are not modelled.
The view is deterministic.

The logic bench (``make logic``, tests/logic/view_tb.sv run by tests/logic/run.py) runs the view through one conversion at each temperature of the table below and through two tester windows, one at the default stage delay and one at that of ss.
The testbench checks done and the flags, and checks that each count lies within one count of the gate's length over the stage delay.
run.py reads every conversion's counts back through the model's trim and counts a miss in logic_failures when the reading differs from the set temperature by more than the change caused by one count in each gate.
-7.5 C lies between two points of the table, so it exercises the interpolation.

.. list-table:: Conversions of the view (logic bench, make logic)
   :header-rows: 1

   * - Set temperature
     - count_sense
     - count_window
     - Read back
     - Allowed difference
   * - 27 C
     - 3957
     - 7436
     - 26.976 C
     - 0.054 C
   * - -20 C
     - 5567
     - 7436
     - -20.002 C
     - 0.041 C
   * - 85 C
     - 2514
     - 7436
     - 85.012 C
     - 0.061 C
   * - -7.5 C
     - 5070
     - 7436
     - -7.500 C
     - 0.045 C

The tester windows of 80 and 96 clk cycles gave 4647 counts at 0.537924 ns (4647.5 expected) and 4499 at 0.6669 ns (4498.5 expected).
tests/test_view.py checks that rtl/therm_view_pkg.sv matches a fresh run of model/view_pulse.py and that the view's pins match the Pins table, so the package must be regenerated (``python3 model/view_pulse.py``) whenever the model's reading or the trim constants change.

Plots
-----

The plots are written by ``make datasheet`` (doc/datasheet.py, which needs matplotlib).
It runs the model bench at tt, ss and ff with eight mismatch samples and reads the power and speed figures from the last ``make signoff``.
Each plot names the run that it comes from, here the model bench run by ``make datasheet`` and the ``make signoff`` of the CI run of commit cd7ea85, on the circuits before the replica-biased comparator and the lengthened reference mirrors; the plots were not made again for the present circuits.

.. figure:: ratio.png

   Count ratio against temperature at 1.8 V at each corner, with the mismatch samples (model).

.. figure:: error.png

   Error after trim and correction against temperature over 1.7 V to 1.9 V, with the mismatch samples (model).

.. figure:: supply.png

   Average supply current at 1 kS/s at tt, split into analog blocks, interface cells, ring and logic as far as the power bench separates them (schematic and extracted core, power bench).

.. figure:: speed.png

   Test-mode count in a 4 us window at 27 C and 1.8 V at the three corners (extracted core, speed bench).
