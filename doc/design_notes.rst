Design notes
============

Each note is a failure met while the first cut was built, with its cause and the fix. Figures are from
schematic simulations at the corner named, in block test decks unless the note names a project bench.

Bias
----
The bias is a cascode mirror fed from the bench's reference current. iref (50 uA) is sunk by the diode
M_NR and copied 1:1 by M_NM into the low-Vt pfet diode M_PD. Its mirror M_PM sends 7.5 x iref (375 uA)
into the replica stack, which is M_R (M1 over 24, with the same 4 um fingers) under the cascode M_RC (M2
over 24 and one finger more). M_R's gate is tied to the top of the stack, so vbias settles at the gate
voltage that makes M_R carry 375 uA with its drain where M1's drain is. C_F filters vbias, and R_B in the
LNA takes it to M1's gate, so M1 carries 24 x 375 uA, about 9 mA.

The gates of M_RC and M2 come from two equal branches of 2 x iref each, one for the replica and one for the
LNA. M2, M_RC and the diodes M_CT and M_LT that set their gates are thick-oxide nfet_g5v0d10v5, so that M2
holds the LNA's output swing (below, Thick-oxide cascode). Each branch is a 1:1 thin copy of iref (M_NC,
M_NL) under a thick cascode with its gate on vdd (M_KC, M_KL), which keeps vddh off the thin copy, into a
thick pfet diode on vddh (M_PCD, M_PLD). Its 2:1 thick copy (M_PC, M_PL) feeds the diode M_CT or M_LT,
two M2 fingers at M2's current density, above 4.5 kOhm (R_CB, R_LB). Both cascode gates therefore sit one
M2 gate-source voltage, 1.52 V at ff_cold to 1.70 V at ss, above the resistor's drop, and M1's drain and
M_R's drain sit between 0.42 and 0.51 V, 11 to 28 mV apart. The current comes from vddh because the thick
M2 needs more gate voltage than a pfet copy on vdd at 1.62 V can give. M_RC has one finger more than M2 over
24, since M2's drain sits about 1 V higher and its drain-induced barrier lowering would otherwise leave M_R's
drain below M1's. The LNA's branch is separate, so lna_en can cut M2 in TX while the replica and vbias keep
running. The enables (M_ENR, M_ENM, M_ENC, M_ENL), their inverters, M_PU and M2's gate pull-down M_LD are
thick oxide too, because their gates or drains sit at the enables' full vdd (see Thick-oxide cascode).

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Node
     - Cut by
     - Level when cut
   * - iref
     - bias_en low: M_ENR and M_ENM under the nfet diode and its copy
     - the pin rises to the reference's supply
   * - pfet mirror
     - bias_en low: M_PDS and M_PMS in the sources, M_PU on the gates
     - pgate at vdd
   * - replica cascode gate branch (vddh)
     - bias_en low: M_ENC under M_NC
     - no current from vddh
   * - vbias, replica cascode gate
     - bias_en low: M_VP and M_VC
     - 0 V
   * - vcascode (M2 gate) branch (vddh)
     - lna_en low: M_ENL under M_NL, M_LD to ground
     - 0 V

Every branch takes its current from iref through the mirrors and no branch feeds itself, so the bias has
one operating point and needs no start-up circuit. Its start-up after bias_en is part of the sequence
bench's wake_ns.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Use
   * - iref
     - in
     - reference current, sunk only while bias_en is high
   * - vbias
     - out
     - M1's gate bias, through R_B in the LNA
   * - vcascode
     - out
     - M2's gate bias, through R_CG in the LNA, 0 V while lna_en is low
   * - vdd, vss
     - supply
     -
   * - vddh
     - supply
     - the cascode-gate branches
   * - bias_en
     - in
     - turns the whole bias on
   * - lna_en
     - in
     - turns the M2 gate branch on

The LNA has no lna_en port any more. Its cascode gate takes vcascode from the bias.

M1's drain current in RX is rx_current.m1_ma, the current through the source inductor, from
`signoff sim signoff/shivra.toml rx_current --corner X` on the schematics of the LNA and the bias with the
extracted switches. The project row lna_current holds it within 10 % of the 9.0 mA design value. The
columns are the thick-oxide cascode of this design (commit eeb7dd3), the 1.8 V cascode before it (commit
d173657) and the plain mirror of the first cut, from its block test deck.

.. list-table::
   :header-rows: 1
   :widths: 16 24 14 24 22

   * - Corner
     - M1, thick cascode (mA)
     - Against tt
     - M1, 1.8 V cascode (mA)
     - M1, plain mirror (mA)
   * - tt
     - 8.88
     -
     - 8.90
     - 9.0
   * - ss_hot
     - 8.80
     - -0.9 %
     - 8.75
     -
   * - ss_cold
     - 8.40
     - -5.4 %
     - 8.41
     - 7.2
   * - ff_cold
     - 9.12
     - +2.7 %
     - 9.33
     - 10.8

Most of the corner error left is in the copies of iref, not in the replica. In that run, the replica carries
383 uA at tt, 364 uA at ss_cold and 393 uA at ff_cold, because M_NM's drain sits at vdd less M_PD's
gate-source voltage, not at the iref pin's voltage, and M_PM's drain moves with vdd in the same way.
M_NR and M_NM at L 2 um moved M1 by less than 0.5 % at any corner, so they stay at 1 um.

The 10 % band of lna_current is a band for process, supply and temperature, judged on each corner's
nominal run. Mismatch is a separate spread. Over 8 samples at tt M1 takes 8.72 to 9.41 mA and the whole RX
current 9.41 to 10.11 mA (`signoff sim signoff/shivra.toml rx_current --corner tt`). Over 30 samples the
sigma is 0.36 to 0.41 mA, 4.0 to 4.5 % of M1's current, and added to the corner offsets it takes M1
outside the 10 % band in 8 of 30 samples at ss_cold (7.57 mA at worst) and 1 of 30 at ff_cold (10.05 mA),
in the bias review's run. A 1 mV threshold shift of M1, M_R, M_NR or M_NM moves M1 by about 0.9 %, and
M_R, at M1 over 24, has the smallest area, so it sets most of the spread. A replica at M1 over 12 would,
by those sensitivities, cut the sigma by about a fifth for 0.4 mA more supply; it was not simulated. We
keep M1 over 24: the figures that M1's current serves hold under mismatch with margin. The RX gain at 2.44
GHz spreads by a sigma of 0.09 dB, and its least over 8 samples is 21.50 dB at ss_hot against 16 dB (rows
rx_gain_mismatch at tt and rx_gain_corners_mismatch at every corner), and the RX current stays within the
specification's 11 mA at tt (row rx_current, 8 samples). M1's current also follows iref one to one (8.07
mA at 45 uA, 9.72 mA at 55 uA at tt), so lna_current holds for the 50 uA that the specification gives
iref. These are the 1.8 V cascode's figures. With the thick cascode the same 30 samples
(`signoff sim tests/cases/bias_review.toml rx_current --corner ss_cold,ff_cold` on commit eeb7dd3) give a
sigma of 0.32 to 0.37 mA, M1 from 7.67 to 8.94 mA at ss_cold with 3 of 30 outside the band, and 8.37 to 9.73
mA at ff_cold with none outside; M1 takes 8.05 mA at 45 uA and 9.71 mA at 55 uA.

Two failures were met on the way. With R_CB and R_LB at 6 kOhm, the cascode gates sat so close to vdd at
ss_cold that the pfet copies M_PC and M_PL went into triode and gave 79 uA instead of 100 uA. At 4.5 kOhm
they give 90 uA there, and M1's drain at 0.45 V still leaves M1 and M_R in saturation. The second
failure was in our own copies of the bench decks. Run by plain ngspice without the kit's start-up file,
they binned the devices on their total width instead of their finger width (ngbehavior=hsa) and read M1
0.13 mA low at ff_cold. Every figure here comes from signoff sim, whose runs set hsa.

Bias reference collapsed at the slow corner
-------------------------------------------
The first bias put the bias_en switch between the iref pin and the reference diode. At ss and 1.62 V its
gate overdrive was gone, and the reference took 26 uA hot and 12 uA cold instead of 50 uA. The enable
switches now sit under the sources of the reference diode and its copy, matched to each other, and the
reference holds 49 uA at every corner.

Bias layout
-----------
layout/bias.tcl draws the bias in Magic with the kit's generators as one flat cell of 173.0 x 77.5 um
(13,408 um2), with C_F (49.85 um square, over nothing else) on its left beside the vbias pin. Every size
is the schematic's. The transistors that must match stand in groups, each with a shorted dummy at each
end whose gate, source and drain sit on the rail of its well, so that LVS drops it.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Group
     - Order
     - Drawn as
   * - thin copies of iref
     - M_NR, M_NM, M_NC, M_NL as A B C D D C B A
     - nfet_01v8 islands of two fingers about a drain, since each copy's source has an enable of its own
       and no two copies can share a strip
   * - their enables, under the copies
     - M_ENR, M_ENM, M_ENC, M_ENL in the same order
     - one nfet_g5v0d10v5 diffusion of 18 fingers, units of two fingers about their drain, vss strips shared
   * - pfet mirror
     - two equal rows of 17 islands, M_PD in the fifth and thirteenth, M_PM in the other 30
     - pfet_01v8_lvt islands of two 8 um fingers, the rows' drains facing each other across a channel
       that holds the pgate plate and vbias
   * - source switches, above the mirror
     - M_PDS in the fifth and thirteenth of 17 islands, M_PMS in the rest
     - pfet_01v8 islands of one 4 um finger, since 2 and 15 fingers have no common unit of two
   * - thick pairs on vddh
     - M_PC M_PCD M_PC and M_PL M_PLD M_PL
     - one pfet_g5v0d10v5 diffusion each, a dummy, two copy fingers, two diode fingers, two copy fingers
       and a dummy
   * - diodes and their resistors
     - M_CT M_LT M_LT M_CT, R_CB beside R_LB
     - nfet_g5v0d10v5 islands of one finger, gate to drain in each island

M_KC and M_KL stand beside the diodes, and the inverters, M_PU, M_LD, M_VP and M_VC, each with its own
guard ring, in a row above the mirror. Metal1 carries the strips and gate plates, metal2 the strips'
risers, metal3 the buses and metal4 the trunks up the right side. iref, bias_en and lna_en run up the
left side to their pins on the top edge. Every inner net carries its schematic name as a label,
cascode_copy, lna_copy, pgate and vcasc's branch (cascode_source, cascode_copy, cascode_gate, step) among
them, for a later bench's probes.

In `signoff run signoff/bias.toml` on commit d976d1e, DRC (KLayout and Magic) finds no error, LVS matches 31
devices and 9 ports, and the extraction adds 1.31 pF of wiring, 0.33 pF of it on vbias beside C_F's 5 pF
and 0.21 pF on pgate. layout/extract.tcl merges each transistor's fingers into one instance with mult set
to its count (M_PM one instance of 60) and the dummies into five instances with every terminal on a rail.

The cell's row, bias_replica_current, is the mirror's current into M1's replica in RX with the LNA's
schematic as the load, the mean of the last fifth of a 400 ns transient (benches/bias_replica_current.sp).
At half the step and with Gear it reads the same to 0.01 uA at every corner. The extracted
column is that run's; the schematic column is `signoff sim signoff/bias.toml bias_replica_current
--schematic` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Extracted (uA)
     - Schematic (uA)
     - vcasc, extracted (V)
     - vcascode, extracted (V)
   * - tt
     - 382.92
     - 383.19
     - 1.611
     - 1.611
   * - ss_hot
     - 376.68
     - 377.13
     - 1.700
     - 1.700
   * - ss_cold
     - 363.85
     - 364.30
     - 1.704
     - 1.704
   * - ff_cold
     - 392.60
     - 392.74
     - 1.519
     - 1.519

The whole circuit with the extracted bias, on commit d976d1e (`signoff sim signoff/shivra.toml rx_current
rx_gain pd_current --corner tt,ss_cold,ff_cold --samples 0`, then `rx_current --corner tt` with its 8
samples and `switch_stress --corner tt,ff_cold`, one corner a run), against the same runs with the bias's schematic, that is
signoff/shivra.toml without the bias's [[cell]]. The LNA and the gate drivers are schematics, the switches
extracted, in both.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - Extracted bias
     - Schematic bias
   * - rx_current.idd_ma at tt / ss_cold / ff_cold
     - 9.660 / 9.140 / 9.915
     - 9.666 / 9.150 / 9.918
   * - rx_current.m1_ma at tt / ss_cold / ff_cold
     - 8.876 / 8.394 / 9.112
     - 8.882 / 8.404 / 9.115
   * - rx_gain.gain_db at tt / ss_cold / ff_cold
     - 21.578 / 22.664 / 21.199
     - 21.579 / 22.666 / 21.199
   * - pd_current.idd_ua at 125 C, tt / ss_cold / ff_cold
     - 0.067 / 0.051 / 0.105
     - 0.065 / 0.050 / 0.102
   * - rx_current.idd_ma over 8 samples at tt
     - 9.687 to 10.363, sigma 0.214
     - 9.604 to 10.157, sigma 0.210
   * - switch_stress.thin_v at tt (V)
     - 1.828
     - 1.925
   * - switch_stress.thin_v at ff_cold (V)
     - 2.0104
     - 2.0112

Sample by sample the two mismatch runs differ, since the extracted netlist gives each seed other devices
in another order to draw for; the spreads agree. The power-down current rises by about 3 nA at 125 C, which we
take to be the leakage of the drawn diffusion, the dummies and the islands' end strips among it; it was
not broken down. switch_stress's thin_v at ff_cold, the listed row in signoff/pending, is set
in both by the iref pin on bias_en's rising edge (2.0104 V at 20.1 ns across the thin copies' gates to
their body, where the bench names M_NL). At tt the schematic's figure is the floating cascode_copy,
kicked to 1.925 V by the same edge (M_NC), while the extraction's 14 fF of wiring on that node holds it to
1.54 V and leaves the iref pin's 1.828 V, the same in both.

Failures met while drawing:

- iref beside bias_en. The first draw ran the iref trunk on metal2 1 um from bias_en's for 56 um, 3.0 fF.
  In power-down iref floats near vdd on the reference's pfet and about 0.5 pF of the copies' gates, so
  bias_en's edge lifted the pin to 2.0242 V in switch_stress at ff_cold, 13 mV above the schematic. iref
  now runs outermost beside lna_en only (0.18 fF to bias_en), which switches only once iref has fallen to
  about 0.85 V, and the pin peaks at 2.0104 V.
- Crossing risers. The copies' sources and the enables' drains meet on four buses between the arrays,
  risers coming down from one and up from the other. With the enables centred under the copies and the
  buses in the order M_NR, M_NM, M_NC, M_NL from below, no riser of one net overlaps a riser of another.
  The switches' drain risers did pass 0.11 um from the mirror's source risers of the same net (met2.2), and
  no offset of the switch row (19 islands at 1.3 um against 17 at 5.4 um) cleared them all, so the
  switches have drain buses of their own under their strips, joined to the mirror's left of the row.
- The upper mirror row lay more than 15 um from the n-tap ring (LU.3), so an n-tap strip now runs above it. The unused
  gate pads of the 0.25 um switches were under metal1's least area (met1.6) and were grown. The thick
  n-well's enclosure of its tap (diff/tap.19, 0.33 um), the 2 um between thick n-wells (nwell.8), the
  resistors' 0.525 um from the n+ tap (rpm.3) and one metal3 spacing were moved.

LNA current follows the supply
------------------------------
M1 at L 0.15 um changes its current by about 5 % for each 0.1 V on its drain. In the first cut the diode
replica in the bias sat at its own gate voltage, while M1's drain sat at lna_en less the cascode's
gate-source voltage, which moves with vdd. The current was 7.2 mA at ss_cold and 10.8 mA at ff_cold
against 9.0 mA at tt. A stacked replica with both diodes at the iref pin left the reference mirror too
little headroom at 1.62 V. The fix is the cascode mirror described under Bias: the replica is cascoded
by a scaled copy of M2 with its gate tied to M2's, and its diode connection goes from the top of that
stack to the replica's gate, so the replica's drain follows M1's drain rather than vdd.

RX two-port close to the stability edge at 10 GHz
-------------------------------------------------
With a purely capacitive tuning element at the output, S22 had a magnitude near 0.9 at 10 GHz and mu fell to 1.10.
A 10 Ohm res_high_po in series with the tuning capacitor damps the output above the band. The load
resistor went from 160 to 180 Ohm to win back the 0.4 dB of gain that this cost. rx_stability at tt now
reads mu 1.22, least at 10 GHz.

Operating points that failed without a word
-------------------------------------------
Two test decks had a node held only by capacitors (the stand-in LNA gate, and the node between Cs and a
stand-in M_T). ngspice's operating point failed, fell back to a transient one, and left the floating body
at 0.53 V. Every node of the benches now has a DC path, and the project benches take idle currents from a
transient.

M_T wider than the model bins
-----------------------------
M_T at 1.5 mm stopped ngspice with "could not find a valid modelname" in a run without the kit's start-up
file, because without ngbehavior=hsa ngspice bins on the total width, and the bins end at 1.01 mm. With
hsa it bins on the finger width. The LNA header, then a single 2 mm pfet_g5v0d10v5, failed even so, and is
two repeated instances (now 500 um each).

Receive tank tuned high
-----------------------
With C_RS at 15.5 um square the TX-mode tank resonated at 2.59 GHz on the schematic. C_RS went to 16.0 um
square, just below resonance. When M_RP grew to 220 um for the LNA gate peak (below), the tank was retuned
at ss_hot with C_RS at 15.5 um. The drawn rx_switch adds about 21 fF across C_RS in its extraction, so the
drawn C_RS was 15.0 um square (0.46 pF with the wiring). With the stacked switches of the third cut it is 14.5
um square (Receive switch in stacks).

Well junctions ill-conditioned by their series resistance
---------------------------------------------------------
In the first cut, body_forward_v at ss_hot came out anywhere from 0.17 to 0.44 V as the integration method
and step changed, and the body's mean sat 0.27 V above the antenna's for the whole run, which would need
about 25 uA into R_B that no reverse-biased junction gives. The kit's combined models give the pw2dn and
ps2dn diodes a series resistance of 9e-10 Ohm before area scaling. A deck of nothing but the pw2dn
junction, reverse-biased at 3 V behind 10 kOhm (tests/cases/pw2dn_reverse.sp), stops its operating point
on a singular matrix at the anode, at 27 C as at 125 C. In a transient that resistance and the junction's
capacitance make a mode near 1e-21 s. The trapezoidal rule does not damp a mode so much faster than its
step: it flips sign on every step and never decays, which is what moved with the method.

The fix keeps the junctions' physics and drops only that resistance. The diodes sit beside the drawn cell
in spice/frontend.sp, on the body and deep n-well ports, with the areas and perimeters of the drawn wells,
and every deck sets rs=0 on both models by altermod. Their currents (saturation current, ideality,
breakdown) stay the kit's. Their capacitance comes from the extraction alone (next note). With rs=0 the
same minimal deck converges with the anode near 30 nV (tests/test_kit_cases.py). body_forward_v now holds
with half the step and with Gear (doc/run_tables.rst, convergence), and the row is met at every corner.

In the sequence bench at tt on this design, the kit's junctions as given (series resistance and
capacitance) read the RX gain after the burst 0.091 dB above the static copy's, and the TX period took
16,360 steps per 100 ns against 13,391 in the first RX period. With rs=0 alone (capacitance kept) the
offset is 0.004 dB and every period takes 13,39x steps. Both are `signoff sim signoff/shivra.toml sequence
--corner tt` on copies of the project with those altermod lines removed.

One altermod line a parameter
-----------------------------
ngspice's altermod sets only the first parameter of a line and says nothing of the rest. A line
`altermod xd:diodeint rs=0 cj=0` left the pw2dn junction of tx_switch at its full 418 fF
(tests/cases/altermod_first_parameter.sp, run by tests/test_kit_cases.py). Every deck writes one line for
each parameter.

Well capacitance counted twice
------------------------------
Magic's extraction of tx_switch already gives the p-well to deep n-well capacitance (226 fF, pwell over
dnwell) and the deep n-well to substrate capacitance (293 fF). The kit's diodes beside the cell added their
own 418 fF and more on top (tests/cases/well_junction_double_count.sp). The benches now set cj=0 and
cjsw=0 on both junction models, so the wells' capacitance is the drawn one and the diodes carry only their
currents.

Little margin on the deep n-well
--------------------------------
The deep n-well is bootstrapped through C_W around vddh, so it swings with the antenna. In the first cut
its least voltage at 2.97 V and +20 dBm was 0.06 V at ss_cold (switch test deck). With R_W at 5 kOhm and
the drawn well capacitances, tx_compression reads dnw_min_v of 0.518 V at tt, 0.213 at ss_hot, 0.166 at
ss_cold and 0.854 at ff_cold (the sign-off runs of `make convergence` on commit d173657, extracted
tx_switch). It does not forward-bias the substrate junction; a stronger swing would, and at 3:1 and +23 dBm
it did (Deep n-well at half the swing).

Probing the body
----------------
A 0 V source between the body and R_B moved the TX loss at tt by 0.02 dB in AC, while a 1 Ohm or 1 mOhm
resistor did not. Body currents are sensed with a small resistor, never a voltage source.

Sequencer outputs unknown at the start of reset
-----------------------------------------------
With rst_n low from t = 0, Icarus under d_cosim saw no falling edge, so guard read 0 until the first clock
edge. rst_n now also forces the power-down levels on the outputs directly, and guard is high about 0.6 ns
after t = 0.

Sequencer bench
---------------
The sequencer bench (benches/sequencer_bench.sh) runs the sequencer's RTL under Icarus through d_cosim, as
the sequence bench does, and lets it drive the front-end's Verilog-A model through every mode change. The
model's M_T and guard time constants are the ss_hot ones, where the counts are tightest, and its bias and
LNA keep their design values. The PA is the envelope of a +20 dBm EMF, ramping in 50 ns with pa_en, without
its carrier, which the checks don't read and the bench's step limit would alias. A small
wrapper around the sequencer, compiled only for this bench, brings out the clock gate's output.

The stimulus comes from a fixed seed. A cycle model of the sequence (two synchroniser flops on en, tx_req
and the reset release, each step held for its count) is run ahead of each input change, so that every
request reaches the sequencer in the step it is aimed at. Every step change of the sequence, en falling in
every step but power-down, tx_req toggling in the steps that count, and a reset in each of the ten steps are
placed in a random order, followed by 30 random changes. The record is 1663 clock cycles (52 us). The same
cycle model, replayed from the recorded inputs, is what the outputs are compared against.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Check
     - Fails when
   * - order_and_counts
     - an output differs from the cycle model in any cycle, sits between the logic levels, or moves more
       than 2 ns after a clock edge or a reset
   * - clock_gate
     - the gated clock misses an edge that the cycle model takes, or passes one that it holds back
   * - break_before_make
     - tx_on is high while the guard is open (guard low or guard_state below 0.99), or the guard is open
       while tx_state is above 0.01
   * - pa_en_settled
     - pa_en is high while tx_state or guard_state is below 0.99
   * - pa_before_switch_off
     - tx_on falls with the PA envelope above 0.001, outside a reset
   * - ready_settled
     - ready is high outside a settled RX (rx_state at least 0.99, tx_state and guard_state at most 0.01) or
       a settled TX, or with bias_en low
   * - power_down_clock
     - the gated clock has an edge while en is low and every output is at its power-down level
   * - reset_outputs
     - any output is not at its power-down level 1 ns after rst_n falls, or leaves it under reset
   * - coverage, stimulus
     - the record lacks a step change, request or reset of the list above, an input edge falls within
       4 ns of a clock edge, or the record does not start in reset

The bench's figures below come from the Verilog-A model of commit 866befe, with
`signoff sim signoff/shivra.toml sequencer_bench --corner tt` (31 s of wall time). The margins are those of
the counts against the model's ss_hot time constants. The least rx_state under ready is 0.9917, so N_LNA
(312.5 ns) holds the LNA's 300 ns settling with 12.5 ns to spare.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Clean
     - Planted fault
   * - failures
     - 0
     - 45
   * - tx_state while the guard is open, greatest
     - 0.0048
     - 0.9995
   * - tx_state while pa_en is high, least
     - 0.9952
     - 0.9952
   * - rx_state while ready is high in RX, least
     - 0.9917
     - 0.9917
   * - PA envelope when tx_on falls outside a reset
     - 0
     - 0
   * - outputs at power-down levels after rst_n falls (ns)
     - 0.58
     - 0.58

The checks start two clock cycles into the record. Until the first low clock phase, the clock gate's latch
is unknown, and the gated clock sits at the bridge's unknown level. The reset check starts at t = 0.

A reset in TX turns M_T off while the PA's envelope is still falling, because a reset gives the power-down
levels at once and pa_en falls with tx_on. The guard stays closed through it, so the LNA gate stays
shunted, and the PA check leaves tx_on falls under reset out.

The model's time constants and vdd are instance parameters. OpenVAF makes a parameter a model parameter
unless it is marked (*type="instance"*), and ngspice then rejects it on the instance line as an unknown
parameter. The deck loads the compiled model with pre_osdi, since the model must be known before the
netlist is read. The osdi key of the sign-off configuration reaches only the sign-off's own decks, not the
decks that a command bench writes, so the bench keeps its own load.

The co-simulation runs once a deck
----------------------------------
An .ac analysis ahead of the sequence transient ran the Icarus simulation for its operating point, and the
transient then stopped with "This VVP simulation has already run and can not be reused". The sequence is
therefore a command bench (benches/sequence.sh) of two decks: sequence_static.sp holds the static RX
front-end with its .ac and a 50 ns transient of the same tone, and sequence_tran.sp the whole macro with
the sequencer through PD, RX, TX and RX again.

Timestep too small at co-simulation outputs
-------------------------------------------
The sequence transient stopped at random clock edges with a timestep near 1e-23 s. An output of the
co-simulation fell an exact number of steps after a breakpoint of the clock source or the bridges, which
left a gap of about 1e-22 s before the output event. Hysteresis on the input bridges, other bridge delays
and a longer iteration limit did not help. A step limit that no bridge delay is a whole multiple of cured
it: 4.9871 ps, then 9.9871 ps, and now 7.4903 ps, about 55 points a carrier cycle.

Transient that never ended
--------------------------
The model bench's TX transient at +32 dBm at tt ran for 15 minutes without ending, while the same deck with its
EMF written to nine digits instead of seven took 9 s. Stopped at 60, 100 or 109 ns it took 5 to 9 s, and only
the stop at 110 ns hung. The step limit of 5 ps divides 110 ns exactly. We have no minimal deck that shows why
ngspice does not end there, so we record only what cured it: the model bench's transients take a step limit of
4.9871 ps, like the sequence's, and the drop at +32 dBm reads 0.878 dB either way. tx_compression keeps its
5 ps at +20 dBm, where no run has hung; its sign-off time limit would end such a run as a failure.

Clock gate in Yosys
-------------------
read_slang rejects the sequencer until the kit's blackbox Verilog is read first
(read_verilog -lib sky130_fd_sc_hd__blackbox.v), since the clock gate is a kit cell.

Sequence run time
-----------------
The plan allowed about 3 minutes a corner for the sequence. The first cut's bench took 30 minutes at tt on
an idle machine and 35 to 55 minutes a corner in CI. Counting accepted steps per 100 ns in each period of
the record showed where the time went: about 65,000 during the +20 dBm burst, 23,000 after it, 11,000 to
13,000 before it. Four changes brought it to minutes.

- The static RX copy left the transient for a deck of its own (above), which halves the circuit.
- The well junctions lost the series resistance that made the stiff mode (above). Every period of the
  record now takes about 13,400 steps per 100 ns, the step limit's own count.
- R_G, R_B and R_W went to 5 kOhm, about 200 times 1/(wC) of their nodes instead of about a thousand
  times (R_B stays above the specification's 1.8 kOhm at low resistors); the third cut has R_B at 10 kOhm and
  R_W at 20 kOhm (Deep n-well at half the swing). M_T's gate then settles in
  81 ns at ss_hot (gate_drive, extracted), N_GAP is 3 cycles, and the record is 1.9 us. With the SHUNT_ON
  step that record ended before ready rose after TX, and wake-up, the RX gain and the LNA gate peak went
  unmeasured at every corner (the second review's run at ss_hot on commit 97dadf4); it is now 2.1 us.
- The whole-circuit benches take the switches from layout/extract.tcl, which is Magic's extraction with
  each transistor's parallel fingers merged into one instance (M=150 for M_T). Signoff's own extraction,
  finger by finger, took 72 s for 200 ns of the record against 20.6 s merged, which would have been about
  690 s a corner. The figures of both agree (doc/run_tables.rst).

In the CI run of commit b8dc934 the sequence took 130 to 134 s a corner, with the four corners side
by side on 8 cores; doc/run_tables.rst has every bench's time.

With all five blocks drawn, and on a slower machine, the sequence took 395 s alone at tt and 445 to 456 s
at ss_hot, ss_cold and ff_cold with eight runs side by side (`signoff sim signoff/shivra.toml sequence` on
commit 242cbd6). In CI, beside the tests and the drawn blocks' configurations, every corner then ran past its
8-minute time-out (the CI runs of commits 242cbd6 and d59708c). The record's 281,000 accepted steps are the
step limit's own count, with one rejected step and 2.2 Newton iterations a step, and the device evaluations
of the 110 transistors take nearly all of the time, so the bench has no stiff period left to remove. Twice
the step limit (14.98 ps) would halve the time, but at that step Gear read the RX gain after the burst 0.28
dB lower and wake-up 34 ns later than the trapezoidal rule at tt (20.949 dB and 542.8 ns against 21.225 dB
and 509.2 ns, with 21.268 dB and 506.7 ns at the sign-off step), so the step stays at 7.4903 ps. The time-out
is now 12 minutes, which leaves room for CI's load over the bench's 8 minutes a corner on one thread.

Gain after the burst
--------------------
In the first cut's sequence at ss_cold the RX gain after PD-RX-TX-RX was 0.49 dB above the static copy's
(0.7 dB at tt), and the step count doubled when M_T turned on and stayed doubled. Both came from the stiff
mode of the well junctions' series resistance: on this design at tt the kit's junctions as given read
0.091 dB and 16,360 steps per 100 ns in TX, and with rs=0 alone 0.004 dB and 13,394 steps (runs in the
note on the well junctions). The first cut also had R_B at 10 kOhm, R_G and R_W at 20 kOhm and the static
copy in the same transient; we did not rerun those one by one. The PA port carries nothing after pa_en
falls: the bench's PA envelope ramps to zero in 50 ns through a slew model. In the sign-off runs of `make
convergence` on commit d173657 the two gains agree within 0.011 dB at every corner.

Off switches at 0 V read differently in .ac
-------------------------------------------
The static copy's .ac gain (final_gain_ac_db) sits below its transient gain by up to 0.4 dB at ss_hot and
by 0.1 dB at tt. In RX both ends of M_T and of the guard switches sit at 0 V. There BSIM4 swaps drain and
source on every half cycle of a transient, while .ac linearises at the symmetric point, and an off 5 V
nfet's phase at 2.44 GHz differs by about half a degree between the two; at 0.5 V they agree
(tests/cases/off_switch_zero_bias.sp, run by tests/test_kit_cases.py). wake_ns is judged against the
static copy's transient gain, with the same step limit as the sequence, and the .ac gain is printed beside
it.

LNA gate peak at ss_hot
-----------------------
In the first cut the LNA gate peaked at 1.035 V at ss_hot during the +20 dBm burst, against the project's
1.0 V row. The gate keeps its 0.83 V bias in TX, since the bias stays on for a fast return to RX, and the
burst added about 0.20 V through the guard, with 24.0 dB of TX isolation. M_RP went from 100 to 220 um,
which gave 30.3 dB of isolation at ss_hot on the schematic and put node B's off capacitance at 0.27 pF,
within its 0.3 pF budget. The peak is now 0.946 V at ss_hot (the sign-off runs of `make convergence` on
commit d173657, extracted switches). The stacked guard of the third cut holds it at 0.965 V in static TX
at the stated maxima (tx_stress at ss_hot, commit 890f912).

TX isolation in RX mode after drawing
-------------------------------------
The stretch row tx_isolation_rx (antenna to the PA-off termination in RX, at least 12 dB) read 11.3 dB at
ss_hot on the schematic with wire-load estimates. The drawn tx_switch adds the coupling of its interleaved
ant and sd strips, and the extracted cell reads 8.88 dB at ss_hot and 10.04 dB at tt. Three attempts, each
`signoff sim signoff/shivra.toml rx_tx_isolation` and `tx_il` on the extracted cell:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Attempt
     - Isolation ss_hot (dB)
     - Isolation tt (dB)
     - tx_il ss_hot (dB)
     - rx_s11 ss_hot (dB)
   * - metal2 of each strip only in its own half of the row, so that ant and sd strips never face in
       metal2 (kept; 110 fF off the extracted ant to sd capacitance)
     - 8.88
     - 10.04
     - 1.143
     - -16.8
   * - M_T in 5 rows, 1.25 mm
     - 9.92
     - 11.12
     - 1.169
     -
   * - M_T in 4 rows, 1.0 mm
     - 11.32
     - 12.57
     - 1.214
     -
   * - M_T in 3 rows, 0.75 mm
     - 13.30
     - 14.59
     - 1.298
     - -11.2

Only M_T at 0.75 mm meets the stretch row, and it takes TX loss to within 0.2 dB of its 1.5 dB limit at
ss_hot and detunes the RX match that M_T's off capacitance is part of. The row gates nothing, so M_T stays
at 1.5 mm. The RX-mode shunt of the third cut meets the row (RX-mode shunt).

Gate settling against its own level
-----------------------------------
gate_settle_tx first measured the time for M_T's gate to come within 1 % of vddh of its own final value.
A gate driver wired to the 1.8 V supply settles as fast to 1.8 V, so the row passed with M_T half on. The
measurement now settles the gate to vddh after the rising control edge and to 0 V after the falling one,
and a gate that never gets there reads the whole 200 ns half. The planted fault
tests/faults/gate_driver_on_vdd.patch is that wiring, and gate_settle_tx catches it.

Mismatch of merged fingers
--------------------------
The extraction merges each transistor's parallel fingers into one instance with M, its finger count, so
that the long transients evaluate one instance a transistor. The kit's models scale each mismatch draw by
1/sqrt(l w mult), and Magic leaves mult at 1, so a merged M1 of 96 fingers varied as one 4 um finger. In a
kit deck at tt (one nfet_01v8 of 96 fingers of 4 um at L 0.15 um, 30 fixed seeds, the drain current at 0.6 V
gate and 1 V drain) the schematic's instance (W 384, nf 96) spreads by 1.47 %, 96 separate fingers by 1.49 %,
the merged instance by 18 %, and the merged instance with mult = 96 by 1.47 %. layout/extract.tcl now writes
mult beside M on every merged transistor, so a merged instance varies as the whole device does, with one draw
as the schematic's.

We tried the other way first, every finger its own instance. The bias finger by finger and M1's 96 fingers
made rx_blocker's transient at tt take 52 s instead of 12 s (schematic netlists split by hand, commit
f189b8c), and the sequence would have passed its 8 minutes a corner. Every extraction therefore merges
every transistor, with mult, in all five drawn cells. The switches' mismatch was overstated by the square
root of their finger count before; it now has the spread of the whole switch too.

Unknown test in Icarus read every bit as unknown
------------------------------------------------
The first cut of the reset test counted every output of every case as unknown, with the outputs at 0 and
1. Icarus 13 gives $isunknown of a bit select with a variable index (outputs[5 - index]) the answer for
the whole vector. The test now copies the bit into a variable of its own and asks about that.

Reset held from t = 0 with the clock stopped
--------------------------------------------
A power-up case with rst_n low from t = 0, with no edge, and the clock stopped reads six unknown outputs
from the release at 170 ns to the first clock edge at 312 ns. The RTL's flops are always_ff blocks on
negedge rst_n, and a level present before t = 0 never triggers them. The kit's flop model resets on the
level (a sky130_fd_sc_hd__dfrtp_1 with RESET_B low from t = 0 and no clock reads Q = 0 in Icarus,
tests/cases/flop_reset_level.sv), and so does the silicon, so the unknown is the RTL simulation's own.
The reset test keeps the case and counts it apart as a listed miss (listed_misses = 6), which gates
nothing and is listed in signoff/pending. The other stopped-clock cases take rst_n falling from unknown
at 2 ns, and rst_n low from t = 0 is also run with the clock running, as the co-simulation drives it.

Slow corner of the flow
-----------------------
The first cut of the flow used sky130_fd_sc_hd__ss_100C_1v60 as its slow corner. At 1.60 V the kit's
cold library is slower. On that routed design the setup slack read 2.75 ns at 100 C and 2.28 ns at -40 C.
The slow corner is now sky130_fd_sc_hd__ss_n40C_1v60, and the flow repairs against it.

Stress benches
--------------
The rows of the specification look at gain, loss and isolation, not at what the devices go through. Two
benches read every transistor and well junction of the front-end at the inputs that the datasheet states
as its largest. tx_stress runs the TX front-end with +20 dBm available into 50 Ohm, into 3:1 loads of eight
phases (a series R, L or C at the board that reflects 0.5 at 0, 45, ..., 315 degrees), and with +23 dBm into
50 Ohm, one ngspice run a case. rx_blocker runs RX with 0 dBm available at the antenna. Each deck lists its
expanded netlist and writes every node over the last 20 ns (49 cycles) of a 110 ns record, after a 3 ns ramp.
meas/stress.py takes every transistor and well diode under the front-end's instance from that listing and
prints the largest forward voltage of any junction (source or drain to body, p-well to deep n-well, deep
n-well to substrate), the largest gate to source, drain or body voltage and drain to source voltage of the
5 V devices, the largest voltage between any two terminals of the 1.8 V devices, the gate drivers' outputs
beyond their supplies and the LNA gate. It also prints, for each case, the four most forward junctions, the
load that the record shows at the board and how far each figure moved between the two halves of the record.
A device of a class it has no rating for is an error. The project rows hold junctions to 0.3 V forward (also
at 125 C on tt and ff_cold), 5 V devices to 5.5 V on the gate and 10.5 V on the drain, 1.8 V devices to
1.98 V, and the LNA gate to 1.0 V in static TX.

On the second cut (commit d6fced8, `signoff sim signoff/shivra.toml tx_stress rx_blocker --corner
tt,ss_hot,ss_cold,ff_cold`) the benches found what the third review had listed: the deep n-well 0.77 V
below ground at ss_cold into 69+j65 Ohm, M_RS's source 0.56 V forward at ss_hot, M_T's driver output 0.42 V
above vddh, the LNA gate at 1.006 V, node B 0.69 V forward and the 1.8 V cascode at 3.21 V at 0 dBm in RX,
and the 1.8 V devices at 2.01 V from vdd's ripple at ff_cold. The notes below are the fixes.

Every case needs its own ngspice run. Two transients of this circuit in one run, with the load altered
between them (with or without a reset), stopped the second one on a timestep too small, whichever case came
first, while each case alone ran through. We have no minimal deck that shows why, so tx_stress simply runs
each case apart (benches/tx_stress.sh), about 100 s a corner.

ngspice writes "output of command 'listing' will be truncated" to stderr while it lists the long model
lines. In a log that holds both streams the warning landed inside a device's line and cut its nodes, so the
post read the wrong nets. The post now removes the warning before it parses, tx_stress keeps stderr in a
file of its own, and tests/test_stress.py holds a cut line.

Deep n-well at half the swing
-----------------------------
With C_W at 3 pF the deep n-well followed the antenna almost fully, so at 3:1 and at +23 dBm it went below
ground. C_W is now 0.2 pF against the wells' own capacitance (0.29 pF to substrate and 0.23 pF to the
p-well in the extraction), and the well follows the antenna at about 0.57, which keeps it from the
substrate and from M_T's body on both half cycles. R_W went from 5 to 20 kOhm to keep it floating. A
divider of 1 pF to ant and 0.5 pF to vss would not hang on junction capacitance, but it put about 0.5 pF on
the antenna and cost 0.23 dB of TX loss at ss_hot, so it was dropped. Note that the ratio now rests on the
extracted well capacitance, which Magic gives as fixed, while the real junctions' capacitance falls with
reverse voltage.

The well at half the swing left M_T's body behind the antenna: its 0.23 pF to the well held it at 0.4 of
the swing and its junctions forwarded 0.31 to 0.34 V at +23 dBm. A capacitor from body to gate cured the RF
but slowed M_T's gate to 124 ns, since the body relaxes through R_B. C_BS (1.25 pF) from the body to sd
pulls the body with the signal, and sd sits at 0 V DC, so it kicks nothing when M_T switches. C_S went from
10 to 15 pF to win back the match. The worst M_T junction is now 0.24 V (ff_cold, +23 dBm). With R_B at 20
kOhm the body's DC level moved with the time step (0.027 V in body_forward_v at half the step), so R_B stays
at 10 kOhm. Figures are `signoff sim signoff/shivra.toml tx_stress` on commit aff2723.

RX-mode shunt
-------------
In RX an off M_T couples the antenna to the PA port through about 0.5 pF, which left the stretch row's TX
isolation at 8.9 dB. A shunt M_SH (340 um, two rows of 17 fingers of 10 um) at M_T's PA side, on in RX and
power-down, now takes that current to ground. An off shunt from sd straight to ground can't hold the TX
swing: its floating gate and body follow about half of the drain swing A, so it turns on at A/2 above its
threshold, about 1.5 V of swing, where sd reaches 4.4 V at 3:1 and +23 dBm. So the shunt sits between C_SD
(4.7 pF) from sd and C_SB (16 pF) to vss, in its own p-well inside M_T's deep n-well with a 10 kOhm body and
gate resistor, and its drain and source are biased at about 0.78 vddh while it is off. It then holds off for
A/2 below the bias plus its threshold, its junctions stay off for A/2 below the bias plus 0.3 V, and its
oxide sees about the bias plus A/2: 5.05 V at ff_cold, against 5.5 V. vddh itself as the bias would give 6 V
there.

The new leaf cell shunt_driver first took tx_on, so that the sequencer needed no new output; it now takes
the sequencer's own shunt_off (below, Shunt on before M_T turns off). It gives the inverted gate and the bias, a divider of vddh that draws 0.8 mA in TX only. The gate falls about 35 ns after the bias
rises, so that the channel carries the bias onto C_SD before the shunt turns off, and R_SD (6.3 kOhm) only
trims the drain. Measured against the source's level, the ends first settled in 107 ns with R_SD at 10
kOhm, past N_GAP, because the channel's precharge stops a body-raised threshold below vddh (about 1.9 V at
ss_hot). With 6.3 kOhm and 4.7 pF they settle in 82 ns (gate_drive.shunt_bias_ns at ss_hot), inside N_GAP.
In the sequence record the shunt's gate stays at least 0.93 V below its lower end while the PA's envelope
is above zero, and M_T's drive stays at 2.94 V or more.

Every 0.1 pF at sd or tx costs 0.05 to 0.09 dB of TX loss at ss_hot, and C_S's bottom plate alone (105 fF)
cost 0.058 dB, so the drawn cell lost 0.06 dB against the hand estimate. The isolation aim of 20 dB was not
reached. The series C_SD and C_SB set it against TX loss and the bias's speed: 5 pF in series gave 18.6 dB
but 1.25 dB of TX loss at ss_hot, a 0.75 mm shunt cost 0.25 dB more loss, and C_SD at 44 um square gave 15.6
dB at 1.1995 dB. We keep 4.7 pF, which meets the stretch 12 dB at every corner with TX loss 1.19 dB at
ss_hot, 0.31 dB inside its 1.5 dB (commit aff2723).

Magic gave two rows of 19 fingers unequal drain and source areas (2.9 against 1.45 um2 a finger), which
put the shunt's body at 0.60 of the swing instead of the middle. 17 fingers a row extract symmetric. C_SB's
bias plates moved 0.6 um for the MIM's spacing rules (capm.2b_a, capm.11).

The Verilog-A model's fit failed without the shunt: it drove M_T's on-resistance to its bound and found no
compression fit. The model now has the shunt (r_sh in series with c_sh, open in TX) in both the model and
the fit's network, and its default rapp is 2 (25 before). The fitted P1dB fell from about 32 to 30.1 to
31.1 dBm.

Gate driver outputs beyond their supplies
-----------------------------------------
M_T's gate follows the antenna through its on-channel, and through R_G the RF reached the driver's output,
whose pfet drain forwarded 0.30 to 0.44 V above vddh. A 1 pF bypass (C_BY) at the output of gate_driver and
of shunt_driver holds it to 0.07 V or less (driver_excess_v), and M_T's gate still settles in 84 ns at
ss_hot against N_GAP's 93.75 ns.

The drivers' input inverters were 1.8 V devices with their gate on the control, which sits at vdd. At
ff_cold that is the 1.98 V rating itself, and the RF coupled onto tx_on put the input nfet 0.05 mV over it
(1.98005 V in the sign-off run on commit 890f912). Both drivers now have thick-oxide input inverters.

Receive switch in stacks
------------------------
In TX the tank current through M_RS drove mid below ground, and in RX at 0 dBm node B swings 0.68 to 0.8 V,
both against bodies on the substrate. Floating bodies alone did not hold 0 dBm: across a single switch to
vss, or to mid, a floating body at best sits halfway, and at -40 C the junctions leak too little to pull it
lower, so single floating-body switches read 0.51 V at ff_cold. Each switch is now a stack of two, M_RS1 and
M_RS2 (400 um each) and M_RP1 and M_RP2 (520 um each), in three p-wells over one deep n-well held at vddh
through 20 kOhm. Each junction then sees about a quarter of the swing.

Stacked, the upper switches still read 0.34 V at ff_cold, because their well's capacitance to the deep
n-well held the body at 0.42 of node B's swing. M_RS1 and M_RP1 now share one p-well, and C_B (8 um square)
couples node B into it: 0.21 to 0.24 V. One gate resistor a stack joined node B to the next switch's gate
through the gate capacitances and raised node B from 0.195 to 0.279 pF on the schematic, so each switch has
its own. The drawn cell with 600 um series switches read 0.319 pF at ss_hot against its 0.3 pF budget,
from the interleaved node B and middle strips, so the series switches went to 400 um and C_B from 12 to 8
um; the shunt switches went from 440 to 520 um to win back the isolation that holds the LNA gate in TX. A
node B lighter than 0.26 pF is no better: at 0.16 to 0.2 pF the match moved and node B swung to 0.8 V at 0
dBm, the LNA gate to 1.40 V. C_RS is 14.5 um square, retuned on the extracted cell at ss_hot. Figures are
`signoff sim signoff/shivra.toml` on commit 5d01aa1. At ff_cold the stacks hold to just under +2 dBm (0.301
V), so the largest stated RX input is 0 dBm.

Thick-oxide cascode
-------------------
At 0 dBm in RX the LNA's output swings far above vdd, and the 1.8 V cascode M2 saw 3.21 V at ff_cold; 1.98
V was crossed near -16 dBm. In TX, off with its gate at 0 V and its drain at vdd, it read 1.984 V. M2 is now
a thick-oxide nfet_g5v0d10v5, 192 fingers of 4 um at L 0.5 um. At M1's size (96 fingers) its 40 mS let the
middle node swing 3.5 dB more and M1's Miller capacitance took 1.1 dB off the gate: the gain fell from 22.0
to 20.3 dB at tt. With 192 fingers, C_T at 13.4 um and a larger C_DL it is 21.7 dB. Its gate needs 1.52 to
1.70 V, which is why the cascode-gate branches take their current from vddh (see Bias). C_CG at 8 pF gave
0.4 dB more gain, but 100 uA took 368 to 423 ns to charge it, and M1 was 3.5 to 5.2 % low when ready rose;
C_CG stays at 4 pF, and M1 is within 2 % 169 to 200 ns after lna_en. Figures are commit eeb7dd3.

The LNA's tank current returns through C_DL and, through the header, through vdd's decoupling. At 0 dBm
that left 34 mV of ripple at 2.44 GHz on the vdd pin at ff_cold, while the pin sits only the feed's 3 mV
drop below 1.98 V. C_DL is now 120 pF, vdd's decoupling 108 pF, and the header half its width (about 140
mV drop at tt) to isolate vdd from vddl: the ripple is 1.3 mV. Before that, 200 pF and 180 pF with the old
header gave 1.0 mV and 120 pF with 72 pF gave 1.9 mV. The larger C_DL made the header's turn-on an inrush
that dipped vdd to 1.948 V and rang it to 1.990 V at ff_cold, so the header's gate drivers are weaker (W 1
um, L 1 um), and it turns fully on within about 80 ns at ss_cold, well before lna_en. A damping leg of 54 pF
behind 7.5 Ohm took only 0.4 to 0.6 mV off the peaks and was dropped.

The benches drive bias_en and lna_en at exactly 1.98 V at ff_cold. Ripple of 0.2 to 0.8 mV coupled onto
them, or onto their inverters' 0 V outputs, put the 1.8 V enable switches and inverters over their rating,
and M_LD read 1.9803 V in TX. Every device tied to these nodes is now thick oxide. A replica ratio of 7.75 x
iref to centre M1 put 7 of 60 mismatch samples outside the lna_current band against 3 at 7.5, so the ratio
stays 7.5. M1 leaks 41 nA in TX at ss_hot (17 nA before), from the wider thick M2 at 125 C.

Shunt on before M_T turns off
-----------------------------
The figures of this note and the next three simulate the LNA, the bias and the drivers from their schematics
with the extracted switches; each names its run. The shunt's driver first took tx_on. In the fresh review's
deck of the sequencer's edges on the design of commit bf06653, back to RX, M_T's gate fell below 0.7 V about
25 ns after tx_on (ss_cold),
while the shunt's gate came up only after its 35 ns delay. Its ends, at 0.78 vddh through the TX, then
drained through C_SD into sd, which nothing held any more: sd went to -0.45 V, and M_T's source and drain
junctions read 0.39 V forward at ss_cold, 0.39 V at ff_cold and 0.37 V at tt, above 0.3 V for 241 ns, with
the antenna idle. The same charge came back at power-up whenever the driver had started in the TX state.
That charge must leave through M_T while it still conducts. The sequencer now has an output shunt_off for the
shunt's driver and a step SHUNT_ON between PA_STOP and SWITCH_OFF: pa_en falls, N_PA later the shunt turns on
with M_T still on and the PA stopped, and N_SHUNT later M_T turns off. RX to TX is unchanged: tx_on and
shunt_off rise together, and pa_en N_GAP later. SHUNT_ON first held N_GAP, sized on the shunt's turn-off edge
with the driver tied to tx_on. In the sequencer's own order the shunt's ends drained in 94 ns and its gate
settled in 125.5 ns at ss_hot, past N_GAP's 93.75 ns, and the sequencer bench with those time constants
failed 46 times (the second review's runs on commit 97dadf4). SHUNT_ON now holds N_SHUNT, 5 cycles (156.25 ns), and gate_drive runs the edges in the
sequencer's order: shunt_off falls N_SHUNT before tx_on, and M_T's rising edge is judged up to that edge,
since the shunt's turn-on moves M_T's gate by more than 1 % of vddh. The rows shunt_settle_on and
shunt_settle_drain hold the shunt's gate and ends to N_SHUNT (123.3 ns and 92.5 ns at ss_hot in the CI run of
commit f46dc33; 124.5 ns and 94.0 ns over 8 mismatch samples of `signoff sim signoff/shivra.toml gate_drive
--corner ss_hot --samples 8` on commit cdd20ed). TX to RX takes N_SHUNT longer, 769 ns from tx_req falling
to ready (sequence, same CI run). In that run's switch_stress M_T's junctions stay within 0.228 V (ff_cold)
through the mode changes.

A reset still gives the power-down levels at once, as the architecture sets, so a reset in TX drops tx_on
and shunt_off together and repeats the first fault once: switch_stress's reset case in the CI run of commit
f46dc33 reads 0.417 V at ss_cold,
0.411 V at ff_cold and 0.390 V at tt (0.289 V at ss_hot), about 12 pC through the junction with the antenna
idle. It is printed apart (reset_junction_forward_v), gates no row, and stands in signoff/pending as a listed
case; the datasheet asks for en or tx_req low, and ready, before a reset in TX.

The Verilog-A model takes shunt_off with its own lag, tau_sh_off towards off and tau_sh_on towards on (from
gate_drive's shunt figures on each edge), and brings out shunt_state, and the sequencer bench checks that M_T
turns off only with the shunt on and that the shunt is off while pa_en is high (figures tx_off_shunt_state_max and pa_en_shunt_state_min). A reset gives the
power-down levels at once, so tx_on and shunt_off fall together there, as pa_en and tx_on already do.

Receive switch bodies on the guard's edges
------------------------------------------
The guard's rising edge lifted the floating bodies of the receive switches through their gate capacitance.
With the bodies and the stacks' middles on 20 kOhm, M_RP2's body (its source on vss) read 0.35 V forward at
ss_cold, 0.34 V at ff_cold and 0.30 V at tt (the first fresh review's deck, and switch_stress's mode changes
on copies of commit 97dadf4 at the bench's first 50 ps step). The step is a capacitive divider:
the body's time constant is far longer than the edge. A series 1.5 kOhm at the guard driver's output slowed
the gates threefold but took only 0.03 V off (0.319 V at ss_cold), and it put guard_settle at 77 ns at
ss_hot, past N_GUARD's 62.5 ns; it was dropped. With M_RP2's body on 2 kOhm and the upper well's on 5 kOhm the
rising edge was held, but the falling edge then dipped the shunt stack's middle 0.345 V below the held body.
With the shunt middle on 2 kOhm as well (R_B_SHUNT and R_PM 1.9 um, R_B_TOP 4.75 um of res_high_po 0.35)
the worst is 0.285 V at ss_cold in the CI run of commit f46dc33 (0.265 V at the bench's first 50 ps step).
The bodies still float at 2.44 GHz (2 kOhm against a few pF is a corner near 10 MHz). The noise figure at ss_hot rose from 5.47 to 5.61 dB and S11 from -13.75 to -13.53 dB; TX loss,
the RX-mode isolation, tx_stress and rx_blocker did not move by more than 0.01 dB or 0.01 V (`signoff sim
signoff/shivra.toml rx_nf rx_s11 tx_il rx_tx_isolation tx_stress rx_blocker --corner ss_hot,ff_cold` on a
copy with the new resistors).

Shunt driver at power-up
------------------------
With vddh 500 ns ahead of vdd, the shunt driver's level shifter latched in the TX state: C_DLY behind R_DLY
and the bias inverter's gates load shifted_b, so shifted won the race. The bias then came up at 2.9 V, and
when vdd arrived the driver flipped and drained the shunt's ends into sd with M_T off: M_T's junction read
0.37 V at ff_cold, and the driver's input pfet drain 0.63 V above its unpowered n-well. C_WT on shifted, 1.3
pF (26 um square), now outweighs them, so the shifter starts in the RX state and nothing flips when vdd
arrives (switch_stress on copies at 50 ps, power-up with vddh first: 0.25 V at worst). At 2 pF it also held, but the weak pull-up
of shifted then charged it so slowly that the shunt's ends drained in 91 ns at ss_hot, against N_GAP's
93.75 ns; 1.3 pF gives 88.3 ns and M_T's gate 85.3 ns (gate_drive, with the shunt then still tied to tx_on).

With vdd first and vddh still at 0 V, the thick pfet diodes M_PCD and M_PLD of the bias, whose n-well is on
vddh, forward 0.80 V at ff_cold into the unpowered vddh, about 0.13 uA through the cascode gate branches.
The datasheet therefore states the supply order: vddh before vdd, or both together. switch_stress runs both
of these orders and the mode changes. A review case with vdd 100 ns into vddh's ramp read 0.248 V at ff_cold,
and with vddh ramping over 20 us the shifter still started in the RX state (no mismatch samples).

Switching bench
---------------
tx_stress and rx_blocker read the devices in steady TX and RX only. switch_stress runs the front-end through
every mode change in the sequencer's order and counts (wake, RX to TX, TX held 100 ns, back to RX, power-down,
each control through 100 Ohm with 200 ps edges), through power-up from 0 V with vddh 500 ns before vdd and
with both together, and through a reset in TX, antenna idle and PA off, one ngspice run a case
(benches/switch_stress.sh). The same post as tx_stress reads every transistor and well junction over each
whole record. At a 50 ps step limit its 1.8 V figure moved with the step (case 0 at tt, rerun from `make
convergence` on a clean clone of commit ea1ff5b): bias_en's 200 ps edge lifts the floating cascode_copy node of the bias for
about 100 ps before M_ENC pulls it down, and M_NC's drain to body read 1.837 V at tt, 1.906 V at 25 ps,
1.925 V at 12.5 ps and 1.931 V at 6.25 ps (1.906 V with Gear at 12.5 ps). The bench now runs at 12.5 ps, and
its figures hold at half the step and with Gear (doc/run_tables.rst). The 1.8 V devices' check now also
takes drain and source to body, which it had left out; no figure moved.

The bias's thin reference devices (M_NR, M_NM, M_NC, M_NL) have their gates on the iref pin, which the
bench's reference pulls to vdd once bias_en cuts the mirror in power-down: 1.98 V at ff_cold, the rating
itself. On bias_en's rising edge the pin goes 22 mV higher, and the floating cascode_copy node above it, so
switch_stress_thin reads 2.011 V at ff_cold in the CI run of commit f46dc33 (2.0021 V at the first 50 ps
step).
The vdd pin itself reaches 1.9814 V on the guard's edge and 1.983 V after the power-up ramps, so every 1.8 V
device across vdd is a few mV over its rating there. Three attempts, each switch_stress at ff_cold on a
copy of commit 97dadf4 at 50 ps: the four reference devices thick (2.0003 V, then at M_VP and M_VC on bias_off's edge, 1.9826 V at
power-up, and M1 down to 8.20 mA at ss_cold, 0.1 mA inside lna_current); half of vdd's decoupling behind
2.4 Ohm (no change: the pin rises by charge that the gate edges push into vdd, not by the feed's ring); and
1 pF on the iref pin (the slower reference let vcasc rise to vddh at wake, M_VC at 3.31 V). None is kept,
and the row stays listed in signoff/pending.


LNA layout
----------
layout/lna.tcl draws the LNA with the kit's generators in one flat cell of 312 x 305.5 um (95,470 um2 in
signoff's figure), inside a substrate ring on vss. C_DL's six squares fill the upper two thirds. Below them
stand the header, its drivers and the vdd, vddl and bias_en pins on the right, then R_T, C_T and R_L over the
output plate, and at the bottom the two transistor rows with C_C and R_B, C_CG and R_CG on their left.

M1's row is one line of 4 um fingers at L 0.15 um, in the order shorted dummy, M1's first 48 fingers, dummy,
M_R's 4 fingers, dummy, M1's other 48 fingers and dummy. M2's row above it holds M2's two halves of 96 fingers
about M_RC's 9 in the same way, so that the replica stack stands at the common centre of M1 and M2. Each
device has its own diffusion. The dummies have gate, source and drain on vss through li to their row's tap
ring, and LVS drops them. Sources go to metal3 in the lower half of each row and drains in the upper half.
M1's source plate, 51.7 um wide, runs straight down 10.3 um from the row to the src pin. By the narrow wire's
1 nH/mm that is at most 10 pH, about 3 % of L_S, and the benches keep L_S at 0.3 nH. M1's drain plate runs up
into M2's source plate, in two halves about the replica's own plate, joined over it in metal4, and M2's drain
plate runs up into the output. M_R's gate joins M_RC's drain through metal2 between the rows, and R_B takes
vbias to C_C's bottom plate, which is the gate. The cell labels gate, middle, cascode, replica_middle, header
and tune.

The generators refuse MIMs over 30 um, so every MIM is painted with its contacts as in tx_switch, at the
schematic's sizes. res_high_po comes only in the kit's fixed widths. R_L is two strips of 5.73 um, as its
11.46 um, and R_T ten strips of 5.73 um at 0.51 um, because the generator's 0.5 um strip fails poly.1a.
LVS compares resistor widths and lengths, so the schematic's R_T is now W 57.3 um, L 0.51 um (9.69 Ohm
against 9.70 Ohm). The wire-load estimates C_WI, C_WG, C_WM and C_WO are gone from the schematic.

The extraction (layout/extract.tcl) merges M1 into one instance with M 96, M2 with M 192, M_R with 4, M_RC
with 9, both header halves into one with M 200, and each row's dummies into one shorted instance. Against
the estimates it gives the gate 41 fF to vss, 16 fF to src and 12 fF to middle (C_WG was about 10 fF),
middle 79 fF to src and 107 fF to out from the interleaved strips (C_WM about 4 fF), and 86 fF in parallel
with C_C. That last is metal4 over metal3, which Magic also counts inside the MIM's own area (C_T and C_DL
carry the same 0.087 fF/um2), as it does in tx_switch.

Figures of `signoff run signoff/lna.toml` on commit c001fae (SIGNOFF PASS, DRC and LVS clean, 163 s of
wall time on 2 cores), extracted layout, with the bias from its schematic:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - lna_current, M1 (mA), 8.1 to 9.9
     - 8.89
     - 8.75
     - 8.34
     - 9.19
   * - lna_nf, worst in band (dB), at most 6.5
     - 2.46
     - 3.20
     - 1.96
     - 1.95

The planted fault tests/faults/lna_replica_dummy.patch draws the dummy beside M_R as a fifth replica
finger. LVS then fails on M_R (W 20 against 16 um), and the fault run, which measures the row alone on the
fault's own extraction, reads M1 at 6.81 to 7.61 mA, so spec:lna_current catches it.

Whole-circuit figures at tt, `signoff sim signoff/shivra.toml BENCH --corner tt` on commit c001fae with the
extracted LNA and switches and the schematics of the bias and drivers, against the LNA's schematic with its
wire-load estimates in the CI run of commit f46dc33 (README.md, Results):

.. list-table::
   :header-rows: 1
   :widths: 50 17 17 16

   * - Figure at tt
     - Extracted LNA
     - Schematic
     - Limit
   * - rx_nf.nf_db (dB)
     - 4.37
     - 4.35
     - at most 6.5
   * - rx_s11.s11_db (dB)
     - -13.3
     - -15.0
     - at most -7
   * - RX gain at 2.44 GHz, transistors of the model bench (dB)
     - 21.29
     -
     -
   * - rx_gain.gain_db over 8 mismatch samples (dB)
     - 21.08 to 21.43
     -
     - at least 20
   * - rx_current.idd_ma / m1_ma (mA)
     - 9.67 / 8.89
     - 9.67 / 8.88
     - at most 11 / 8.1 to 9.9
   * - rx_stability.mu_min, at 10 GHz
     - 1.093
     - 1.167
     - at least 1.0
   * - tx_isolation.iso_db (dB)
     - 35.5
     - 35.4
     - at least 20
   * - rx_blocker.junction_forward_v / thin_v (V)
     - 0.249 / 1.798
     - 0.236 / 1.798
     - at most 0.3 / 1.98
   * - model.rx_gain_min_db (dB)
     - 20.98
     - 21.33
     - at least 16
   * - sequence.wake_ns (ns)
     - 505
     - 500
     - at most 1000
   * - sequence.rx_gain_db (dB)
     - 21.27
     - 21.56
     - at least 20
   * - sequence.lna_gate_peak_v (V)
     - 0.900
     - 0.899
     - at most 1.0

The sequence took 277 s of wall time on 2 cores; the other benches together 141 s.

The noise figure, gain and current hardly move. S11 and mu move towards their limits, neither comes near
its limit, and no size changed. S11 comes back to -15.8 dB with the gate's extracted capacitance to vss, src and
middle and the 86 fF across C_C taken out of a copy of the extraction (-13.5 dB with the 86 fF alone taken
out), so the gate's capacitance detunes the match. mu comes back to 1.135 without the 107 fF from out to
middle, and widening the gap between M2's middle and out plates from 0.4 to 0.85 um took only 9 fF of it,
since most of it is the strips' own metal1 and li (`signoff sim signoff/shivra.toml rx_s11 rx_stability
--corner tt` on copies of the extraction).

Four failures were met on the way and fixed in the script. Metal3 plates wider than 3 um need 0.4 um to
another net (met3.3d), not 0.3 um, so the plates of each row stand 0.4 um apart. The contact strips of the
painted MIM ran past the edge of C_T's 13.4 um plate, and now stop 0.5 um short of it. The generator's gate
pad of a thin dummy is under metal1's least area, and grows upwards. M_HN's source reached vss only through
the substrate tap, which LVS refuses, so its tap ring has metal1 and a metal2 strap to the substrate ring.

The planted fault tests/faults/lna_load_width.patch first patched the schematic only. With the extracted
LNA in every bench, a slip in one view alone leaves an extraction that matches no schematic. signoff
simulates no such extraction and reports the model rows as not measured, and R_L drawn ten times wider in
the layout alone reads the same. The fault now patches R_L in both views, and on a copy
`signoff sim signoff/shivra.toml model --corner tt` reads an RX gain of 4.80 dB and model_rx_gain_band
4.52 dB against 16 dB.

Gate driver
-----------
layout/gate_driver.tcl draws the driver in two rows of the kit's generated transistors, nfets over the vss
rail and pfets under the vddh rail, with a 3 um routing channel between them that every gate contact faces but
MNA's and MNB's, which take in and inverted from two tracks under the nfet row. The level shifter stands in
the middle, mirrored about its centre line: MPB over MNB on the left, MPA over MNA on the right. The input
inverter stands beyond them on the left, MPI in its own n-well on vdd 4.7 um from the nearest vddh well (2.0
um for nwell.8), and the output inverter on the right, with C_BY (22 um square) at the right end under the out
pin, which sits on its top plate. C_HOLD and C_HOLD_B (2 um square) stand mirrored below the vss rail. Every
transistor has the generator's own well and tap ring, with metal1 and a line of contacts on the ring's two
sides up or down to its rail, and li from its sources to the ring. No other layer lies under a MIM. The cell
is 49.81 x 27.20 um (1354.8 um2), of which C_BY takes 23.9 x 22.4 um.

Each node of the latch meets its own pfet's and nfet's drains on the lower metal2 track of its side, crosses
at x = 0 to the upper track of the other side and goes up to the other pfet's gate, so shifted and shifted_b
have the same length and the same layers. They differ only at the crossing, where shifted jogs in metal2 and
shifted_b passes over it in metal3. shifted_b goes on along the lower track to the output inverter's gates;
shifted carries the same route the other way, open at its end, and each node takes a metal4 drop to its hold
capacitor. Magic's extraction of a copy of the script without the output inverter and without both branches
gives 4.98 fF of wiring on shifted and 5.06 fF on shifted_b; with the branches 6.47 and 7.15 fF, the 0.7 fF
more being the output inverter's gate bars; the whole cell 6.47 and 9.58 fF, the 2.4 fF more being the output
inverter's own gate poly outside its channel and its coupling to out. The row's extraction keeps the fingers
apart; layout/extract.tcl merges the two fingers of MNA, MNB, MPO and MNO into one instance each with M=2 and
mult=2, and MPA, MPB, MPI and MNI have one finger.

gate_driver_settle (benches/gate_driver_settle.sp) drives M_T's gate through the extracted tx_switch from the
extracted driver alone, with the shunt from the shunt driver's schematic, the supplies through the package
feed and tx_on and shunt_off in the sequencer's order; the figure is the slower of the two edges (gate_settle
in meas/__main__.py, shared with gate_drive). `signoff run signoff/gate_driver.toml` on commit d84a332 ends
SIGNOFF PASS in 34 s of wall time, with DRC clean, LVS matched and both planted faults caught:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (ns)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - settle_ns, against 93.75
     - 72.16
     - 84.77
     - 75.45
     - 62.20
   * - rise_ns, after tx_on rises
     - 72.16
     - 84.77
     - 75.45
     - 62.20
   * - fall_ns, after tx_on falls
     - 58.16
     - 69.74
     - 60.29
     - 50.12

Each figure holds within 0.03 ns at half the step and with Gear at tt and ss_hot. The whole-circuit benches on
the same commit, `signoff sim signoff/shivra.toml BENCH --corner C`, with the extracted driver against a copy
of that configuration that simulates the driver from its schematic at commit f189b8c, with the wire-load
estimates (the lna, the bias and the shunt driver from their schematics in both):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Corner
     - Extracted driver
     - Schematic driver
   * - gate_drive.tx_settle_ns / guard_settle_ns (ns)
     - tt
     - 71.80 / 29.25
     - 71.19 / 28.44
   * - gate_drive.tx_settle_ns / guard_settle_ns (ns)
     - ss_hot
     - 84.46 / 37.41
     - 83.85 / 36.55
   * - the same, 8 mismatch samples (ns)
     - ss_hot
     - 83.46 to 85.71 / 37.11 to 37.71
     - 82.84 to 85.09 / 36.15 to 36.95
   * - tx_stress.thick_gate_v / driver_excess_v (V)
     - ff_cold
     - 5.057 / 0.0689
     - 5.058 / 0.0701
   * - tx_stress.junction_forward_v / thick_gate_v (V)
     - tt
     - 0.2358 / 4.757
     - 0.2332 / 4.761
   * - switch_stress.junction_forward_v / thick_gate_v / thin_v (V)
     - ss_cold
     - 0.2851 / 3.223 / 1.783
     - 0.2851 / 3.223 / 1.783
   * - switch_stress.junction_forward_v / thick_gate_v / thin_v (V)
     - tt
     - 0.2335 / 3.622 / 1.925
     - 0.2247 / 3.622 / 1.925
   * - switch_stress.junction_forward_v (V)
     - ff_cold
     - 0.2512
     - 0.2529

The shunt's rows of gate_drive move by 0.02 ns or less and switch_stress's reset case by 5 mV or less.

Latch nodes lighter than their estimates
----------------------------------------
With the wire-load estimates dropped, the drawn cell carries 2.3 to 3.3 fF from shifted and shifted_b to vss
where C_WS and C_WT had held 8 to 9 fF each, and switch_stress at ff_cold read 0.316 V of junction forward,
over the 0.3 V row (0.279 V at tt). With vddh up 500 ns before vdd, shifted floats at 1.66 V, and through
MNB's gate overlap it lifts inverted, which nothing drives without vdd, 0.316 V above MPI's n-well on the
unpowered vdd. On each falling control edge the fall of shifted coupled through MPA's gate and the wiring took
shifted_b 0.276 V below vss, forwarding MNA's drain. C_HOLD on shifted and C_HOLD_B on shifted_b, 2 um square
each and drawn mirrored, hold the nodes again: 0.185 V and 0.248 V at ff_cold, against 0.179 V and 0.219 V on
the schematic with the estimates, and switch_stress reads 0.2512 V at ff_cold (the receive switch's), 0.2335 V
at tt (MNA's drain) and 0.2851 V at ss_cold (the bias's). Figures are `signoff sim signoff/shivra.toml
switch_stress` on this layout before and after the capacitors.

The first cut of the planted fault tests/faults/gate_driver_pulldown_length.patch changed only MNO's length in
a script whose strips and routes stood at fixed places: the generator's wider MNO left them, shifted_b joined
vss and the extracted cell had no pull-down at all. The output stage now takes MNO's finger pitch, ring and
strips and C_BY's place from its length, so the patched cell is a whole driver with a 5 um MNO, free of DRC
errors, which LVS refuses and gate_driver_settle catches (174.8 ns at ss_hot). Magic's met3.1 check also
flagged the inside corner of the 0.3 um metal3 crossing; it is 0.4 um wide.

Replica beside M1
-----------------
M1's current is set by its replica M_R (M1 over 24, same 4 um fingers) under M_RC, which the first cut drew
in the bias. A mirror of 24:1 between two cells can't be matched in the layout, since gradients across the
macro and different neighbours shift the two devices' thresholds apart, so M_R and M_RC now stand in the LNA:
M_R between the two halves of M1 in one row with dummies, M_RC between the halves of M2. The bias still sends
7.5 x iref out of vbias into the replica and makes the replica cascode's gate, which the LNA takes as its new
port vcasc. The circuit is the same as before: rx_nf, rx_current and rx_gain at tt and ss_cold read the same
to the last printed digit on the schematics before and after the move (`signoff sim signoff/shivra.toml
rx_current rx_gain rx_nf --corner tt,ss_cold --samples 0` on commits 75a9303 and f189b8c). The mismatch
samples differ one by one, since the devices are drawn in another order.

Sequencer's flow in the build
-----------------------------
The routed sequencer is now an input of three benches (its timing, its power-down current on transistors and
its reset test), and benches share no results, so the stock flow runs in the build (make flow, part of make
all) and writes build/flow with the routed netlist, its DRC and its CDL (ORFS's 6_final.cdl, written by
OpenROAD's write_cdl against the platform's cell CDL). sequencer_flow times that build at each corner.

The flow now builds the clock tree from clkbuf_2 (CTS_BUF_LIST) and leaves the ports unbuffered
(DONT_BUFFER_PORTS): the stock settings put three clkbuf_16 and eight buf_4 into a block of 21 flops at 32
MHz. The routed block has 197 cells instead of 207, its Liberty leakage at ff 100 C is 1715.7 nW instead of
1939.9 nW, and setup and hold slack stay positive (3.03 and 0.12 ns; `signoff sim signoff/shivra.toml
sequencer_flow` on commit 94f4952). On transistors its idle current at ff 125 C fell from 0.264 to 0.199 uA.

Logic power-down current from transistors
-----------------------------------------
pd_current is a command bench of four decks. The first is the front-end in power-down, as before. The next
two are the routed sequencer from the flow's CDL in the kit's cell SPICE (libs.ref/sky130_fd_sc_hd/spice),
with its inputs from 100 Ohm and 200 ps edges and its outputs loaded by 60 fF of MIM (the drivers' inputs and
routes) and a kit inverter on pa_en and ready (benches/pd_sequencer.sp). pd_logic runs reset, a wake to RX at
32 MHz and en low, then stops the clock low in power-down for 0.9 us and high for another 0.9 us. pd_clock
runs the clock on into the closed clock gate from reset with en low. The idle figures are the means over the
last 40 % of each pause, whose ends are taken where the clock crosses 1 % of its swing, and the clocked figure
the mean over the whole cycles of pd_clock's second half; the bench checks that the outputs hold their
power-down levels through each. The fourth deck bounds the junctions that the kit's cell netlists leave out
(below). The clock may stop at either level or keep running, so idd_ua, which the stretch row judges, is the
front-end's current plus the worst of the three logic figures plus the bound.

The first pause window ended where the restarting clock crossed half of vdd, and the edge's first 100 ps
pushed charge back into vdd: the idle figure read 197.1 nA against 199.3 nA a little earlier in the pause.
The window now ends at the 1 % crossing. The logic's supply is the corner's vdd through the package's 0.2 Ohm
only, since the feed's 1 nH rang at every clock edge and more than doubled the steps (8882 against 4027
accepted points at ff 125 C) with every node at the same level at the end of the pause and the same idle
current (runs outside the project). The clocked figure is about 10 fC a cycle into the gate's own input
stage, and at the default reltol it read 0.565, 0.514 and 0.534 uA at step limits of 1, 0.5 and 0.25 ns; at
reltol 1e-4 it reads 0.520 and 0.522 uA at 1 and 0.5 ns, so pd_clock runs at 1e-4 (runs outside the project
on commit fda653e). The idle figure holds within 0.02 nA at half the step at the default reltol.

At ff, 1.98 V, 125 C (`signoff sim signoff/shivra.toml pd_current --corner ff_cold --at temp=125` on commit
85c0e1a) the routed sequencer draws 0.199 uA with the clock stopped low or high and 0.519 uA with it
running, against 0.88 uA from the kit's Liberty at ff 100 C (1715.7 nW at 1.95 V). The front-end draws
0.106 uA, of which about 85 nA comes from vddh. With the junction bound the macro's power-down figure is
0.750 uA, against the stretch row's 1 uA; with the clock stopped it would be 0.431 uA. These figures use
the kit's combined models, as every sign-off run does. On the kit's binned library
(libs.tech/ngspice/sky130.lib.spice) a review run read the logic three times higher, 0.658 uA stopped and
1.080 uA running, which with the same front-end and bound would be 1.31 uA. The row stands on the
sign-off's models, and the datasheet states the spread.

The kit's cell netlists carry no drain or source areas, so BSIM's junction diodes are absent from the logic
decks. meas/logic.py counts every transistor of the routed cells (from the CDL and the kit's cell SPICE) and
gives each a drain and a source 0.28 um long (the cells' longest diffusion beyond a gate) across its whole
width, shared diffusion counted twice, and each a field edge along its width and both ends. The kit's diode
models at those areas, every junction reverse biased at the full vdd at once, give the bound: 0.126 uA at ff
125 C. The review extracted nine of the kit's cells in Magic, and the bound's areas and perimeters exceed
theirs in every one. The n-well of the cell rows to the substrate is in neither figure; its saturation
current per area is about a thousandth of the n+ diffusion's.

A header switch with an always-on part was weighed and not built. With the analog part at 0.106 uA the
macro can't reach 0.05 uA whatever the logic draws, the kit has no power-switch cell for the stock flow, and
an always-on part (the en synchroniser, the clock gate, the switch's control and clamps on the seven outputs)
on vdd beside a switched core on its own supply needs a second power domain in the flow or a second routed
block with timed paths between the two, a drawn header and a wake count in the sequencer. By the cells'
Liberty shares (an estimate, not a run) the always-on part would keep about a fifth of the 0.199 uA, and the
running clock's 0.32 uA, which flows in the always-on clock gate, would stay.

Reset test on the routed netlist
--------------------------------
The reset test runs twice, on the RTL and on the routed netlist of make flow with the kit's cell models
(sequencer_reset and sequencer_reset_routed). A netlist has no state variable, so the walk to each state
follows an RTL copy beside the device under test, fed with the same inputs, and the test counts the cycles
where the device's known outputs differ from the reference's at the clock's falling edge (diverged, which
must be zero, or the walk's states are not the device's and the test fails). Each cell takes a delay of 1
ns (UNIT_DELAY), so that the clock tree's buffers order the flops' edges as the routed tree does.

On the routed netlist the RTL's listed case passes: with rst_n low from t = 0 and the clock stopped low, the
kit's flop models reset on the level, as the silicon does. Another case fails there instead. With the clock
stopped high from power-up, the clock gate's latch is closed and powers up unknown, and no reset reaches
it, so the gated clock is unknown. When rst_n releases under that clock, the kit's flop model turns the
reset synchroniser's first flop unknown (its D is 1, its Q 0), and the unknown spreads to every output at the
clock's first fall. In silicon the latch holds a level, the gated clock has no edge, and the flops keep their
reset state. The case is kept as the routed view's listed miss (7 outputs), and signoff/pending lists it.
