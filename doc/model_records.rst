Long records on the model
=========================

Made by ``make model-records`` from the model parameters that the CI run of 1f56170 fitted at each corner.
Each record is a 1024-point coherent spectrum of the held samples, tone in bin 461 of 2 MS/s at 0.55 V peak in range 1 and 0.275 V in range 2 (1.1 Vppd at the output).
The model holds no distortion term, so its spectrum shows the seeded noise, and with the noise off what remains lies 100 dB or more below the tone.

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - noise
     - SFDR (dBc)
     - THD (dB)
     - SNDR (dB)
   * - tt
     - 1
     - off
     - 142.7
     - -142.7
     - 142.7
   * - tt
     - 1
     - on
     - 84.3
     - -84.9
     - 65.9
   * - tt
     - 2
     - off
     - 115.0
     - -114.9
     - 114.9
   * - tt
     - 2
     - on
     - 78.3
     - -78.9
     - 59.9
   * - ss_cold
     - 1
     - off
     - 109.7
     - -109.6
     - 109.6
   * - ss_cold
     - 1
     - on
     - 85.4
     - -86.1
     - 67.0
   * - ss_cold
     - 2
     - off
     - 110.5
     - -110.4
     - 110.4
   * - ss_cold
     - 2
     - on
     - 79.4
     - -80.0
     - 61.0
   * - ss_hot
     - 1
     - off
     - 119.2
     - -119.1
     - 119.1
   * - ss_hot
     - 1
     - on
     - 83.8
     - -84.5
     - 65.4
   * - ss_hot
     - 2
     - off
     - 100.6
     - -100.5
     - 100.5
   * - ss_hot
     - 2
     - on
     - 77.8
     - -78.4
     - 59.4
   * - ff_hot
     - 1
     - off
     - 141.0
     - -140.9
     - 140.9
   * - ff_hot
     - 1
     - on
     - 83.0
     - -83.6
     - 64.5
   * - ff_hot
     - 2
     - off
     - 114.3
     - -114.2
     - 114.2
   * - ff_hot
     - 2
     - on
     - 76.9
     - -77.6
     - 58.5
