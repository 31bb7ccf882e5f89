Offset record of the model
==========================

The real-number model calibrated two draws of 1000 offsets at code 0 (v0). Every other parameter (the weights and steps, the op-amp's gain and pole, the comparator offset and the mode shift) is the nominal typical run's, from the agree bench. The figures are from the model, fed by block runs with every leaf extracted.

The record was made on 2026-12-25 by::

    signoff run signoff/autonul.toml
    make record

Normal draw
-----------

Each v0 is drawn from a normal distribution with the mean and standard deviation of the 30 mismatch samples of the model bench at the typical corner, with the seed 20261224.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples behind the spread
     - 30
   * - Mean of v0 over the samples
     - -15.428 mV
   * - Standard deviation of v0
     - 0.961 mV
   * - Nominal v0
     - -15.563 mV
   * - Offsets calibrated
     - 1000
   * - Within 200 uV after calibration
     - 1000 (100.0%)
   * - Worst offset after calibration
     - -18.4 uV (run 488, v0 -17.366 mV)
   * - Least final code
     - 1572
   * - Greatest final code
     - 2693
   * - Bits set in some final codes and clear in others
     - 12 of 12

No run ended outside 200 uV.

Uniform draw
------------

Each v0 is drawn evenly from -25.563 mV to -5.563 mV, the nominal v0 with 10 mV either side, with the seed 7919. It is there to make the search keep and clear every bit, and the last row of the table gives the bits that ended both set and clear.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Offsets calibrated
     - 1000
   * - Within 200 uV after calibration
     - 1000 (100.0%)
   * - Worst offset after calibration
     - -18.5 uV (run 597, v0 -19.842 mV)
   * - Least final code
     - 649
   * - Greatest final code
     - 3666
   * - Bits set in some final codes and clear in others
     - 12 of 12

No run ended outside 200 uV.
