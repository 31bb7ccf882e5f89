Offset record of the model
==========================

The real-number model calibrated two draws of 1000 offsets at code 0 (v0). Every other parameter (the weights, the bow, the op-amp's gain and pole, the comparator offset and the mode shift) is the nominal typical run's, from the agree bench. The figures are from the model, fed by block runs with every leaf extracted.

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
     - -16.792 mV
   * - Standard deviation of v0
     - 0.953 mV
   * - Nominal v0
     - -16.903 mV
   * - Offsets calibrated
     - 1000
   * - Within 200 uV after calibration
     - 1000 (100.0%)
   * - Worst offset after calibration
     - -20.0 uV (run 393, v0 -18.176 mV)
   * - Least final code
     - 1604
   * - Greatest final code
     - 2656
   * - Bits set in some final codes and clear in others
     - 12 of 12

No run ended outside 200 uV.

Uniform draw
------------

Each v0 is drawn evenly from -26.903 mV to -6.903 mV, the nominal v0 with 10 mV either side, with the seed 7919. It is there to make the search keep and clear every bit, and the last row of the table gives the bits that ended both set and clear.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Offsets calibrated
     - 1000
   * - Within 200 uV after calibration
     - 1000 (100.0%)
   * - Worst offset after calibration
     - -20.9 uV (run 177, v0 -8.283 mV)
   * - Least final code
     - 708
   * - Greatest final code
     - 3608
   * - Bits set in some final codes and clear in others
     - 12 of 12

No run ended outside 200 uV.
