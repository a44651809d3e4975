Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They
worked concrete cases through it and reported only faults they could show. A second reading of the plan added
two cases on the benches (R1, R2). The second cut changed the architecture: the gate, body and well
networks at 5 kOhm with N_GAP at 3 cycles, the sequence bench split into two decks, both switches drawn
and simulated from their extraction with merged fingers, and the cascode mirror bias. Fresh reviewers who
had only the specification and the change reviewed it (A rows for the switches, the gate networks and the
benches, B rows for the bias). The bias review also found sound, each with its case in tests/cases
(bias_*.sp through bias_review.toml): one operating point under a 1 us vdd ramp at ss_cold and ff_cold, M1
within 2 % 130 to 139 ns after lna_en with the sequencer's timing and no overshoot, no impedance peak at
vbias or vcascode from 1 kHz to 10 GHz, and M1 below 20 nA with lna_en low. S rows are faults found while the sequence bench was made fast and its
large-signal figures were checked at half the step and with Gear. G rows are the third review's, which read the
drawn design at 3:1, in overdrive and with RX blockers, and whose failing cases the safe-operating-area cut
mends. That cut changed the architecture again (the deep n-well at half the swing, the RX-mode shunt and its
driver, the stacked receive switch, the thick-oxide cascode and its bias from vddh), and a fresh reviewer who
had only the specification and the change reviewed it (H rows). Mending H1 changed the sequencer's order (the
shunt's own output and the SHUNT_ON step), and a second fresh reviewer with the specification and that change
reviewed it (K rows); its fix of K3 gave SHUNT_ON its own count, which a third fresh reviewer with the
specification and that change reviewed (L rows). Every finding below changed the design, the
benches or the documents, or stands listed in signoff/pending where the row says so; no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - F1
     - high
     - M_RS and M_RP sized at 5 Ohm each put about 1 pF on node B when off. Behind it the LNA's 31.6 Ohm input
       steps down to about 5 Ohm and the 18 Ohm of L_RS burns most of the signal (rx_nf near 8 dB at ss_hot),
       while rx_s11 still passes.
     - Node B gets its own budget of 0.3 pF. M_RS near 10 Ohm, M_RP near 20 Ohm, and the match is solved with
       node B included.
     - rx_nf and rx_s11 at every corner; rx_s11 prints nodeb_pf, the off rx_switch's capacitance at node B.
   * - F2
     - high
     - With the deep n-well held to vddh by R_W alone, its capacitance to substrate keeps it at AC ground, so
       the body follows the drain at only 0.85. At -3.2 V the junction is 0.48 V forward, which turns on the
       vertical NPN (n+, p-well, deep n-well) at 125 C.
     - The deep n-well is bootstrapped to the antenna side through C_W and kept at vddh for DC by R_W.
     - tx_compression at every corner prints body_forward_v and dnw_min_v; project row body_forward at most
       0.3 V.
   * - F3
     - medium
     - The TX loss budget left M_RS out of the tank and ignored the body loss, about 1.35 dB against a 1.1 dB
       target.
     - M_T near 1.5 mm, L_RS 7.5 nH, R_B near 10 kOhm, target 1.3 dB with every term printed. The RX-mode TX
       isolation (stretch) falls to about 12 dB as M_T grows.
     - tx_il at every corner.
   * - F4
     - high
     - On TX to RX, tx_on fell with the PA still driving. An off M_T with a floating gate turns itself on above
       about +8 dBm, and the guard then opened with the antenna still swinging, about 2.2 V across the LNA's
       1.8 V devices.
     - New output pa_en. TX to RX drops pa_en first, waits N_PA, then M_T, then the guard. RX to TX raises
       pa_en last. The sequence bench's PA follows pa_en with a 50 ns ramp.
     - sequence at every corner prints lna_gate_peak_v; project row lna_gate_peak at most 1.0 V.
       sequencer_bench checks that pa_en rises only once M_T has settled, that M_T turns off only once the
       PA's envelope is at zero, and that the guard opens only once M_T is off.
   * - F5
     - medium
     - ready rose with tx_on and lna_en, before M_T's resistance or the RX gain had settled.
     - ready and pa_en rise N_GAP after tx_on. In RX, ready rises N_LNA after lna_en.
     - sequence prints ready_rx_ns, ready_tx_ns and ready_rx_again_ns. sequencer_bench checks that ready is
       high only in a settled RX or TX of the model.
   * - F6
     - medium
     - The wake budget counted N_GAP as 60 ns, but it is 7 cycles and grows with M_T, so the sum reached 0.86
       to 1.02 us against 1 us.
     - PD to RX moves no M_T, so it waits N_GUARD for the small guard gates. Wake target 750 ns.
     - sequence wake_ns at every corner.
   * - F7
     - medium
     - In power-down the plan still sank the 50 uA reference, left M1 leaking at 125 C ff, and clocked 16 flops
       that d_cosim shows as drawing nothing.
     - bias_en cuts iref, pd_current counts vdd, vddh and iref, a thick-oxide header cuts the LNA supply, and
       the clock is gated in PD. The sequencer's leakage is an estimate from the kit's Liberty.
     - pd_current (stretch) at ff_cold and 125 C. sequencer_bench checks that the gated clock is still in
       power-down.
   * - F8
     - medium
     - A 400 Ohm load gives about 36 dB of RX gain with an output Q near 9, so a 10 % capacitance shift moves
       the gain 2.7 dB.
     - Load near 100 Ohm (Ld with a res_high_po in parallel), output Q near 2, target 23 dB typical.
     - sequence rx_gain_db at every corner; the fitted model's rx_gain_error_db and rx_gain_min_db at every corner.
   * - F9
     - medium
     - A 1 nH return in vss would add about 200 Ohm of degeneration and lift the ground in TX, and the CPU budget
       held only with merged switch fingers.
     - vss is the die ground and ideal in benches. The sequence transient is at most 3 us and starts first.
     - CI prints its wall time at each run; the README records it.
   * - R1
     - medium
     - wake_ns taken against the gain at the end of the first RX period passes with a slow bias tail. With a
       relative gain of 1 - 0.3 exp(-t / 1 us) the 0.5 dB band is entered at 0.87 us against the gain at
       1.4 us, but only at 1.68 us against the true final gain.
     - The final gain is the transient gain, over its last 40 cycles, of a static copy of the front-end held
       in RX by fixed control levels and fed the same tone, in the second deck of the sequence bench at the
       same corner (the co-simulation runs once a deck, so the copy has a deck of its own). Its .ac gain is
       printed beside it as final_gain_ac_db. The envelope of the first RX period must enter and stay in the
       0.5 dB band around the final gain.
     - tests/test_meas.py (test_wake_is_against_true_final_gain) fails the figure on that exact tail;
       sequence bench at every corner.
   * - R2
     - medium
     - In PD the macro cuts iref, but an ideal 50 uA bench source still drives the pin. The node climbs past
       vdd until a junction conducts, and the stored charge goes into the bias line when bias_en rises, so
       wake_ns reads short and pd_current cannot show the cut.
     - Every bench feeds iref from a kit pfet mirror on its own copy of vdd, whose current falls to zero when
       the pin is cut.
     - pd_current prints iref_pin_v at every corner; project row iref_pin_cut at most 2.1 V. In the
       pd_current deck at tt (schematic), an ideal 50 uA source in place of the mirror drove the cut pin to
       143 V within the 400 ns run, where the mirror holds it at 1.80 V.
   * - A1
     - high
     - gate_settle_tx measured the time to 1 % of the gate's own final value. With M_T's gate driver on
       vdd instead of vddh the gate settles to 1.8 V as fast, so gate_settle_tx passed with M_T half on, and tx_il, which has its own
       driver, passed too.
     - The gate must settle to vddh after the rising edge and to 0 V after the falling one; a gate that
       never gets there reads the whole 200 ns half.
     - tests/test_meas.py (a gate that never reaches vddh); planted fault tests/faults/gate_driver_on_vdd.patch,
       caught by gate_settle_tx in signoff run's faults check.
   * - A2
     - medium
     - The kit's pw2dn and ps2dn diodes beside the drawn cell added their junction capacitance (418 fF for the
       p-well at 2.97 V) on top of the 226 fF and 293 fF that Magic's extraction already gives for the same
       wells.
     - Both junction models take cj=0 and cjsw=0 by altermod in every deck, one line a parameter, so the
       capacitance is the drawn one and the diodes keep their currents.
     - tests/test_kit_cases.py runs tests/cases/well_junction_double_count.sp and
       tests/cases/altermod_first_parameter.sp.
   * - A3
     - medium
     - The static copy's .ac gain sits up to 0.41 dB below its transient gain at ss_hot (0.10 dB at tt), so
       wake_ns against the .ac gain would move with the analysis.
     - The final gain is the static copy's transient gain with the sequence's step limit; the .ac gain is
       printed beside it. The cause, off switches at 0 V drain and source, is kept as a case.
     - tests/test_kit_cases.py runs tests/cases/off_switch_zero_bias.sp; sequence prints final_gain_db and
       final_gain_ac_db at every corner.
   * - A4
     - low
     - signoff/pending and doc/design_notes.rst still named the plain mirror, the old C_RS and the body
       figure that moved with the method.
     - Both rewritten for the drawn design.
     - signoff run flags a pending row under which nothing fails; doc/design_notes.rst names the run of
       each figure.
   * - A5
     - low
     - The merged-finger extraction gives each switch one mismatch draw at a single finger's spread, about
       the square root of its finger count too wide.
     - Written down; no row of the switches depends on matching, and the mismatch rows are on the bias, the
       LNA current and the gate drivers, from their schematics.
     - doc/design_notes.rst, Mismatch of merged fingers.
   * - A6
     - low
     - The convergence script reran only the sequence's transient deck, so the final gain of its half-step
       and Gear runs came from the sign-off setting.
     - benches/convergence.py reruns both decks of the sequence.
     - make convergence; table in doc/run_tables.rst.
   * - A7
     - low
     - Comments beside N_GAP and R_G gave time constants of the schematic before drawing.
     - Both name the measured 81 ns at ss_hot (gate_drive, extracted tx_switch).
     - gate_drive prints tx_settle_ns at every corner against the row gate_settle_tx.
   * - S1
     - high
     - The sequence took 35 to 55 minutes a corner in CI. Steps per 100 ns: about 65,000 in the burst and
       23,000 after it, against 11,000 to 13,000 before it.
     - Static copy in a deck of its own, well junctions without the kit's series resistance, gate, body and
       well resistors at 5 kOhm with a 1.9 us record, merged fingers in the extraction.
     - sequence prints steps_pd, steps_rx, steps_tx and steps_rx_again; the bench's time limit is 8 minutes,
       and CI prints each run's wall time (benches/run_times.py), recorded in doc/run_tables.rst.
   * - S2
     - high
     - After PD-RX-TX-RX the RX gain read 0.49 dB (ss_cold) to 0.7 dB (tt) above the static copy's, and the
       step count doubled when M_T turned on.
     - The kit's 9e-10 Ohm series resistance of the well junctions made a mode near 1e-21 s that the
       trapezoidal rule does not damp; every deck sets rs=0 on both junction models.
     - sequence prints gain_offset_db at every corner; tests/test_kit_cases.py runs
       tests/cases/pw2dn_reverse.sp as the kit gives it (singular matrix) and with rs=0 (converges).
   * - S3
     - medium
     - body_forward_v at ss_hot read 0.17 to 0.44 V as the method and step changed, and tx_compression read
       it over 40 ns with the PA switched on at full swing.
     - The same fix as S2; tx_compression ramps the PA in 3 ns and runs 110 ns, five time constants of the
       body and well networks.
     - make convergence: tx_compression and sequence at half the step and with Gear at every corner, table
       in doc/run_tables.rst.
   * - B1
     - medium
     - lna_current holds M1 within 10 % of 9.0 mA on each corner's nominal run, but mismatch spreads M1 by a
       sigma of 4.0 to 4.5 %. Over 30 fixed-seed samples M1 leaves the band in 8 at ss_cold (7.57 mA) and 1
       at ff_cold (10.05 mA): `signoff sim tests/cases/bias_review.toml rx_current --corner ss_cold`.
     - The band stays a band for process, supply and temperature. Mismatch is judged on the figures M1's
       current serves: the RX gain under mismatch at every corner against 16 dB (new row
       rx_gain_corners_mismatch), beside rx_gain_mismatch at tt and rx_current at tt. The spread and its
       sources are written in the design notes.
     - signoff run: rows rx_gain_corners_mismatch, rx_gain_mismatch and rx_current, 8 samples each.
   * - B2
     - low
     - M1's current follows iref one to one: 8.07 mA at 45 uA and 9.72 mA at 55 uA at tt
       (tests/cases/bias_op.sp through tests/cases/bias_review.toml).
     - The design notes say that lna_current holds for the specification's 50 uA.
     - doc/design_notes.rst, Bias.
   * - B3
     - low
     - The notes gave mismatch spreads of an older run, both mirror drains "near 0.45 V" (0.380 V against
       0.426 V at ff_cold), and the LNA gate peak of the first cut.
     - Notes rewritten from this cut's runs, each naming its command.
     - doc/design_notes.rst; sequence prints lna_gate_peak_v at every corner.
   * - G1
     - high
     - TX at +20 dBm into 50 Ohm at ss_hot: M_RS's source (mid) 0.40 V forward to its substrate body, 3.5 uA
       rectified at 125 C; 0.56 V into 3:1 and at +23 dBm.
     - M_RS and M_RP as stacks of two floating-body switches in three p-wells over one deep n-well, the upper
       well bootstrapped from node B by C_B.
     - tx_stress at every corner and at 125 C on tt and ff_cold, rows tx_stress_junctions and
       tx_stress_junctions_hot.
   * - G2
     - high
     - TX at +20 dBm into 150 Ohm or 30+j40 Ohm, or +23 dBm into 50 Ohm: deep n-well at -0.40 to -0.77 V.
     - C_W at 0.2 pF, so that the well follows the antenna at about 0.57 of its swing; C_BS from M_T's body
       to sd, so that the body still follows the signal.
     - tx_stress (ten cases) at every corner and at 125 C, rows tx_stress_junctions and
       tx_stress_junctions_hot; tx_compression prints dnw_min_v.
   * - G3
     - medium
     - RX with 0 dBm at the antenna: node B 0.69 V forward at ff_cold.
     - As G1; the datasheet states 0 dBm as the largest RX input.
     - rx_blocker at every corner and at 125 C, rows rx_blocker_junctions and rx_blocker_junctions_hot.
   * - G4
     - medium
     - RX with -10 dBm: the 1.8 V cascode M2 at 2.50 V across its terminals at ff_cold (3.21 V at 0 dBm), and
       at 1.984 V in TX; vdd's ripple at 0 dBm put the 1.8 V logic at 2.01 V.
     - Thick-oxide M2 with its gate bias from vddh, thick enables, 108 pF on vdd and 120 pF on vddl behind a
       header of half the width; thick input inverters in the gate drivers.
     - rows rx_blocker_thin and tx_stress_thin at every corner.
   * - G5
     - low
     - TX at +20 dBm: M_T's driver output 0.30 V above vddh at ss_hot (0.44 V at 3:1).
     - 1 pF bypass at the output of each gate driver.
     - tx_stress prints driver_excess_v; the output pfet's drain junction is in the row tx_stress_junctions.
   * - G6
     - medium
     - Power-down is judged on the analog part only; the sequencer's leakage is a Liberty estimate at 100 C.
     - Not mended in this cut: the logic's power-down current from the kit's cell SPICE is not built yet.
     - Listed in signoff/pending (pd_current_logic).
   * - G7
     - medium
     - The datasheet gave the model's P1dB without the ratings that cap the TX input well below it.
     - Absolute maximum ratings from the stress benches in the datasheet and the README; the model's P1dB is
       given as a figure of the model beyond them.
     - doc/datasheet.rst, Absolute maximum ratings; tx_stress and rx_blocker at every corner.
   * - G8
     - medium
     - TX at +20 dBm into 150 Ohm at ss and 125 C with low resistors and capacitors: the LNA gate at 1.009 V
       against the 1.0 V of lna_gate_peak, which the sequence bench judged only into 50 Ohm.
     - The stacked guard of G1, with M_RP at 520 um a switch; lna_gate_peak_tx judges the static TX cases too.
     - tx_stress at every corner, row lna_gate_peak_tx; make crossings (ss_hot_low_rc) in doc/run_tables.rst.
   * - G9
     - medium
     - RX mode: the off M_T couples the antenna to the PA port, 8.88 dB of isolation at ss_hot against the
       stretch 12 dB.
     - The RX-mode shunt M_SH at M_T's PA side between C_SD and C_SB, biased off in TX by its own driver.
     - rx_tx_isolation at every corner, row tx_isolation_rx; tx_il at every corner.
   * - H1
     - high
     - TX to RX with the antenna idle: the shunt, driven from tx_on, turned on about 30 ns after M_T was off,
       and its ends drained through C_SD into the floating sd: M_T's junction 0.39 V forward at ss_cold (0.39
       V at ff_cold, 0.37 V at tt) for 241 ns; holds at half the step and with Gear.
     - The sequencer's own shunt_off and a SHUNT_ON step of N_GAP before SWITCH_OFF: the shunt turns on and
       drains while M_T still conducts.
     - switch_stress at every corner (mode changes), row switch_stress_junctions; rows shunt_settle_drain and
       shunt_settle_on; sequencer_bench's checks shunt_before_switch_off and pa_en_shunt_settled.
   * - H2
     - low
     - The guard's rising edge lifted M_RP2's floating body 0.35 V forward at ss_cold (0.34 V at ff_cold,
       0.30 V at tt), a capacitive step through the gate.
     - M_RP2's body and the shunt stack's middle on 2 kOhm, the upper well's body on 5 kOhm (a slower guard
       edge, tried first, took 0.03 V off and broke N_GUARD).
     - switch_stress at every corner, row switch_stress_junctions (0.285 V at ss_cold).
   * - H3
     - medium
     - Power-up with vddh 500 ns before vdd at ff_cold: the shunt driver's level shifter latched in the TX
       state, and when vdd arrived it flipped and repeated H1 (0.364 V); its input pfet drain 0.63 V above its
       unpowered n-well. With vdd first, the bias's thick pfet diodes forward 0.80 V into the unpowered vddh.
     - C_WT, 1.3 pF on the shifter's shifted node, so that it starts in the RX state. The datasheet states the
       supply order: vddh before vdd, or together.
     - switch_stress at every corner, power-up with vddh first and with both together.
   * - H4
     - medium
     - The shunt's settling was printed by gate_drive but gated by no row, so a slow shunt would have passed
       every row.
     - Rows on the shunt's gate and ends against the sequencer's steps.
     - gate_drive at every corner, rows shunt_settle_off, shunt_settle_bias, shunt_settle_on and
       shunt_settle_drain.
   * - H5
     - low
     - The 1.8 V devices across vdd have no margin at ff_cold, where vdd is 1.98 V, the rating itself:
       tx_stress_thin reads 1.97991 V, and an edge with the bias off rang them to 1.9825 V.
     - Not mended: switch_stress_thin reads 2.011 V at ff_cold on bias_en's edge and is listed in
       signoff/pending with its attempts.
     - Rows tx_stress_thin, rx_blocker_thin and switch_stress_thin at every corner.
   * - H6
     - low
     - The stress post's 1.8 V check left out drain to body and source to body.
     - meas/stress.py takes every pair of terminals of a 1.8 V device.
     - tests/test_stress.py, test_thin_body_only_overstress (a pfet stressed only between drain or source
       and body).
   * - K1
     - high
     - The sequence bench's record (1.9 us) ended before ready rose after TX, since SHUNT_ON added N_GAP to
       TX to RX: wakeup, rx_gain, rx_gain_typical and lna_gate_peak went unmeasured at every corner.
     - The record runs to 2.1 us.
     - sequence at every corner, rows wakeup, rx_gain, rx_gain_typical and lna_gate_peak.
   * - K2
     - medium
     - A reset in TX gives the power-down levels at once, so tx_on and shunt_off fall together and H1
       returns once: M_T's junction 0.416 V forward at ss_cold, sd at -0.478 V, the same at half the step and
       with Gear.
     - Not mended: the architecture sets a reset to give the power-down levels at once. The datasheet asks
       for en or tx_req low before a reset in TX.
     - switch_stress's reset case at every corner, printed as reset_junction_forward_v; listed in
       signoff/pending (switch_stress_reset_in_tx).
   * - K3
     - medium
     - SHUNT_ON's N_GAP was sized on the shunt's turn-off edge with its driver tied to tx_on. In the
       sequencer's order the ends drained in 93.96 ns and the gate settled in 125.5 ns at ss_hot, and the
       sequencer bench with the fitted time constant failed 46 times.
     - SHUNT_ON holds its own count N_SHUNT = 5 (156.25 ns); gate_drive runs the sequencer's order; the model
       has a lag for each direction of the shunt; the sequencer bench takes gate_drive's ss_hot figures.
     - gate_drive at every corner, rows shunt_settle_on and shunt_settle_drain against N_SHUNT;
       sequencer_bench, checks shunt_before_switch_off and pa_en_shunt_settled.
   * - K4
     - low
     - Power-up with vdd 500 ns before vddh at ff_cold: the bias's thick pfet diodes M_PCD and M_PLD 0.80 V
       forward into the unpowered vddh (about 0.1 uA); no document stated a supply order.
     - The datasheet and README state the supply order: vddh before vdd, or together.
     - switch_stress at every corner, power-up with vddh first and with both together.
   * - K5
     - low
     - Stale text: the design notes still said the shunt's driver took tx_on, the sequencer bench's comment
       gave the guard 14.4 ns (36.5 ns at ss_hot now), and the pending row blamed only bias_en's edge.
     - The notes, the bench's time constants and comment, and the pending row follow the design.
     - doc/design_notes.rst, benches/sequencer_bench.sp, signoff/pending.
   * - L1
     - medium
     - The notes closed K2 and K4 with rules that the datasheet was said to state, but the datasheet then
       had neither rule, no shunt_off column and no SHUNT_ON step, and read 613 ns from tx_req low to ready
       where the sequence bench now reads 769 ns.
     - The datasheet, written from the CI run of the landed commit, states the supply order and the rule
       before a reset in TX, the shunt_off column, N_SHUNT and the latencies of that run.
     - doc/datasheet.rst (Absolute maximum ratings, Modes and timing), from the CI run's sequence at every
       corner.
   * - L2
     - low
     - Figures quoted in the sequencer's comments and the sequencer bench no longer matched gate_drive
       (83.85, 123.27 and 92.52 ns at ss_hot), and under mismatch the shunt's bias settled in 84.20 ns against
       the bench's 82.9 ns.
     - The bench takes the slowest of the nominal run and 8 mismatch samples at ss_hot (85.1, 37.0, 84.2 and
       124.5 ns), the comments quote them, and model.rst describes the two shunt lags.
     - sequencer_bench (failures 0 with those constants); gate_drive at ss_hot with 8 samples, rows
       gate_settle_tx_mismatch and gate_settle_guard_mismatch.
   * - D1
     - low
     - README and datasheet quoted a run from before lna, bias and gate_driver were drawn, and called the
       logic's power-down current unbuilt.
     - Both quote the CI run of commit 267052f.
     - README Results, doc/datasheet.rst and doc/datasheet_rows.rst.
