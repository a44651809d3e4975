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

The gates of M_RC and M2 come from two equal branches of 2 x iref each. Each is a pfet copy into one M2
finger (M_CT, M_LT) at M2's current density above 4.5 kOhm (R_CB, R_LB), so both cascode gates sit one M2
gate-source voltage above about 0.45 V, and M1's drain and M_R's drain both sit near 0.45 V at every
corner. M_RC has one finger more than M2 over 24 because M2's drain sits about 1 V higher, and M2's
drain-induced barrier lowering would otherwise leave M_R's drain 60 mV below M1's at ff_cold. The LNA's
branch is separate, so lna_en can cut M2 in TX while the replica and vbias keep running.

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
     - bias_en low: M_PDS, M_PMS and M_PCS in the sources, M_PU on the gates
     - pgate at vdd
   * - vbias, replica cascode gate
     - bias_en low: M_VP and M_VC
     - 0 V
   * - vcascode (M2 gate)
     - lna_en low: M_PLS in the source, M_LD to ground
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
   * - bias_en
     - in
     - turns the whole bias on
   * - lna_en
     - in
     - turns the M2 gate branch on

The LNA has no lna_en port any more. Its cascode gate takes vcascode from the bias.

M1's drain current in RX is rx_current.m1_ma, the current through the source inductor, from
`signoff sim signoff/shivra.toml rx_current --corner X` on the schematics of the LNA and the bias with the
extracted switches. The project row lna_current holds it within 10 % of the 9.0 mA design value. The plain
mirror of the first cut is beside it, from its block test deck.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - Corner
     - M1, cascode mirror (mA)
     - Against tt
     - M1, plain mirror (mA)
   * - tt
     - 8.90
     -
     - 9.0
   * - ss_hot
     - 8.75
     - -1.7 %
     -
   * - ss_cold
     - 8.41
     - -5.5 %
     - 7.2
   * - ff_cold
     - 9.33
     - +4.8 %
     - 10.8

Over 8 mismatch samples at tt, M1 takes 8.43 to 9.37 mA and the whole RX current 9.11 to 10.07 mA. Most
of the corner error left is in the copies of iref, not in the replica. In that run, the replica carries
383 uA at tt, 364 uA at ss_cold and 393 uA at ff_cold, because M_NM's drain sits at vdd less M_PD's
gate-source voltage, not at the iref pin's voltage, and M_PM's drain moves with vdd in the same way.
M_NR and M_NM at L 2 um moved M1 by less than 0.5 % at any corner, so they stay at 1 um.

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
With a purely capacitive tuning element at the output, |S22| was near 0.9 at 10 GHz and mu fell to 1.10.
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
hsa it bins on the finger width. The LNA header, a single 2 mm pfet_g5v0d10v5, fails even so, and is two
repeated 1 mm instances.

Receive tank tuned high
-----------------------
With C_RS at 15.5 um square the TX-mode tank resonated at 2.59 GHz. C_RS is now 16.0 um square
(0.52 pF), just below resonance, so the tank is slightly inductive across the band. That costs about
0.01 dB of TX loss against exact resonance and gains about 1 dB of isolation.

Floating body settles on the integration method at ss_hot
---------------------------------------------------------
In the switch test deck at ss_hot, the body's DC level during the +20 dBm transient came out anywhere
from -0.14 to +0.32 V as the integration method and step changed, so body_forward_v read 0.17 to 0.44 V.
With the pw2dn diode replaced by an equal linear capacitor the body stayed at +0.007 V with either method,
and the junction itself stays at least 2.4 V reverse-biased, so the spread comes from the way the
simulator integrates the kit's pw2dn model, not from the circuit. The diode stays in the cell and R_B was
not changed to hide it. The tx_compression bench (trapezoidal, 5 ps step) reads 0.437 V at ss_hot. At ss_hot
we also tried R_B 3.4 kOhm (0.359 V, with 0.1 dB more TX loss) and C_W 6 pF (0.436 V). The row stays open
in signoff/pending with those attempts.

Little margin on the deep n-well at ss_cold
-------------------------------------------
The deep n-well is bootstrapped through C_W around vddh, so at 2.97 V and +20 dBm its least voltage is
0.06 V at ss_cold in the switch test deck (0.14 V at ss_hot, 0.58 V at ff_cold). It does not forward-bias
the substrate junction, but a stronger swing would. A smaller C_W or a higher DC level for the well would
add margin. tx_compression prints dnw_min_v at every corner.

Probing the body
----------------
A 0 V source between the body and R_B moved the TX loss at tt by 0.02 dB in AC, while a 1 Ohm or 1 mOhm
resistor did not. Body currents are sensed with a small resistor, never a voltage source.

Sequencer outputs unknown at the start of reset
-----------------------------------------------
With rst_n low from t = 0, Icarus under d_cosim saw no falling edge, so guard read 0 until the first clock
edge. rst_n now also forces the power-down levels on the outputs directly, and guard is high about 0.6 ns
after t = 0.

The co-simulation runs once a deck
----------------------------------
An .ac analysis ahead of the sequence transient ran the Icarus simulation for its operating point, and the
transient then stopped with "This VVP simulation has already run and can not be reused". The final RX gain
for wake_ns therefore comes from a copy of the front-end in the same transient, held in RX by static levels
from its own operating point and fed the same tone.

Timestep too small at co-simulation outputs
-------------------------------------------
The sequence transient stopped at random clock edges with a timestep near 1e-23 s. An output of the
co-simulation fell an exact number of 5 ps steps after a breakpoint of the clock source or the bridges,
which left a gap of about 1e-22 s before the output event. Hysteresis on the input bridges, other bridge
delays and a longer iteration limit did not help. A step limit of 4.9871 ps, which no bridge delay is a
whole multiple of, cured it in every trial.

Clock gate in Yosys
-------------------
read_slang rejects the sequencer until the kit's blackbox Verilog is read first
(read_verilog -lib sky130_fd_sc_hd__blackbox.v), since the clock gate is a kit cell.

Sequence run time
-----------------
The plan allowed about 3 minutes a corner for the 3 us sequence. On the schematic it took 30 minutes at tt
alone on an idle machine, one ngspice thread. Three things add up. The static RX
copy doubles the circuit. The +20 dBm burst takes about 65,000 steps per 100 ns, because the pw2dn model
forces short steps at that swing (the tx_compression deck shows the same). After the burst the step count
stays near 23,000 per 100 ns, twice that of the first RX period. A trial with a 20 ps step limit and a
burst shortened to about 60 ns at full power ran longer, not shorter (past 48 minutes at tt against 30
with 10 ps), so the bench keeps the 10 ps limit. In the CI run of commit 2069a40, with the four
corners side by side on 8 cores, the sequence took about 35 minutes at tt and ss_cold, 40 at ss_hot and
more than 55 at ff_cold, so its time limit is now 100 minutes. The run is kept at every corner. A faster
deck is the next work on this bench.

Gain after the burst
--------------------
In the sequence run at tt with the 10 ps step limit, the RX gain read after the full sequence was
23.90 dB, while the static RX copy read 23.19 dB. A trial at ss_hot with the 20 ps limit read 22.72 dB
against 22.92 dB. In the first RX period the two agree within 0.01 dB. After the burst the output also carries broadband components near 0.5 mV (about
-40 dB from the tone) that are absent before it. The cause is not found yet. Both figures are printed, and
wake_ns is measured against the static copy.

LNA gate peak at ss_hot
-----------------------
In the CI run of commit 2069a40 (schematic), the LNA gate peaked at 1.035 V at ss_hot during the +20 dBm
burst, against the project's 1.0 V row (0.933 V at tt, 0.981 V at ss_cold). The gate keeps its 0.83 V bias
in TX, since the bias stays on for a fast return to RX, and the burst adds about 0.20 V through the guard.
tx_isolation at ss_hot is 24.0 dB. This is not fixed yet. A wider M_RP fits within the 0.3 pF node B budget
(0.19 pF now) and would add isolation.
