Verilog-A model
===============

The model shivra_model stands for the whole front-end in benches that are too long for transistors: the
compression and band sweeps here, and the sequencer's bench. It is a small circuit in the shape of the real one,
with one element for each part that matters at 2.44 GHz, and its values are fitted at each corner from that
corner's transistor runs. OpenVAF compiles model/shivra.va into build/model/shivra.osdi (`make model`, part of
`make all`), and the sign-off configuration loads it into every ngspice run.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Use
   * - ant, tx, rx_out
     - inout
     - the macro's RF pins, antenna pad, PA port and LNA output, referred to vss
   * - vss
     - inout
     - ground of the model
   * - tx_on, shunt_off, guard, bias_en, lna_en
     - in
     - control voltages at logic levels, 0 to vdd; they draw no current
   * - tx_state, shunt_state, guard_state, rx_state
     - out
     - monitors from 0 to 1 V: how far M_T is on, how far the RX-mode shunt is off, how far M_RS and M_RP are
       on, and the fraction of the RX gain reached

Equations
---------
Each control passes a tanh step at vdd/2, a twentieth of vdd wide, and then a first-order lag with its own time
constant. The lags give tx_state, shunt_state, guard_state and the states of the bias and of the LNA, and
rx_state is the product of the last two. Every RF element that a mode changes is scaled by its state, so the paths blend
smoothly between the modes.

In the TX path, the PA port reaches the channel through Cs. The channel conducts tx_state / r_on in TX, and its
current follows Rapp's law: it saturates at v_sat / r_on, with a knee whose sharpness is rapp. This is the only
nonlinear element of the model and it sets the TX compression. C_off lies across the channel, so an off M_T
still couples the antenna to the PA port in RX. R_DS holds both sides at the same DC level. The RX-mode
shunt joins sd to ground through r_sh in series with c_sh, scaled by 1 - shunt_state, so it is open in TX;
R_SD holds its far side at DC.

The antenna node has C_ant (the wells, the pad side of the switches and the wiring) and R_D. L_RS, with its series
loss at Q 5, leads to node B. In TX the guard puts C_RS across L_RS, which makes the parallel tank, and r_rp from
node B to vss, which is M_RP. Node B carries C_B, the off switches and wiring.

The LNA is the textbook inductively degenerated stage. C_C couples node B to M1's gate, which has R_B to its bias
and C_gs to the source, and the source returns through L_S. M1's drain current, rx_state gm v_gs, flows into the
load, which is R_L, C_out and L_D in parallel. The degeneration gives the real part of the input impedance, as in
the circuit, and the model has no resistor standing in for it.

The resistors and the inductors' losses have thermal noise at the simulation temperature. M1's channel has
4 k T gamma gm. The noise figure comes from ngspice's .noise of the model, as for the transistors.

The inductors are fixed at the values and Q of the lumped models in the front-end netlist. C_C is fixed at the
drawn 31.5 um square of MIM (1.985 pF). When it was fitted too, it traded with C_gs and gm and went to the edge of
its range at ff_cold (60 pF) with no better fit.

Fit
---
The model bench (`signoff sim signoff/shivra.toml model --corner X`) makes its own transistor runs at the
corner, with the extracted switches and the other blocks from their schematics, and the same bench models as
every other bench:

- .ac of RX mode (S11, gain, antenna to the PA port) and its .noise, 1 to 5 GHz in 4 MHz steps;
- .ac of TX mode (TX gain to the antenna, TX port to the LNA gate), on the same sweep;
- the gate drivers' edges, as in gate_drive;
- bias_en and then lna_en, with no RF, for the bias and LNA time constants;
- TX transients of 110 ns at +20 dBm and from +28 dBm in 2 dB steps until the gain has dropped 1 dB, then the
  level between the last two.

The small-signal values come from one least-squares fit of the model's network to all five responses over the
whole sweep, with the band 2.3 to 2.6 GHz weighted twenty times. The fit runs on a numpy copy of the model's
equations, which the tests hold to the compiled model within 1e-5. gamma is then the least-squares match of the
input noise over the band. Each time constant is the 1 % settling time over ln 100: M_T's gate for tau_tx, the
guard gates for tau_guard, the shunt's gate and bias turning off for tau_sh_off and its gate and drained
ends turning on for tau_sh_on, vbias for tau_bias and M1's current for tau_lna. For the compression, the
compiled model is swept at v_sat = 1 V for each rapp of a grid (1 to 25). Every voltage of the model scales with v_sat,
so v_sat moves the model's 1 dB point onto the transistors' exactly, and rapp is the grid value whose shifted
curve lies closest to the transistors' drops. Finally the compiled model runs over the same sweep in both modes
and over -10 to +40 dBm, and the bench prints its figures beside the transistors'.

Nothing is carried between corners. A failed run, a fit that does not converge, a noise fit that would need a
negative gamma, or a TX path that does not compress by +40 dBm stops the bench with an error.

Fitted parameters
-----------------
From `make sweeps` (benches/model_sweeps.py, which runs `signoff sim signoff/shivra.toml model --corner X`) on
a clean clone of commit ea1ff5b. Values marked fixed are the same at every corner. The model's defaults are
the fit at tt, with the design's time constants.

.. list-table::
   :header-rows: 1
   :widths: 14 38 12 12 12 12

   * - Parameter
     - Part
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - c_s (pF)
     - Cs, as seen in series with M_T
     - 14.17
     - 12.99
     - 16.11
     - 14.33
   * - r_on (Ohm)
     - M_T on
     - 4.55
     - 5.89
     - 4.40
     - 4.10
   * - c_off (pF)
     - M_T off
     - 0.602
     - 0.686
     - 0.625
     - 0.536
   * - v_sat (V)
     - M_T's channel saturation
     - 0.658
     - 0.798
     - 0.617
     - 0.633
   * - rapp
     - sharpness of its knee
     - 2
     - 2
     - 2
     - 2
   * - r_sh (Ohm)
     - RX-mode shunt on
     - 6.28
     - 10.45
     - 5.80
     - 3.26
   * - c_sh (pF)
     - C_SD and C_SB through the shunt
     - 2.58
     - 2.98
     - 2.98
     - 2.15
   * - c_ant (pF)
     - antenna node
     - 0.487
     - 0.506
     - 0.504
     - 0.472
   * - c_rs (pF)
     - C_RS through M_RS
     - 0.475
     - 0.531
     - 0.516
     - 0.421
   * - r_rp (Ohm)
     - M_RP on
     - 13.0
     - 26.1
     - 11.7
     - 8.0
   * - c_b (pF)
     - node B
     - 0.203
     - 0.208
     - 0.245
     - 0.190
   * - c_gs (pF)
     - M1
     - 0.927
     - 1.003
     - 0.886
     - 0.878
   * - gm (mS)
     - M1
     - 89.4
     - 84.3
     - 98.5
     - 90.6
   * - gamma
     - M1's channel noise
     - 1.84
     - 1.73
     - 1.73
     - 1.66
   * - r_l (Ohm)
     - LNA load
     - 154
     - 174
     - 169
     - 131
   * - c_out (pF)
     - LNA output
     - 0.936
     - 1.037
     - 0.987
     - 0.867
   * - tau_tx (ns)
     - M_T's gate
     - 15.5
     - 18.2
     - 16.2
     - 13.3
   * - tau_sh_off (ns)
     - the shunt turning off
     - 13.5
     - 18.0
     - 17.4
     - 10.7
   * - tau_sh_on (ns)
     - the shunt turning on
     - 19.6
     - 26.8
     - 22.1
     - 14.8
   * - tau_guard (ns)
     - guard gates
     - 6.18
     - 7.94
     - 6.39
     - 5.00
   * - tau_bias (ns)
     - vbias after bias_en
     - 17.1
     - 19.2
     - 18.1
     - 15.2
   * - tau_lna (ns)
     - M1's current after lna_en
     - 46.5
     - 51.9
     - 51.2
     - 42.6
   * - fixed
     - L_RS 7.5 nH Q 5, L_S 0.3 nH Q 10, L_D 4 nH Q 10, C_C 1.985 pF, R_DS 20 kOhm, R_D and R_B 10 kOhm, R_SD 6.3 kOhm
     -
     -
     -
     -

The fitted values are those of the model's few elements, so some are effective values. c_s comes out near
14 pF against the drawn 15 pF, r_rp and c_rs absorb M_RS's resistance, which the model leaves out, and
r_sh and c_sh stand for the shunt with both its capacitors and its ends' bias resistors. rapp sits at 2,
the softest knee of the grid but one: the transistors now compress gradually from about +24 dBm. The time
constants of the bias and the LNA are shorter than the design's allowances for them (250 ns and 300 ns to
settle), which include margin.

Figures at each corner
----------------------
The same runs. Each figure is the model's, with the transistors' from the bench's own runs in brackets, and
each band figure is the worst across 2.40 to 2.484 GHz. The bench took 83 to 93 s of wall time a corner,
with its four corners one after another beside other runs on the machine; most of it is the transistors'
TX transients.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - rx_gain_error_db at 2.44 GHz (row at most 0.5)
     - 0.050
     - 0.038
     - 0.039
     - 0.049
   * - rx_gain_min_db (row at least 16)
     - 21.33 (21.38)
     - 20.42 (20.52)
     - 22.32 (22.38)
     - 21.06 (21.08)
   * - p1db_dbm (row at least +20)
     - 30.52 (30.51)
     - 30.13 (30.12)
     - 30.21 (30.20)
     - 31.00 (31.00)
   * - gain drop at +20 dBm (dB)
     - 0.002 (0.006)
     - 0.003 (0.012)
     - 0.002 (0.007)
     - 0.001 (0.003)
   * - nf_db
     - 4.37 (4.35)
     - 5.63 (5.61)
     - 3.57 (3.56)
     - 3.34 (3.32)
   * - s11_db
     - -15.2 (-15.0)
     - -13.5 (-13.5)
     - -14.5 (-14.4)
     - -17.0 (-16.8)
   * - tx_il_db
     - 1.004 (1.001)
     - 1.145 (1.151)
     - 1.007 (1.010)
     - 0.945 (0.942)
   * - tx_isolation_db, TX port to LNA gate
     - 35.2 (35.4)
     - 31.7 (31.6)
     - 37.3 (37.3)
     - 37.0 (37.1)
   * - rx_tx_isolation_db, antenna to PA port
     - 16.30 (16.30)
     - 15.51 (15.53)
     - 16.54 (16.55)
     - 16.57 (16.57)

Sweeps
------
`make sweeps` (benches/model_sweeps.py) runs the model bench through signoff sim at each corner, then sweeps the
model with that corner's fit: 1 to 5 GHz in both modes, and the TX power from -10 to +40 dBm at 2.44 GHz. It
writes the tables to build/sweeps/ and prints them. `make datasheet` (doc/datasheet.py, on matplotlib) draws
the pictures below from those tables, beside the datasheet's own. The sweeps were run on a clean clone of
commit ea1ff5b, and every corner was swept with no failure.

.. image:: model_rx.png
.. image:: model_tx.png
.. image:: model_compression.png

In band the model follows the transistors within 0.17 dB of RX gain, 0.03 dB of noise figure, 0.01 dB of TX
loss, 0.36 dB of S11, 0.47 dB of TX isolation and 0.02 dB of the antenna to PA-port isolation, at every
corner. Away from the band it drifts. At 5 GHz the model's RX gain is up to 4.1 dB high and its noise figure
up to 2.9 dB low (ss_hot). Its TX isolation is up to 2.5 to 3.9 dB low near 3.5 GHz, which errs on the safe
side, and its RX-mode isolation up to 1.2 dB high near 1.7 GHz.

The TX sweep extends past +30 dBm because the 1 dB point lies near +30 to +31 dBm: +30.52 dBm at tt, +30.13
at ss_hot, +30.21 at ss_cold and +31.00 at ff_cold, within 0.01 dB of the transistors' own at each corner. The
transistors lose 0.003 to 0.012 dB at +20 dBm and 0.05 to 0.27 dB at +28 dBm, and the fitted model follows
them within 0.04 dB from +20 to +31 dBm and 0.06 dB at +32 dBm. These transistor runs go past the absolute
maximum ratings (+23 dBm into 50 Ohm); the stress benches check the devices only up to the ratings, so the
model's P1dB is a figure of the model, not a rating.

Where the model misses a row
----------------------------
Every binding row of the specification holds on the model at every corner, and so does the stretch row on
TX isolation in RX mode (at least 12 dB), with 15.51 to 16.57 dB. The model does not cover power-down current,
wake-up timing beyond its time constants, RX linearity, device voltages, harmonics other than those of M_T's
channel, or the DC levels of the pins (rx_out sits at 0 V DC in the model and at vdd in the macro).

Planted fault
-------------
tests/faults/lna_load_width.patch enters the LNA's load resistor R_L with W 114.6 um instead of 11.46 um, ten times
lower in value. On a copy of the project with the patch, `make all` and `signoff sim signoff/shivra.toml model
--corner tt` on commit 866befe read the transistors' RX gain at 6.45 dB, the fitted model's at 6.43 dB and its least in band at
6.18 dB, so model_rx_gain_band fails against 16 dB while model_rx_gain still holds (0.021 dB).
