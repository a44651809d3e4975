Run tables
==========

Run times, step convergence, the crossings of the ranges and the merged-finger extraction, each with the
command or run that made it. Figures are from the schematics of lna, bias and gate_driver with the
extracted tx_switch and rx_switch.

Run times in CI
---------------
The CI run of commit f46dc33 (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 929 s of wall time
in all, against the 30 minutes that CI aims at. Each cell is the wall time of one bench run at that corner,
as benches/run_times.py reads it from the run's folder after each configuration, and for mismatch the sum
over its samples with their count. The corners of one bench run side by side, so these are times on a shared
machine with one ngspice thread a run. The sequence, the longest transistor bench, takes 164 to 167 s a
corner against its 8-minute limit, switch_stress 112 to 121 s, tx_stress 89 to 96 s, the model bench 76 to
79 s and the sequencer's flow 80 s. The sequencer's three benches run once, without a corner (their times
stand under tt). The last three rows are from signoff/tx_switch.toml and signoff/rx_switch.toml; the other
rows from signoff/shivra.toml, where the temp_125 columns are the runs at 125 C. The planted faults took
470 s of the shivra run (six faults, each rebuilt and its bench rerun). The CI run of commit cd9b796, with
switch_stress at a 50 ps step, took 835 s; the one of commit b83a65e, before the stress benches, 388 s.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 12 12

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_cold_temp_125
     - tt_temp_125
   * - gate_drive
     - 5 s
     - 5 s, 8 samples 39 s
     - 5 s, 8 samples 39 s
     - 5 s
     -
     -
   * - model
     - 76 s
     - 76 s
     - 77 s
     - 79 s
     -
     -
   * - pd_current
     - 2 s
     - 2 s
     - 2 s
     - 2 s
     - 2 s
     -
   * - rx_blocker
     - 10 s
     - 10 s
     - 10 s
     - 11 s
     - 10 s
     - 10 s
   * - rx_current
     - 2 s, 8 samples 16 s
     - 2 s
     - 2 s
     - 2 s
     -
     -
   * - rx_gain
     - 8 samples 7 s
     - 8 samples 8 s
     - 8 samples 7 s
     - 8 samples 7 s
     -
     -
   * - rx_nf
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
     -
   * - rx_s11
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
     -
   * - rx_stability
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
     -
   * - rx_tx_isolation
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
     -
   * - sequence
     - 167 s
     - 165 s
     - 164 s
     - 166 s
     -
     -
   * - sequencer_bench
     - 8 s
     -
     -
     -
     -
     -
   * - sequencer_flow
     - 80 s
     -
     -
     -
     -
     -
   * - sequencer_reset
     - 5 s
     -
     -
     -
     -
     -
   * - switch_stress
     - 113 s
     - 121 s
     - 113 s
     - 112 s
     -
     -
   * - tx_compression
     - 9 s
     - 10 s
     - 10 s
     - 10 s
     -
     -
   * - tx_il
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
     -
   * - tx_isolation
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
     -
   * - tx_stress
     - 92 s
     - 96 s
     - 94 s
     - 89 s
     - 90 s
     - 90 s
   * - tx_switch_il
     - 1 s
     - 2 s
     - 1 s
     - 1 s
     -
     -
   * - tx_switch_isolation
     - 2 s
     - 2 s
     - 2 s
     - 1 s
     -
     -
   * - rx_switch_isolation
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
     -

Step convergence
----------------
`make convergence` (benches/convergence.py) on a clean clone of commit ea1ff5b runs tx_compression, the
sequence, tx_stress, rx_blocker and switch_stress as in sign-off, then reruns each run's decks with the step
and the step limit halved, and with Gear integration. switch_stress's rows are from the same script with
`--benches switch_stress` on commit b573507, after its step limit went from 50 to 12.5 ps: at 50 ps its 1.8 V
figure moved by 0.069 V at tt (1.837 V, 1.906 V at half the step, 1.874 V with Gear; doc/design_notes.rst,
Switching bench). Each cell is the sign-off figure and, in brackets, the largest difference of the two
reruns from it. Every figure holds within 0.03 V, 0.08 dB and 0.5 ns: the largest are tx_stress's junction
figure (0.027 V at ff_cold), switch_stress's 1.8 V figure (0.020 V at tt), the sequence's RX gain (0.08 dB
at ss_hot) and its wake-up (0.41 ns at ss_hot). CI keeps its settings: tx_compression at a 5 ps step, the
sequence at a 7.4903 ps step limit, tx_stress and rx_blocker at 4.9871 ps, switch_stress at 12.5 ps, all
trapezoidal. reset_junction_forward_v is switch_stress's reset case, printed apart and gating no row. The gap
between final_gain_db and final_gain_ac_db at ss_hot is the .ac reading of off switches at 0 V
(doc/design_notes.rst), not a step effect: it holds in all three runs.

.. list-table::
   :header-rows: 1
   :widths: 16 24 15 15 15 15

   * - Bench
     - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - tx_compression
     - gain_drop_db
     - 0.006048 (0.000871)
     - 0.01232 (0.00126)
     - 0.007261 (0.00116)
     - 0.003144 (0.000586)
   * - tx_compression
     - gain_small_db
     - -1 (2e-05)
     - -1.145 (3e-05)
     - -1.005 (2e-05)
     - -0.9389 (2e-06)
   * - tx_compression
     - gain_large_db
     - -1.006 (0.00084)
     - -1.157 (0.00126)
     - -1.013 (0.0012)
     - -0.942 (0.000588)
   * - tx_compression
     - body_forward_v
     - 0.1687 (0.0126)
     - 0.1612 (0.00589)
     - 0.1524 (0.00999)
     - 0.1836 (0.00963)
   * - tx_compression
     - dnw_min_v
     - 1.65 (0.00011)
     - 1.291 (0.00087)
     - 1.277 (0.0005)
     - 2.019 (0.00062)
   * - sequence
     - wake_ns
     - 499.7 (0.004)
     - 524.3 (0.414)
     - 515.7 (0)
     - 487.9 (0.001)
   * - sequence
     - rx_gain_db
     - 21.56 (0.0557)
     - 20.77 (0.08)
     - 22.65 (0.0726)
     - 21.19 (0.0397)
   * - sequence
     - final_gain_db
     - 21.56 (0.056)
     - 20.77 (0.0805)
     - 22.65 (0.0724)
     - 21.19 (0.04)
   * - sequence
     - gain_offset_db
     - 0.0003499 (0.000197)
     - -0.0019 (0.00072)
     - -0.001236 (0.000204)
     - 0.0003929 (0.000268)
   * - sequence
     - final_gain_ac_db
     - 21.58 (0.0002)
     - 20.86 (0.0005)
     - 22.67 (0.0002)
     - 21.2 (0.0003)
   * - sequence
     - lna_gate_peak_v
     - 0.899 (4.1e-05)
     - 0.9215 (0.00065)
     - 0.9442 (2.4e-05)
     - 0.9002 (6e-05)
   * - sequence
     - ready_rx_ns
     - 690.5 (0.003)
     - 690.6 (0.002)
     - 690.6 (0.002)
     - 690.5 (0.005)
   * - sequence
     - ready_tx_ns
     - 256.8 (0.003)
     - 256.8 (0.002)
     - 256.8 (0.002)
     - 256.8 (0.005)
   * - sequence
     - ready_rx_again_ns
     - 769.3 (0.003)
     - 769.3 (0.002)
     - 769.3 (0.002)
     - 769.3 (0.005)
   * - sequence
     - shunt_gate_source_max_v
     - -1.257 (0.00851)
     - -0.9203 (0.00722)
     - -0.9966 (0.0154)
     - -1.567 (0.00821)
   * - sequence
     - tx_drive_min_v
     - 3.265 (0.00012)
     - 2.943 (0.00011)
     - 2.941 (0.00012)
     - 3.584 (0.00017)
   * - tx_stress
     - junction_forward_v
     - 0.2332 (0.0119)
     - 0.2193 (0.00923)
     - 0.2013 (0.0188)
     - 0.2398 (0.0271)
   * - tx_stress
     - thick_gate_v
     - 4.761 (0.0176)
     - 4.474 (0.0216)
     - 4.528 (0.0177)
     - 5.058 (0.0213)
   * - tx_stress
     - thick_drain_v
     - 4.234 (0.00899)
     - 4.237 (0.0115)
     - 4.23 (0.0183)
     - 4.21 (0.0104)
   * - tx_stress
     - thin_v
     - 1.8 (1e-05)
     - 1.698 (1e-05)
     - 1.702 (3e-05)
     - 1.98 (1e-05)
   * - tx_stress
     - driver_excess_v
     - 0.05406 (0.000105)
     - 0.04147 (0.000244)
     - 0.04472 (2.87e-05)
     - 0.0701 (0.000169)
   * - tx_stress
     - lna_gate_peak_v
     - 0.9242 (0.000876)
     - 0.965 (0.00103)
     - 0.9615 (0.00074)
     - 0.8952 (0.000441)
   * - rx_blocker
     - junction_forward_v
     - 0.2361 (0.009)
     - 0.2373 (0.0124)
     - 0.2495 (0.00508)
     - 0.2394 (0.000499)
   * - rx_blocker
     - thick_gate_v
     - 3.321 (8e-05)
     - 2.992 (9e-05)
     - 2.992 (6e-05)
     - 3.65 (4e-05)
   * - rx_blocker
     - thick_drain_v
     - 3.319 (0.00013)
     - 2.984 (0.0001)
     - 2.985 (0.00012)
     - 3.655 (0.00014)
   * - rx_blocker
     - thin_v
     - 1.798 (2e-05)
     - 1.699 (3e-05)
     - 1.702 (3e-05)
     - 1.978 (1e-05)
   * - rx_blocker
     - driver_excess_v
     - 0.01864 (0.000109)
     - 0.01375 (9.18e-05)
     - 0.01503 (9.52e-05)
     - 0.02456 (0.000137)
   * - rx_blocker
     - lna_gate_peak_v
     - 1.264 (0.00027)
     - 1.264 (0.00133)
     - 1.334 (0.00038)
     - 1.246 (0.00041)
   * - switch_stress
     - junction_forward_v
     - 0.2247 (0.000179)
     - 0.2066 (0.00182)
     - 0.2851 (0.00342)
     - 0.2529 (3.5e-05)
   * - switch_stress
     - thick_gate_v
     - 3.622 (3e-05)
     - 3.198 (0.00013)
     - 3.223 (5e-05)
     - 4.067 (1e-05)
   * - switch_stress
     - thick_drain_v
     - 3.508 (0.00023)
     - 3.163 (0.00018)
     - 3.152 (0.00014)
     - 3.849 (0.00109)
   * - switch_stress
     - thin_v
     - 1.925 (0.0195)
     - 1.786 (5e-05)
     - 1.783 (3e-05)
     - 2.011 (0.00073)
   * - switch_stress
     - driver_excess_v
     - 0.03097 (6.7e-06)
     - 0.02651 (1.8e-06)
     - 0.02289 (1.2e-06)
     - 0.03821 (2.53e-05)
   * - switch_stress
     - lna_gate_peak_v
     - 0.9013 (7e-06)
     - 0.8858 (8e-06)
     - 0.9475 (4e-06)
     - 0.9013 (4.3e-05)
   * - switch_stress
     - reset_junction_forward_v
     - 0.3901 (9e-06)
     - 0.2885 (1e-06)
     - 0.4169 (1.1e-05)
     - 0.4108 (3e-06)

Crossings of the ranges
-----------------------
`make crossings` on a clean clone of commit ea1ff5b runs each block's shortest bench, without mismatch
samples, at four corners outside the sign-off set (benches/crossings.toml): slow and cold at the high supply
(ss_cold_high: ss, -40 C, 1.98 V and 3.63 V, high res and cap), fast and hot at the low supply (ff_hot_low:
ff, 125 C, 1.62 V and 2.97 V, low res and cap), and passives against transistors (ss_hot_low_rc: ss devices,
125 C, low supply, low res and cap; ff_cold_high_rc: ff devices, -40 C, high supply, high res and cap). The
switch_stress rows are from `signoff sim benches/crossings.toml switch_stress` at the same corners on commit
b573507, with its 12.5 ps step. The configuration adds one row, rx_gain_crossings, which judges the static
RX front-end's .ac gain against the specification's all-corner 16 dB, since the sequence bench is not run
there. A row with two figures at a corner holds its nominal run and its run at 125 C.

.. list-table::
   :header-rows: 1
   :widths: 28 16 14 14 14 14

   * - Figure
     - Row
     - ss_cold_high
     - ff_hot_low
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - rx_nf.nf_db (rx_nf)
     - at most 6.5
     - 3.363
     - 5.588
     - 5.765
     - 3.133
   * - rx_s11.s11_db (rx_s11)
     - at most -7
     - -14.45
     - -15.14
     - -15.78
     - -14.11
   * - tx_il.il_db (tx_il)
     - at most 1.5
     - 0.9833
     - 1.067
     - 1.107
     - 0.9621
   * - tx_compression.gain_drop_db (tx_compression)
     - at most 1
     - 0.004889
     - 0.007663
     - 0.008936
     - 0.004274
   * - tx_isolation.iso_db (tx_isolation)
     - at least 20
     - 38.61
     - 31.32
     - 30.42
     - 39.28
   * - rx_stability.mu_min (rx_stability)
     - at least 1
     - 1.17
     - 1.17
     - 1.182
     - 1.162
   * - rx_tx_isolation.iso_db (tx_isolation_rx)
     - at least 12
     - 16.63
     - 15.55
     - 15.38
     - 16.89
   * - tx_compression.body_forward_v (body_forward)
     - at most 0.3
     - 0.1549
     - 0.1898
     - 0.1851
     - 0.1614
   * - rx_current.idd_ma (rx_current_corners)
     - at most 11
     - 9.686
     - 9.777
     - 9.554
     - 9.95
   * - tx_stress.junction_forward_v (tx_stress_junctions)
     - at most 0.3
     - 0.1999
     - 0.2546
     - 0.2491
     - 0.2099
   * - tx_stress.junction_forward_v (tx_stress_junctions_hot)
     - at most 0.3
     - 0.2154
     - 0.2546
     - 0.2491
     - 0.2157
   * - tx_stress.thick_gate_v (tx_stress_thick_gate)
     - at most 5.5
     - 5.087
     - 4.446
     - 4.403
     - 5.112
   * - tx_stress.thick_drain_v (tx_stress_thick_drain)
     - at most 10.5
     - 4.233
     - 4.225
     - 4.22
     - 4.239
   * - tx_stress.thin_v (tx_stress_thin)
     - at most 1.98
     - 1.98
     - 1.62
     - 1.62
     - 1.98
   * - tx_stress.lna_gate_peak_v (lna_gate_peak_tx)
     - at most 1
     - 0.9558
     - 0.9139
     - 0.986
     - 0.8701
   * - rx_blocker.junction_forward_v (rx_blocker_junctions)
     - at most 0.3
     - 0.2488
     - 0.2194
     - 0.2185
     - 0.2567
   * - rx_blocker.junction_forward_v (rx_blocker_junctions_hot)
     - at most 0.3
     - 0.2372
     - 0.2194
     - 0.2185
     - 0.2433
   * - rx_blocker.thick_gate_v (rx_blocker_thick_gate)
     - at most 5.5
     - 3.652
     - 2.99
     - 2.99
     - 3.654
   * - rx_blocker.thick_drain_v (rx_blocker_thick_drain)
     - at most 10.5
     - 3.645
     - 2.993
     - 2.995
     - 3.644
   * - rx_blocker.thin_v (rx_blocker_thin)
     - at most 1.98
     - 1.978
     - 1.618
     - 1.618
     - 1.978
   * - rx_current.m1_ma (lna_current)
     - at least 8.1, at most 9.9
     - 8.9
     - 8.991
     - 8.784
     - 9.148
   * - gate_drive.tx_settle_ns (gate_settle_tx)
     - at most 93.75
     - 73.18
     - 70.21
     - 66.08
     - 79.31
   * - gate_drive.guard_settle_ns (gate_settle_guard)
     - at most 62.5
     - 27.13
     - 30.96
     - 31.68
     - 28.06
   * - gate_drive.shunt_off_ns (shunt_settle_off)
     - at most 93.75
     - 70.03
     - 55.31
     - 52.83
     - 74.51
   * - gate_drive.shunt_bias_ns (shunt_settle_bias)
     - at most 93.75
     - 69.08
     - 56.06
     - 61.23
     - 64.26
   * - gate_drive.shunt_on_ns (shunt_settle_on)
     - at most 156.25
     - 94.17
     - 89.12
     - 92.77
     - 95.47
   * - gate_drive.shunt_drain_ns (shunt_settle_drain)
     - at most 156.25
     - 64.87
     - 62.92
     - 69.52
     - 62.92
   * - rx_gain.gain_db (rx_gain_crossings)
     - at least 16
     - 23.08
     - 19.1
     - 19.27
     - 23.18
   * - switch_stress.junction_forward_v (switch_stress_junctions)
     - at most 0.3
     - 0.2757
     - 0.2057
     - 0.208
     - 0.2509
   * - switch_stress.thick_gate_v (switch_stress_thick_gate)
     - at most 5.5
     - 3.978
     - 3.26
     - 3.222
     - 4.044
   * - switch_stress.thick_drain_v (switch_stress_thick_drain)
     - at most 10.5
     - 3.833
     - 3.175
     - 3.178
     - 3.833
   * - switch_stress.thin_v (switch_stress_thin)
     - at most 1.98
     - 2.007
     - 1.821
     - 1.698
     - 2.011

Every row is met at every crossing but switch_stress_thin, which reads 2.007 V at ss_cold_high and 2.011 V
at ff_cold_high_rc, where vdd is 1.98 V, as at ff_cold; it is listed in signoff/pending. No block stops
working. The least RX gain, 19.10 dB at ff_hot_low, is above 16 dB but below the 20 dB that the
specification sets at tt. The shunt's settling holds within its steps at every crossing, and the worst
junction through the mode changes and power-up reads 0.276 V (ss_cold_high).

Merged fingers against finger by finger
---------------------------------------
The whole-circuit benches simulate layout/extract.tcl's extraction, which merges each transistor's
parallel fingers into one instance. Beside it, signoff's own extraction of the same layouts, finger by
finger, by `signoff sim signoff/shivra.toml tx_il tx_isolation rx_tx_isolation rx_nf rx_s11 gate_drive
tx_compression --corner ss_hot --samples 0` on commit d173657 and on a copy of it without the
`extracted` keys:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at ss_hot
     - Merged
     - Finger by finger
     - Difference
   * - tx_il.il_db
     - 1.143
     - 1.143
     - +0.0002
   * - tx_isolation.iso_db
     - 30.08
     - 30.07
     - +0.013
   * - rx_tx_isolation.iso_db
     - 8.881
     - 8.829
     - +0.0525
   * - rx_nf.nf_db
     - 5.493
     - 5.504
     - -0.0104
   * - rx_s11.s11_db
     - -16.83
     - -16.95
     - +0.129
   * - rx_s11.nodeb_pf
     - 0.2652
     - 0.2777
     - -0.0124
   * - tx_compression.gain_drop_db
     - 0.0214
     - 0.02138
     - +2.7e-05
   * - tx_compression.body_forward_v
     - 0.1363
     - 0.1351
     - +0.00116
   * - tx_compression.dnw_min_v
     - 0.213
     - 0.2129
     - +0.00011
   * - gate_drive.tx_settle_ns
     - 80.98
     - 80.98
     - +0
   * - gate_drive.guard_settle_ns
     - 14.38
     - 14.43
     - -0.05
