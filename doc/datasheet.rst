Shivra datasheet
================

Shivra is a 2.44 GHz single-ended transmit/receive front-end hard macro in SKY130 for the radio of an
industrial sensor-node chip. It joins the on-chip PA and the LNA to one antenna pin. In TX a floating-body
series switch M_T (a 1.5 mm nfet_g5v0d10v5 in a p-well over deep n-well) passes the PA to the antenna, and
the receive switch turns the LNA's series match into a high-impedance tank with a shunt behind it, so the
LNA gate sees little of the +20 dBm swing. In RX M_T and the receive switch are off, a shunt M_SH at M_T's
PA side takes what M_T's off capacitance lets through, and the LNA is a series-matched, inductively
degenerated cascode, biased by a cascode mirror from a 50 uA reference. Every switch has a floating body in
a p-well over deep n-well, so that no junction forwards and no device leaves its rating at the absolute
maximum ratings below. A sequencer orders every mode change so that the switches break before they make,
and tells the PA when it may drive.

.. code-block:: text

    board  bond wire  pad          tx_switch                              PA (tx)
    50 ohm --1 nH----+---ant---+---M_T---+ sd --[Cs]--------------------o tx
                    150 fF     |         C_SD--M_SH--C_SB to vss (shunt, on in RX and PD)
                               |   R_G, R_B, R_DS, C_BS, deep n-well (R_W, C_W)
                               |   rx_switch
                               +---L_RS---+ node B --Cc-- lna ---o rx_out -> mixer
                               |  C_RS--M_RS1,2 across L_RS |
                               R_D                    M_RP1,2 to vss
      bias: cascode mirror (iref -> vbias, vcascode) -> lna   gate_driver x2, shunt_driver (1.8 V -> 3.3 V)
      sequencer (clk, rst_n, en, tx_req -> pa_en, ready)

The figures below are from the CI run of commit 267052f (`.ci/run` on a clean clone). The transistor figures
simulate tx_switch, rx_switch, lna, bias and gate_driver from the capacitance extraction of their layouts with
merged fingers, and shunt_driver from its schematic; the view of each is in the row table. Each is the worst
in the 2.40 to 2.484 GHz band over the four corners (tt; ss at 1.62 V and 2.97 V, 125 C and -40 C, high
resistors and capacitors; ff at 1.98 V and 3.63 V, -40 C, low resistors and capacitors).

.. list-table::
   :header-rows: 1
   :widths: 44 20 18 18

   * - Figure
     - Worst corner
     - Value
     - Limit
   * - RX gain at 2.44 GHz after PD-RX-TX-RX, antenna to rx_out
     - ss_hot (21.27 at tt)
     - 20.53 dB
     - 16 dB, 20 dB at tt
   * - RX noise figure
     - ss_hot
     - 5.65 dB
     - 6.5 dB
   * - RX S11
     - ss_hot
     - -12.2 dB
     - -7 dB
   * - TX insertion loss
     - ss_hot
     - 1.15 dB
     - 1.5 dB
   * - TX gain drop at +20 dBm
     - ss_hot
     - 0.012 dB
     - 1 dB
   * - TX 1 dB compression point, model, beyond the ratings
     - ss_hot
     - +30.1 dBm
     - +20 dBm
   * - TX isolation, TX port to LNA gate, in TX
     - ss_hot
     - 31.8 dB
     - 20 dB
   * - TX isolation in RX, antenna to the PA port (stretch)
     - ss_hot (16.00 at tt)
     - 15.27 dB
     - 12 dB
   * - Wake-up from power-down to RX gain within 0.5 dB
     - ss_hot
     - 532 ns
     - 1 us
   * - RX supply current at tt, 8 mismatch samples
     - tt
     - 10.35 mA
     - 11 mA
   * - Power-down current, front-end and sequencer, ff at 125 C (stretch)
     - ff_cold at 125 C
     - 0.750 uA
     - 1 uA

TX isolation is given two ways. In TX the guard holds the LNA gate 30 dB or more below the PA's incident
voltage at every corner, so through the whole sequence with a +20 dBm burst the gate peaks at 0.946 V at most,
its 0.83 V bias included, and at 0.968 V in static TX into 3:1. In RX the off M_T still couples the antenna to
the PA port, and the shunt M_SH at the PA side takes that current to ground: 15.27 dB of isolation at ss_hot
and 16.00 dB at tt against the stretch 12 dB. The aim of 20 dB was not reached: more shunt costs TX loss,
which stays 0.3 dB inside its limit at ss_hot (design notes, RX-mode shunt). RX gain is the voltage gain from
the antenna's incident wave to rx_out into the mixer's input, 21.27 dB at tt.

The compression point comes from the Verilog-A model fitted at each corner, whose 1 dB point agrees with
the transistors' own power steps (doc/model.rst). It is a figure of the model beyond the absolute maximum
ratings below, not a rating: the devices were checked against their ratings up to +23 dBm into 50 Ohm and
+20 dBm into 3:1, and not above. At +20 dBm the transistors lose 0.012 dB at most.

In power-down at ff, 1.98 V and 125 C the macro draws 0.750 uA against the stretch 1 uA: 0.106 uA in the
analog front-end, 0.519 uA in the routed sequencer in the kit's cell SPICE with its clock running into the
closed gate (0.199 uA with the clock stopped), and 0.126 uA for the bound of the junctions that the kit's
cell netlists leave out. The figure uses the kit's combined models, as every sign-off run does. The design
notes (Logic power-down current from transistors) give the higher reading of the kit's binned models.

Absolute maximum ratings
------------------------
Up to these inputs no device leaves its rating (5 V devices 5.5 V from gate to any terminal and 10.5 V from
drain to source, 1.8 V devices 1.98 V between any two terminals) and no junction forwards by more than 0.3 V.
The benches were not run above them. Each is checked at every corner by a stress bench over the settled part
of its record, and at 125 C on tt and ff_cold (the CI run of commit 267052f); the figures are the worst over
the corners.

.. list-table::
   :header-rows: 1
   :widths: 30 12 28 30

   * - Input
     - Rating
     - Conditions
     - At the rating, worst over the corners
   * - TX power available at the tx port, antenna 50 Ohm
     - +23 dBm
     - TX, settled, from 50 Ohm
     - junction 0.247 V (0.268 V at 125 C), 5 V gate 5.05 V, 5 V drain 4.25 V, 1.8 V devices 1.980 V
   * - TX power available at the tx port, antenna at 3:1 VSWR
     - +20 dBm
     - TX, any of eight phases 45 degrees apart
     - in the same rows as above; LNA gate 0.968 V against 1.0 V
   * - In-band tone available at the antenna
     - 0 dBm
     - RX
     - junction 0.264 V (0.240 V at 125 C), 5 V gate 3.65 V, 1.8 V devices 1.978 V
   * - Mode changes, power-up, power-down
     - the sequencer's order
     - antenna idle; vddh before vdd, or together
     - junction 0.264 V; 1.8 V devices 2.011 V at ff_cold, over their rating (signoff/pending)
   * - vdd, vddh
     - 1.98 V, 3.63 V
     - the specification's 10 % ranges
     - at 1.98 V the 1.8 V devices across vdd sit at their rating itself
   * - Junction temperature
     - -40 to 125 C
     - the corners' range
     - 

vdd and vddh stay within their 10 % ranges, and at power-up vddh comes before vdd or with it: with vdd first,
the bias's pfet diodes forward 0.8 V into the unpowered vddh. The PA must stop driving within N_PA cycles of
pa_en falling, because an off M_T with its floating gate cannot block a swing above about +8 dBm. A reset in
TX gives the power-down levels at once, so M_T turns off with the shunt's ends still biased and its junction
forwards once, up to 0.41 V with the PA stopped; take en or tx_req low, and wait for ready, before a reset
where the system allows it.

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
   :widths: 14 14 16 18 12 12 12

   * - Mode
     - tx_on (M_T)
     - shunt_off (M_SH)
     - guard (M_RS, M_RP)
     - bias_en
     - lna_en
     - pa_en
   * - PD
     - 0
     - 0 (on)
     - 1
     - 0
     - 0
     - 0
   * - RX
     - 0
     - 0 (on)
     - 0
     - 1
     - 1
     - 0
   * - TX
     - 1
     - 1 (off)
     - 1
     - 1
     - 0
     - 1

en and tx_req pass two synchroniser flops. Each step then holds for a count of 32 MHz cycles: N_BIAS 8 for
the bias start-up, N_GUARD 2 for the guard gates, N_GAP 3 for M_T's gate, N_PA 2 for the PA's ramp, N_SHUNT
5 for the shunt's turn-on and N_LNA 10 for the LNA. Going to TX the LNA is cut and the guard closed, M_T turns
on and the shunt off N_GAP later, and pa_en and ready rise another N_GAP later. Going back to RX, pa_en falls
first, the shunt turns on N_PA later with M_T still on, so that the charge of its biased ends leaves through
M_T, M_T turns off N_SHUNT later, and the guard opens N_GAP after that. The PA must stop driving within N_PA
cycles of pa_en falling.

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
     - 507
     - 532
     - 524
     - 494
   * - en to ready in RX
     - 691
     - 691
     - 691
     - 690
   * - tx_req to ready in TX
     - 257
     - 257
     - 257
     - 257
   * - tx_req low to ready in RX
     - 769
     - 769
     - 769
     - 769

The sequencer itself is 197 sky130_fd_sc_hd cells (1,413 um2) through the kit's stock OpenROAD flow,
routed with no violation, with 3.03 ns of setup slack at ss, -40 C, 1.60 V and 0.12 ns of hold slack
at ff, -40 C, 1.95 V, both with a 5 % derate. Its reset test runs on the RTL and on the routed netlist with
the kit's cell models, and finds no unknown output and no wrong level after a reset in any of its eleven
states or at power-up, except one listed case in each view: on the RTL the reset held from t = 0 with the
clock stopped, and on the routed netlist the clock stopped high from power-up (design notes, Reset held from
t = 0 with the clock stopped, and Reset test on the routed netlist).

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
a clean clone of commit ea1ff5b, before the LNA, the bias and the gate drivers were drawn. Then the TX
compression at 2.44 GHz, the model against the transistors' power steps, which go past the absolute maximum
ratings. The model drifts out of band (doc/model.rst).

.. image:: model_rx.png

.. image:: model_tx.png

.. image:: model_compression.png

Layout
------

tx_switch, rx_switch, lna, bias and gate_driver are drawn in Magic on the kit's devices and extracted with
their capacitances. shunt_driver and the inductors are not drawn.

.. image:: tx_switch_layout.png

.. image:: rx_switch_layout.png

.. image:: lna_layout.png

.. image:: bias_layout.png

.. image:: gate_driver_layout.png
