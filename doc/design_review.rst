Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They
worked concrete cases through it and reported only faults they could show. A second reading of the plan added
two cases on the benches (R1, R2). Every finding below changed the plan or the benches; no limit was eased.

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
     - sequence at every corner prints lna_gate_peak_v; project row lna_gate_peak at most 1.0 V. The
       sequencer's self-checking bench is not built yet and is listed in signoff/pending.
   * - F5
     - medium
     - ready rose with tx_on and lna_en, before M_T's resistance or the RX gain had settled.
     - ready and pa_en rise N_GAP after tx_on. In RX, ready rises N_LNA after lna_en.
     - sequence prints ready_rx_ns, ready_tx_ns and ready_rx_again_ns.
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
     - pd_current (stretch) at ff_cold and 125 C. The clock gate check in the sequencer bench is not built yet.
   * - F8
     - medium
     - A 400 Ohm load gives about 36 dB of RX gain with an output Q near 9, so a 10 % capacitance shift moves
       the gain 2.7 dB.
     - Load near 100 Ohm (Ld with a res_high_po in parallel), output Q near 2, target 23 dB typical.
     - sequence rx_gain_db at every corner. Model agreement is not built yet.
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
