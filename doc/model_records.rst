Long records on the model
=========================

Made by ``make model-records`` from the model parameters that CI run of 23cca7c fitted at each corner.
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
     - 143.0
     - -143.0
     - 143.0
   * - tt
     - 1
     - on
     - 84.3
     - -84.9
     - 65.9
   * - tt
     - 2
     - off
     - 115.1
     - -115.0
     - 115.0
   * - tt
     - 2
     - on
     - 78.3
     - -78.9
     - 59.9
   * - ss_cold
     - 1
     - off
     - 121.9
     - -121.8
     - 121.8
   * - ss_cold
     - 1
     - on
     - 85.5
     - -86.1
     - 67.1
   * - ss_cold
     - 2
     - off
     - 116.6
     - -116.5
     - 116.5
   * - ss_cold
     - 2
     - on
     - 79.5
     - -80.1
     - 61.0
   * - ss_hot
     - 1
     - off
     - 117.7
     - -117.6
     - 117.6
   * - ss_hot
     - 1
     - on
     - 84.0
     - -84.6
     - 65.5
   * - ss_hot
     - 2
     - off
     - 98.2
     - -98.2
     - 98.2
   * - ss_hot
     - 2
     - on
     - 77.9
     - -78.5
     - 59.5
   * - ff_hot
     - 1
     - off
     - 140.1
     - -140.0
     - 140.0
   * - ff_hot
     - 1
     - on
     - 82.8
     - -83.5
     - 64.4
   * - ff_hot
     - 2
     - off
     - 113.2
     - -113.1
     - 113.1
   * - ff_hot
     - 2
     - on
     - 76.8
     - -77.5
     - 58.4
