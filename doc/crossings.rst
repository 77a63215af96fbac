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

Items not met or not run: 0.

stb (sh_ota, sh_cmfb)
~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/crossings.toml stb --corner ss_cold,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 8 --out build/crossings/stb`` exited with an unrecorded code.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Figure
     - Status
   * - phase_margin
     - ff_hot_rchigh gain=2
     - 88.8453 deg (at least 60)
     - met on the schematic
   * - cm_phase_margin
     - ss_cold_rclow gain=2
     - 89.8957 deg (at least 45)
     - met on the schematic

start (sh_bias)
~~~~~~~~~~~~~~~

``signoff sim benches/crossings.toml start --corner ss_cold,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 8 --out build/crossings/start`` exited with an unrecorded code.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Figure
     - Status
   * - startup
     - fs_cold
     - 8.0055 us (at most 10)
     - met on the schematic
   * - ready_valid
     - ss_cold
     - 0 (at most 0)
     - met on the schematic

phases (sh_phases)
~~~~~~~~~~~~~~~~~~

``signoff sim benches/crossings.toml phases --corner ss_cold,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 8 --out build/crossings/phases`` exited with an unrecorded code.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Figure
     - Status
   * - hold_start
     - ff_hot_rchigh
     - 4.7274 ns (at most 5)
     - met on the schematic
   * - hold_window
     - ff_hot_rchigh
     - 7.552 ns (at least 6)
     - met on the schematic
   * - non_overlap_fall
     - ff_hot_rchigh
     - 6.902 ns (at least 2)
     - met on the schematic
   * - non_overlap
     - ff_lowv_hot
     - 2.2118 ns (at least 2)
     - met on the schematic
   * - early_phase_lead
     - fs_cold
     - 1.1337 ns (at least 1)
     - met on the schematic

func (sh_core, sh_seq)
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/crossings.toml func --corner ss_cold,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 8 --out build/crossings/func`` exited with an unrecorded code.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Figure
     - Status
   * - gain_range1
     - ss_cold
     - 0.999634 (at least 0.99, at most 1.01)
     - met on the schematic
   * - gain_range2
     - ss_cold
     - 1.99916 (at least 1.98, at most 2.02)
     - met on the schematic
   * - function
     - ss_cold_rclow
     - 0.3157655 mV (at most 1.2)
     - met on the schematic
   * - function_tt
     - ss_cold_rclow
     - 0.3157655 mV (at most 1.2)
     - met on the schematic

wake (sh_seq, sh_bias)
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/crossings.toml wake --corner ss_cold,ff_lowv_hot,ss_cold_rclow,ff_hot_rchigh,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 8 --out build/crossings/wake`` exited with an unrecorded code.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Figure
     - Status
   * - wake_error
     - fs_cold
     - 0.2392 mV (at most 1.2)
     - met on the schematic
   * - wake_ready
     - ss_cold
     - 1.9902 us (at most 3)
     - met on the schematic
