Shivra datasheet
================

Shivra is a 2.44 GHz single-ended transmit/receive front-end hard macro in SKY130 for the radio of an
industrial sensor-node chip. It joins the on-chip PA and the LNA to one antenna pin. In TX a floating-body
series switch M_T (a 1.5 mm nfet_g5v0d10v5 in a p-well over deep n-well) passes the PA to the antenna, and
the receive switch turns the LNA's series match into a high-impedance tank with a shunt behind it, so the
LNA gate sees little of the +20 dBm swing. In RX every switch is off and the LNA is a series-matched,
inductively degenerated cascode, biased by a cascode mirror from a 50 uA reference. A sequencer orders
every mode change so that the switches break before they make, and tells the PA when it may drive.

.. code-block:: text

    board  bond wire  pad          tx_switch                    PA (tx)
    50 ohm --1 nH----+---ant---+---M_T--[Cs]--------------------o tx
                    150 fF     |   R_G, R_B, R_DS, deep n-well (R_W, C_W)
                               |   rx_switch
                               +---L_RS---+ node B --Cc-- lna ---o rx_out -> mixer
                               |  C_RS--M_RS across L_RS   |
                               R_D                     M_RP to vss
      bias (cascode mirror, iref)   gate_driver x2 (1.8 V to 3.3 V)   sequencer (clk, rst_n, en, tx_req)

The figures below are from the CI run of commit b83a65e (`.ci/run` on a clean clone). Transistor
figures simulate the drawn switches from their capacitance extraction and the LNA, the bias and the gate
drivers from their schematics; the view of each is in the row table. Each is the worst in the 2.40 to
2.484 GHz band over the four corners (tt; ss at 1.62 V and 2.97 V, 125 C and -40 C, high resistors and
capacitors; ff at 1.98 V and 3.63 V, -40 C, low resistors and capacitors).

.. list-table::
   :header-rows: 1
   :widths: 44 20 18 18

   * - Figure
     - Worst corner
     - Value
     - Limit
   * - RX gain at 2.44 GHz after PD-RX-TX-RX, antenna to rx_out
     - ss_hot (22.09 at tt)
     - 21.98 dB
     - 16 dB, 20 dB at tt
   * - RX noise figure
     - ss_hot
     - 5.49 dB
     - 6.5 dB
   * - RX S11
     - ss_hot
     - -16.8 dB
     - -7 dB
   * - TX insertion loss
     - ss_hot
     - 1.14 dB
     - 1.5 dB
   * - TX gain drop at +20 dBm
     - ss_hot
     - 0.021 dB
     - 1 dB
   * - TX 1 dB compression point, model
     - ss_hot
     - +31.7 dBm
     - +20 dBm
   * - TX isolation, TX port to LNA gate, in TX
     - ss_hot
     - 30.1 dB
     - 20 dB
   * - TX isolation in RX, antenna to the PA port (stretch)
     - ss_hot (10.04 at tt)
     - 8.88 dB
     - 12 dB, not met
   * - Wake-up from power-down to RX gain within 0.5 dB
     - ss_hot
     - 496 ns
     - 1 us
   * - RX supply current at tt, 8 mismatch samples
     - tt
     - 10.11 mA
     - 11 mA
   * - Power-down current, analog, ff at 125 C (stretch)
     - ff_cold at 125 C
     - 0.038 uA
     - 1 uA

TX isolation is given two ways. In TX the guard holds the LNA gate 30 dB or more below the PA's incident
voltage at every corner, so through the whole sequence with a +20 dBm burst the gate peaks at 0.95 V at
most, its 0.83 V bias included. In RX the off
M_T still couples the antenna to the PA port through its 0.68 pF (model fit at tt), 10.0 dB of isolation at
tt and 8.9 dB at ss_hot, which misses the stretch 12 dB; a smaller M_T would meet it at the cost of TX loss
and RX match (design notes, TX isolation in RX mode after drawing). RX gain is the voltage gain from the
antenna's incident wave to rx_out into the mixer's input, 22.1 dB at tt.

The compression point comes from the Verilog-A model fitted at each corner, whose 1 dB point agrees with
the transistors' own power steps within 0.01 dB (+32.2 dBm at tt). Above +20 dBm the device voltages were not
checked against the kit's ratings, so +20 dBm is the rated drive, where the transistors lose 0.021 dB at
most. The sequencer's power-down leakage is an estimate from the kit's Liberty, since the co-simulation draws
no current: 1.84 uW (0.94 uA at 1.95 V) over its 191 cells at ff, 100 C, the hottest Liberty of the kit.
Beside the analog 0.038 uA this nearly fills the 1 uA of the power-down stretch row, which is set at 125 C.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Port
     - Direction
     - Level
     - Use
   * - ant
     - inout
     - RF, 0 V DC
     - antenna pad, die side
   * - tx
     - in
     - RF
     - PA output, AC-coupled inside by Cs
   * - rx_out
     - out
     - RF, vdd DC
     - LNA output to the mixer
   * - vdd, vddh
     - supply
     - 1.8 V, 3.3 V
     - each within 10 %
   * - vss
     - ground
     - 0 V
     - die ground
   * - iref
     - in
     - 50 uA
     - bias reference, sunk only while the bias is enabled
   * - clk
     - in
     - 1.8 V, 32 MHz
     - sequencer clock, gated inside in power-down
   * - rst_n
     - in
     - 1.8 V
     - asynchronous reset, active low, released synchronously; the outputs take their power-down levels at once
   * - en, tx_req
     - in
     - 1.8 V
     - en low is power-down, tx_req high asks for TX
   * - pa_en
     - out
     - 1.8 V
     - the PA may drive, high only in settled TX
   * - ready
     - out
     - 1.8 V
     - the requested RX or TX mode has settled

Modes and timing
----------------

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 12 12 12

   * - Mode
     - tx_on (M_T)
     - guard (M_RS, M_RP)
     - bias_en
     - lna_en
     - pa_en
   * - PD
     - 0
     - 1
     - 0
     - 0
     - 0
   * - RX
     - 0
     - 0
     - 1
     - 1
     - 0
   * - TX
     - 1
     - 1
     - 1
     - 0
     - 1

en and tx_req pass two synchroniser flops. Each step then holds for a count of 32 MHz cycles: N_BIAS 8 for
the bias start-up, N_GUARD 2 for the guard gates, N_GAP 3 for M_T's gate, N_PA 2 for the PA's ramp and
N_LNA 10 for the LNA. Going to TX the LNA is cut and the guard closed, M_T turns on N_GAP later, and pa_en
and ready rise another N_GAP later. Going back to RX, pa_en falls first, M_T turns off N_PA later, and the
guard opens N_GAP after that. The PA must stop driving within N_PA cycles of pa_en falling, because an off
M_T with its floating gate cannot block a swing above about +8 dBm.

With those counts the sequence bench (whole circuit at each corner) reads the following latencies,
from the en or tx_req edge to ready. Wake-up is judged against the RX gain within 0.5 dB of its final value.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Latency (ns)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - wake-up, en to RX gain within 0.5 dB
     - 474
     - 496
     - 486
     - 461
   * - en to ready in RX
     - 691
     - 691
     - 691
     - 691
   * - tx_req to ready in TX
     - 257
     - 257
     - 257
     - 257
   * - tx_req low to ready in RX
     - 613
     - 613
     - 613
     - 613

The sequencer itself is 191 sky130_fd_sc_hd cells (1,448 um2) through the kit's stock OpenROAD flow, routed
with no violation, with 3.10 ns of setup slack at ss, -40 C, 1.60 V and 0.16 ns of hold slack at ff, -40 C,
1.95 V, both with a 5 % derate. Its reset test finds no unknown output after a reset in any of its ten states
or at power-up, except one listed case that is the RTL simulation's own (design notes, Reset held from t = 0
with the clock stopped).

.. image:: datasheet_wakeup.png

Figures
-------

Every row of the sign-off with its limit, its view and its figure at each corner. The model rows are the
Verilog-A model fitted at that corner from the transistor runs of the same bench.

.. include:: datasheet_rows.rst

Curves
------

RX gain, noise figure and S11, then TX loss and both isolations, from 1 to 5 GHz at each corner: the model
fitted at that corner (lines) and the transistors with the extracted switches (dotted), from `make sweeps` on
the CI clone of commit b83a65e. Then the TX compression at 2.44 GHz, the model against the transistors' power
steps. The model drifts out of band (doc/model.rst).

.. image:: model_rx.png

.. image:: model_tx.png

.. image:: model_compression.png

Layout
------

The two switches are drawn in Magic on the kit's devices and extracted with their capacitances. The LNA,
the bias, the gate drivers and the inductors are not drawn.

.. image:: tx_switch_layout.png

.. image:: rx_switch_layout.png
