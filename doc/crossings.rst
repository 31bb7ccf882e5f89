Crossing runs
=============

The locked corners of the specification pair slow transistors with the low
supply, cold and high passives, and fast transistors with the high supply,
hot and low passives. The crossing runs take the other pairings that the
specification's ranges allow: slow and cold, fast and hot at 1.62 V, and the
passives against the transistors. They are kept outside CI, in
crossings/crossings.toml, which includes signoff/autonul.toml and adds these
corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - res_high_po and MIM
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - fast_hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
   * - slow_passive_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - fast_passive_high
     - ff
     - 1.98 V
     - 125 C
     - high

The benches that sweep temperature (follower, closed, loop, trim) run -40, 27
and 125 C at each of these corners; calib runs at the corner's own
temperature. Every bench ran with all ten leaves extracted from their
layouts, with the cascoded trim chain and without mismatch. The command, run
on 2026-12-25 (5 min 35 s wall and 29 min of CPU on 8 cores, AMD EPYC):

::

    make crossings

which runs, for each of follower, closed, loop, trim and calib,

::

    signoff sim crossings/crossings.toml BENCH \
      --corner slow_cold,fast_hot_low,slow_passive_low,fast_passive_high --samples 0

and keeps each bench's log in build/crossings/. The comparator has no bench
of its own; calib runs it inside the whole circuit.

What each run printed
---------------------

Each row line as signoff printed it:

::

    row pm_follower, met: 61.4393 deg (at least 50) at slow_passive_low temp=125; 12 values from 61.439 to 81.987
    row bw_gain32, met: 230.989 kHz (at least 200) at fast_passive_high temp=125; 12 values from 230.99 to 474.15
    row gain4, met: 4.06268 (at least 3.4, at most 4.6) at fast_passive_high temp=125; 12 values from 3.939 to 4.0627
    row gain8, met: 7.785 (at least 6.8, at most 9.2) at slow_passive_low temp=-40; 12 values from 7.785 to 8.1701
    row gain16, met: 15.2245 (at least 13.6, at most 18.4) at slow_passive_low temp=-40; 12 values from 15.225 to 16.472
    row gain32, met: 29.2672 (at least 27.2, at most 36.8) at slow_passive_low temp=-40; 12 values from 29.267 to 33.35
    row pm_loop, met: 70.8774 deg (at least 50) at slow_passive_low gain=4 temp=125; 48 values from 70.877 to 91.279
    row trim_range, met: 14.3787 mV (at least 10) at slow_cold temp=-40; 12 values from 14.379 to 15.92
    row trim_gap, met: 29.246 uV (at most 80) at fast_passive_high temp=27; 12 values from 27.142 to 29.246
    row chain_gain_temperature, met: 0.0566688 % (at most 1) at fast_passive_high; 4 values from 0.0443 to 0.056669
    row offset_cal_tt, met: 28.8876 uV (at most 200) at fast_passive_high; 4 values from 1.6119 to 28.888
    row offset_cal, met: 28.8876 uV (at most 200) at fast_passive_high; 4 values from 1.6119 to 28.888
    row done_time, met: 1.315 ms (at most 1.5) at slow_cold; 4 values from 1.315 to 1.315
    row calib_gain, met: 29.2581 (at least 27.2, at most 36.8) at slow_passive_low; 4 values from 29.258 to 33.097
    row strobe_margin, met: 24.973 us (at least 20) at slow_cold; 4 values from 24.973 to 24.984

Margins that the benches print beside the rows, least value over the
crossing corners and temperatures:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Least (or worst)
     - Where
   * - follower
     - tail_vsd_v, input pair tail source-drain voltage
     - 0.205 V
     - slow_cold, -40 C
   * - follower
     - pm_az_deg, reset follower through the AZ switch
     - 58.4 deg
     - slow_passive_low, 125 C
   * - follower
     - dc_gain_db
     - 60.5 dB
     - fast_hot_low, 125 C
   * - trim
     - ladder_vsd_code0_v, ladder source at code 0
     - 0.261 V
     - slow_cold, -40 C
   * - trim
     - ladder_bias_code0_ua, gmref's bias of the ladder (greatest)
     - 3.12 uA
     - fast_passive_high, -40 C
   * - trim
     - collector_gate_max_code0_v, LA or LB (greatest)
     - 0.571 V
     - slow_cold, -40 C
   * - trim
     - collector_vds_min_code0_v, the cascoded collector output MA or MB
     - 0.389 V
     - slow_cold, -40 C
   * - trim
     - mirror_vsd_min_code0_v
     - 0.793 V
     - slow_cold, -40 C
   * - trim
     - replica_vsd_a_code0_v and replica_vsd_b_code0_v, gmref's replica pair
     - 0.356 V
     - fast_passive_high, 125 C
   * - trim
     - vbt_code0_v, gmref's PMOS diode
     - 0.427 V
     - slow_cold, -40 C
   * - trim
     - gmref_divider_ua, current from REF (greatest)
     - 0.955 uA
     - slow_passive_low, -40 C
   * - trim
     - superposition_uv (printed, no limit)
     - 108 uV worst
     - fast_passive_high, -40 C
   * - trim
     - chain_gain_drift_pct, the trim chain's gain from -40 to 125 C (greatest change)
     - 0.057%
     - fast_passive_high
   * - calib
     - strobe_margin_us, STROBE to the sampling edge
     - 24.97 us
     - slow_cold
   * - calib
     - gmref_settle_us, VBT within 5 mV after the 10 us supply ramp (greatest)
     - 9.98 us
     - fast_passive_high
   * - calib
     - code (final)
     - 2242 to 2402
     - fast_hot_low, fast_passive_high

No block stopped working and no row was missed at a crossing corner, so no
case was added as a row. gmref's divider draws 0.955 uA from REF at most, at
slow_passive_low, -40 C, inside the 1 uA of the plan, and gmref's bias of the
ladder stays at or below 3.12 uA, inside the 4 uA of the plan.
