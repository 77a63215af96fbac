Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges that the four sign-off corners leave out: slow and cold, fast and hot at low supply, passives against transistors, and the skewed processes at both ends of the temperature range. The table is written by ``make crossings`` (scripts/crossings.py, configuration benches/crossings.toml), which ran the commands given below each bench. Each row gives the figure at its worst corner, judged against the row's limit of the sign-off configuration. An exit code given as unrecorded belongs to a log that an earlier version of the script wrote without it.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ss_cold
     - ss, 1.71 V, -20 C, res and cap high
   * - ff_lowv_hot
     - ff, 1.71 V, 85 C, res and cap low
   * - ss_cold_rclow
     - ss, 1.71 V, -20 C, res and cap low
   * - ff_hot_rchigh
     - ff, 1.89 V, 85 C, res and cap high
   * - sf_cold
     - sf, 1.71 V, -20 C
   * - sf_hot
     - sf, 1.71 V, 85 C
   * - fs_cold
     - fs, 1.71 V, -20 C
   * - fs_hot
     - fs, 1.71 V, 85 C

Commit: 19f8012. Items not met or not run: 1.

stb (sh_ota, sh_cmfb)
~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/crossings.toml stb --corner ss_cold,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 8 --out build/crossings/stb`` exited with 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Figure
     - Status
   * - phase_margin
     - fs_hot gain=2
     - 88.7262 deg (at least 60)
     - met on the schematic
   * - cm_phase_margin
     - ss_cold_rclow gain=2
     - 89.7639 deg (at least 45)
     - met on the schematic

start (sh_bias)
~~~~~~~~~~~~~~~

``signoff sim benches/crossings.toml start --corner ss_cold,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 8 --out build/crossings/start`` exited with 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Figure
     - Status
   * - ready_valid
     - ss_cold
     - 0 (at most 0)
     - met on the schematic
   * - startup
     - ss_cold
     - 2.0055 us (at most 10)
     - met on the schematic

phases (sh_phases)
~~~~~~~~~~~~~~~~~~

``signoff sim benches/crossings.toml phases --corner ss_cold,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 8 --out build/crossings/phases`` exited with 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Figure
     - Status
   * - hold_start
     - ff_hot_rchigh
     - 4.7306 ns (at most 5)
     - met on the schematic
   * - hold_window
     - ff_hot_rchigh
     - 7.557 ns (at least 6)
     - met on the schematic
   * - non_overlap_fall
     - ff_hot_rchigh
     - 6.905 ns (at least 2)
     - met on the schematic
   * - non_overlap_fall_early
     - ff_hot_rchigh
     - 7.298 ns (at least 2)
     - met on the schematic
   * - non_overlap
     - ff_lowv_hot
     - 2.2146 ns (at least 2)
     - met on the schematic
   * - non_overlap_range2
     - ff_lowv_hot
     - 2.1996 ns (at least 2)
     - met on the schematic
   * - early_phase_lead
     - fs_cold
     - 1.1333 ns (at least 1)
     - met on the schematic
   * - early_phase_lead_range2
     - fs_cold
     - 1.1377 ns (at least 1)
     - met on the schematic

func (sh_core, sh_seq)
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/crossings.toml func --corner ss_cold,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 8 --out build/crossings/func`` exited with 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Figure
     - Status
   * - output_cm
     - ff_hot_rchigh
     - 9.17479 mV (at most 25)
     - met on the schematic
   * - gain_range2
     - sf_cold
     - 2.000604 (at least 1.98, at most 2.02)
     - met on the schematic
   * - gain_range2_tt
     - sf_cold
     - 2.000604 (at least 1.98, at most 2.02)
     - met on the schematic
   * - gain_range1
     - sf_hot
     - 1.000158 (at least 0.99, at most 1.01)
     - met on the schematic
   * - function
     - ss_cold
     - 0.08361544 mV (at most 1.2)
     - met on the schematic
   * - function_tt
     - ss_cold
     - 0.08361544 mV (at most 1.2)
     - met on the schematic

wake (sh_seq, sh_bias)
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/crossings.toml wake --corner ss_cold,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 8 --out build/crossings/wake`` exited with 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Figure
     - Status
   * - wake_error
     - ff_lowv_hot
     - 0.0991 mV (at most 1.2)
     - met on the schematic
   * - wake_ready
     - ss_cold
     - 2.4911 us (at most 3)
     - met on the schematic
   * - wake_settled
     - ss_cold_rclow
     - 0.0619 mV (at most 0.1)
     - met on the schematic

noise (sh_ota, sh_array)
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/crossings.toml noise --corner ss_cold,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 8 --out build/crossings/noise`` exited with 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Figure
     - Status
   * - noise
     - ff_lowv_hot
     - 239.088 uVrms (at most 250)
     - met on the schematic
   * - noise_stretch
     - ff_lowv_hot
     - 239.088 uVrms (at most 180)
     - missed on the schematic
