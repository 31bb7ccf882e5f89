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
collectors extracted from their layouts and the other blocks from their
schematics, without mismatch. The command, run on 2026-12-24 (2 min 51 s wall
on 8 cores):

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
trimdrive, inswitch, fbnet, comparator and digbuf stay schematics):

::

    row pm_follower, met on the schematic: 66.2132 deg (at least 50) at slow_passive_low temp=125; 12 values from 66.213 to 86.684
    row bw_gain32, met on the schematic: 239.05 kHz (at least 200) at fast_passive_high temp=125; 12 values from 239.05 to 470
    row pm_loop, met on the schematic: 72.9263 deg (at least 50) at slow_passive_low gain=4 temp=125; 48 values from 72.926 to 90.693
    row trim_range, met on the schematic: 19.0358 mV (at least 10) at slow_cold temp=-40; 12 values from 19.036 to 30.044
    row trim_gap, met on the schematic: 54.498 uV (at most 80) at fast_passive_high temp=27; 12 values from 38.48 to 54.498
    row offset_cal_tt, met on the schematic: 41.3157 uV (at most 200) at fast_hot_low; 4 values from 4.9504 to 41.316
    row offset_cal, met on the schematic: 41.3157 uV (at most 200) at fast_hot_low; 4 values from 4.9504 to 41.316
    row done_time, met on the schematic: 1.315 ms (at most 1.5) at slow_cold; 4 values from 1.315 to 1.315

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
     - slow_cold and slow_passive_low, -40 C
   * - follower
     - pm_az_deg, reset follower through the AZ switch
     - 62.9 deg
     - slow_passive_low, 125 C
   * - follower
     - dc_gain_db
     - 64.1 dB
     - fast_hot_low, 125 C
   * - trim
     - ladder_vsd_code0_v, ladder source at code 0
     - 0.243 V
     - slow_cold and slow_passive_low, -40 C
   * - trim
     - collector_vds_min_code0_v
     - 0.779 V
     - slow_cold and slow_passive_low, -40 C
   * - trim
     - mirror_vsd_min_code0_v
     - 0.854 V
     - slow_cold, -40 C
   * - trim
     - superposition_uv (printed, no limit)
     - 1154 uV worst
     - fast_passive_high, 27 C
   * - calib
     - strobe_margin_us, STROBE to the sampling edge
     - 24.98 us
     - slow_cold
   * - calib
     - code (final)
     - 2241 to 2314
     - slow_passive_low, fast_passive_high

No block stopped working and no row was missed at a crossing corner, so no
case was added as a row and none is listed as pending.
