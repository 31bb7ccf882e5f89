Offset record of the model
==========================

The real-number model calibrated 1000 offsets. Each run draws the offset at code 0 (v0) from a normal distribution with the mean and standard deviation of the 30 mismatch samples of the model bench at the typical corner, with the seed 20261224. Every other parameter (the weights, the bow, the op-amp's gain and pole, the comparator offset and the mode shift) is the nominal typical run's, from the agree bench. The figures are from the model, fed by block runs on the extracted core.

The record was made on 2026-12-24 by::

    signoff run signoff/autonul.toml
    make record

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples behind the spread
     - 30
   * - Mean of v0 over the samples
     - -24.606 mV
   * - Standard deviation of v0
     - 0.888 mV
   * - Nominal v0
     - -24.761 mV
   * - Offsets calibrated
     - 1000
   * - Within 200 uV after calibration
     - 1000 (100.0%)
   * - Worst offset after calibration
     - -44.4 uV (run 284, v0 -24.441 mV)

No run ended outside 200 uV.
