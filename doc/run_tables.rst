Run tables
==========

Run times, step convergence, the crossings of the ranges and the merged-finger extraction, each with the
command or run that made it. Figures are from the schematics of lna, bias and gate_driver with the
extracted tx_switch and rx_switch.

Run times in CI
---------------
The CI run of commit b83a65e (`.ci/run` on a clean clone, 8 cores) took 388 s of wall time in all. Each
cell is the wall time of one bench run at that corner, as benches/run_times.py reads it from the run's
folder after each configuration, and for mismatch the sum over its samples with their count. The corners
of one bench run side by side, so these are times on a shared machine with one ngspice thread a run. The
sequence, the longest transistor bench, takes 106 to 109 s a corner against its 8-minute limit, the model
bench 53 to 63 s and the sequencer's flow 94 s. The sequencer's three benches run once, without a corner
(their times stand under tt). The last two rows are from signoff/tx_switch.toml and signoff/rx_switch.toml;
the other rows from signoff/shivra.toml, where ff_cold_temp_125 is pd_current's run at 125 C. The first CI
run with the drawn switches and the fast sequence, of commit b8dc934 before the model and the sequencer's
benches, took 210 s.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_cold_temp_125
   * - gate_drive
     - 3 s
     - 3 s, 8 samples 22 s
     - 3 s, 8 samples 22 s
     - 3 s
     -
   * - model
     - 62 s
     - 53 s
     - 55 s
     - 63 s
     -
   * - pd_current
     - 2 s
     - 2 s
     - 2 s
     - 1 s
     - 2 s
   * - rx_current
     - 1 s, 8 samples 12 s
     - 2 s
     - 1 s
     - 1 s
     -
   * - rx_gain
     - 8 samples 6 s
     - 8 samples 6 s
     - 8 samples 6 s
     - 8 samples 6 s
     -
   * - rx_nf
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
   * - rx_s11
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
   * - rx_stability
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
   * - rx_tx_isolation
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
   * - sequence
     - 107 s
     - 109 s
     - 107 s
     - 106 s
     -
   * - sequencer_bench
     - 5 s
     -
     -
     -
     -
   * - sequencer_flow
     - 94 s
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
   * - tx_compression
     - 7 s
     - 7 s
     - 7 s
     - 7 s
     -
   * - tx_il
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
   * - tx_isolation
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
   * - tx_switch_il
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -
   * - rx_switch_isolation
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     -

Step convergence
----------------
`make convergence` (benches/convergence.py) on commit d173657 runs tx_compression and sequence as in sign-off,
then reruns each run's decks with the step and the step limit halved, and with Gear integration. Each cell
is the sign-off figure and, in brackets, the largest difference of the two reruns from it. Every figure
holds within 0.02 V and 0.05 dB (largest: rx_gain_db 0.045 dB at ss_cold, body_forward_v 0.00014 V), so
CI keeps its setting: tx_compression at a 5 ps step, the sequence at a 7.4903 ps step limit, both
trapezoidal. The gap between final_gain_db and final_gain_ac_db at ss_hot is the .ac reading of off
switches at 0 V (doc/design_notes.rst), not a step effect: it holds in all three runs.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 16 16

   * - Bench
     - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - tx_compression
     - gain_drop_db
     - 0.01017 (0.000658)
     - 0.0214 (0.00105)
     - 0.01297 (0.000939)
     - 0.004709 (0.000377)
   * - tx_compression
     - gain_small_db
     - -0.9934 (1e-06)
     - -1.139 (0)
     - -0.9949 (1e-06)
     - -0.9361 (0)
   * - tx_compression
     - gain_large_db
     - -1.004 (0.00069)
     - -1.161 (0.00106)
     - -1.008 (0.00093)
     - -0.9408 (0.000376)
   * - tx_compression
     - body_forward_v
     - 0.1141 (0.000124)
     - 0.1363 (0.000108)
     - 0.1015 (5.5e-05)
     - 0.1091 (0.000142)
   * - tx_compression
     - dnw_min_v
     - 0.5179 (0.000521)
     - 0.213 (0.000253)
     - 0.1658 (0.000324)
     - 0.8541 (0.000299)
   * - sequence
     - wake_ns
     - 473.5 (0.003)
     - 496.1 (0.407)
     - 485.8 (0.002)
     - 461.2 (0.408)
   * - sequence
     - rx_gain_db
     - 22.09 (0.0334)
     - 21.98 (0.0416)
     - 23.06 (0.0448)
     - 21.99 (0.0274)
   * - sequence
     - final_gain_db
     - 22.09 (0.0331)
     - 21.97 (0.0415)
     - 23.06 (0.0447)
     - 21.99 (0.0275)
   * - sequence
     - gain_offset_db
     - 0.002838 (0.000344)
     - 0.01116 (0.00118)
     - -0.0001813 (2.76e-05)
     - 0.0003285 (0.000195)
   * - sequence
     - final_gain_ac_db
     - 21.99 (0.0001)
     - 21.56 (0.0001)
     - 23.06 (0.0004)
     - 21.98 (0.0001)
   * - sequence
     - lna_gate_peak_v
     - 0.904 (0.000407)
     - 0.9464 (0.000157)
     - 0.9496 (0.000141)
     - 0.8858 (0.000128)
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
     - 613 (0.003)
     - 613.1 (0.002)
     - 613.1 (0.002)
     - 613 (0.005)

The model bench's transistor TX transients, which set the fitted compression point, were checked the same
way by hand at tt on commit cfe43f3: the +32 dBm run (the last step before the 1 dB point) reads a gain drop
of 0.878 dB as the bench runs it (4.9871 ps step limit), 0.877 dB with the step and the limit halved and
0.881 dB with Gear, within 0.004 dB.

Crossings of the ranges
-----------------------
`make crossings` on commit a409ae7 runs each block's shortest bench, without mismatch samples, at four
corners outside the sign-off set (benches/crossings.toml): slow and cold at the high supply
(ss_cold_high: ss, -40 C, 1.98 V and 3.63 V, high res and cap), fast and hot at the low supply (ff_hot_low:
ff, 125 C, 1.62 V and 2.97 V, low res and cap), and passives against transistors (ss_hot_low_rc: ss
devices, 125 C, low supply, low res and cap; ff_cold_high_rc: ff devices, -40 C, high supply, high res and
cap). The configuration adds one row, rx_gain_crossings, which judges the static RX front-end's .ac gain
against the specification's all-corner 16 dB, since the sequence bench is not run there.

.. list-table::
   :header-rows: 1
   :widths: 28 16 14 14 14 14

   * - Figure
     - Row
     - ss_cold_high
     - ff_hot_low
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - rx_nf.nf_db
     - at most 6.5
     - 3.401
     - 5.526
     - 5.554
     - 3.244
   * - rx_s11.s11_db
     - at most -7
     - -20.64
     - -17.18
     - -18.69
     - -20.83
   * - rx_s11.nodeb_pf
     - budget 0.3
     - 0.2642
     - 0.309
     - 0.2859
     - 0.2485
   * - tx_il.il_db
     - at most 1.5
     - 0.9706
     - 1.064
     - 1.105
     - 0.9486
   * - tx_isolation.iso_db
     - at least 20
     - 37.16
     - 30.43
     - 29.41
     - 37.93
   * - rx_stability.mu_min
     - at least 1
     - 1.225
     - 1.216
     - 1.216
     - 1.226
   * - rx_current.idd_ma
     - at most 11 (stretch)
     - 9.595
     - 9.745
     - 9.415
     - 10.07
   * - rx_current.m1_ma
     - 8.1 to 9.9
     - 8.911
     - 9.06
     - 8.747
     - 9.376
   * - gate_drive.tx_settle_ns
     - at most 93.75
     - 71.34
     - 68.14
     - 63.66
     - 77.6
   * - gate_drive.guard_settle_ns
     - at most 62.5
     - 12.54
     - 12.29
     - 11.66
     - 12.8
   * - rx_gain.gain_db
     - at least 16
     - 23.4
     - 19.2
     - 19.73
     - 23.77

Every row is met at every crossing; no block stops working. Node B's off capacitance, a budget of the plan
and no row, reads 0.309 pF at ff_hot_low against its 0.3 pF; rx_nf and rx_s11, which it protects, are met
there with 1.0 dB and 10.2 dB of margin. The least RX gain, 19.2 dB at ff_hot_low, is above 16 dB but below
the 20 dB that the specification sets at tt.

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
