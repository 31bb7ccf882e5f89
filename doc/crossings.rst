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
temperature. Every bench ran with the opamp, compmirror, ladder and
collectors extracted from their layouts and the other blocks (gmref among
them) from their schematics, without mismatch. The command, run on 2026-12-24
(8 min 19 s wall on 8 cores, which the end of a whole run shared):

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

Each row line as signoff printed it (signoff says "on the schematic" because
gmref, trimdrive, inswitch, fbnet, comparator and digbuf stay schematics):

::

    row pm_follower, met on the schematic: 61.162 deg (at least 50) at slow_passive_low temp=125; 12 values from 61.162 to 81.707
    row bw_gain32, met on the schematic: 230.596 kHz (at least 200) at fast_passive_high temp=125; 12 values from 230.6 to 472.33
    row gain4, met on the schematic: 4.06189 (at least 3.4, at most 4.6) at fast_passive_high temp=125; 12 values from 3.9421 to 4.0619
    row gain8, met on the schematic: 7.79642 (at least 6.8, at most 9.2) at slow_passive_low temp=-40; 12 values from 7.7964 to 8.1623
    row gain16, met on the schematic: 15.2623 (at least 13.6, at most 18.4) at slow_passive_low temp=-40; 12 values from 15.262 to 16.444
    row gain32, met on the schematic: 29.3616 (at least 27.2, at most 36.8) at slow_passive_low temp=-40; 12 values from 29.362 to 33.273
    row pm_loop, met on the schematic: 70.8349 deg (at least 50) at slow_passive_low gain=4 temp=125; 48 values from 70.835 to 91.309
    row trim_range, met on the schematic: 14.8362 mV (at least 10) at slow_cold temp=-40; 12 values from 14.836 to 18.007
    row trim_gap, met on the schematic: 35.601 uV (at most 80) at fast_passive_high temp=27; 12 values from 27.897 to 35.601
    row offset_cal_tt, met on the schematic: 21.8308 uV (at most 200) at slow_cold; 4 values from 0.63199 to 21.831
    row offset_cal, met on the schematic: 21.8308 uV (at most 200) at slow_cold; 4 values from 0.63199 to 21.831
    row done_time, met on the schematic: 1.315 ms (at most 1.5) at slow_cold; 4 values from 1.315 to 1.315
    row calib_gain, met on the schematic: 29.3522 (at least 27.2, at most 36.8) at slow_passive_low; 4 values from 29.352 to 32.989
    row strobe_margin, met on the schematic: 24.98 us (at least 20) at slow_cold; 4 values from 24.98 to 24.987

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
     - 58.1 deg
     - slow_passive_low, 125 C
   * - follower
     - dc_gain_db
     - 60.4 dB
     - fast_hot_low, 125 C
   * - trim
     - ladder_vsd_code0_v, ladder source at code 0
     - 0.261 V
     - slow_cold, -40 C
   * - trim
     - ladder_bias_code0_ua, gmref's bias of the ladder (greatest)
     - 3.17 uA
     - slow_cold, -40 C
   * - trim
     - collector_gate_max_code0_v, LA or LB (greatest)
     - 0.569 V
     - slow_cold, -40 C
   * - trim
     - collector_vds_min_code0_v
     - 0.800 V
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
     - 1.009 uA
     - slow_passive_low, -40 C
   * - trim
     - superposition_uv (printed, no limit)
     - 570 uV worst
     - fast_passive_high, -40 C
   * - calib
     - strobe_margin_us, STROBE to the sampling edge
     - 24.98 us
     - slow_cold
   * - calib
     - gmref_settle_us, VBT within 5 mV after the 10 us supply ramp (greatest)
     - 9.98 us
     - fast_passive_high
   * - calib
     - code (final)
     - 2244 to 2400
     - fast_hot_low, fast_passive_high

No block stopped working and no row was missed at a crossing corner, so no
case was added as a row. gmref's divider draws 1.009 uA from REF at
slow_passive_low, -40 C, 0.9% above the 1 uA of the plan, which no row holds.
It is listed in signoff/pending.
