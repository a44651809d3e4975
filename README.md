# Shivra

Shivra is a 2.44 GHz single-ended transmit/receive front-end hard macro in SKY130 for the radio of an industrial
sensor-node chip. One antenna pin is shared by the on-chip PA and the LNA. In TX a floating-body series switch
M_T joins the PA to the antenna, and the receive switch turns the LNA's series match into a high-impedance tank
with a shunt behind it, so the LNA gate sees little of the +20 dBm swing. In RX M_T and the receive switch are
off, a shunt M_SH at M_T's PA side takes what M_T's off capacitance lets through, and the LNA works as a plain
series-matched, inductively degenerated cascode. Every switch has a floating body in a p-well over deep n-well,
so that no junction forwards and no device leaves its rating at the stated maxima. A small sequencer orders
every mode change and tells the PA when it may drive.

```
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
```

## Results

Every row of signoff/shivra.toml at every corner, from the CI run of commit b83a65e (`.ci/run` on a clean
clone, 388 s of wall time on 8 cores). All three configurations end SIGNOFF PASS; signoff/pending still lists
the stretch row that is not met and one listed miss of the reset test. The transistor figures simulate
tx_switch and rx_switch from the capacitance extraction of their layouts with merged fingers, and the LNA,
the bias and the gate drivers from their schematics. The model figures are the Verilog-A model fitted at
that corner from the same bench's transistor runs. Each figure is the worst in band at that corner; the
sequencer's rows run once, without a process corner. Figures in bold miss a stretch row; every binding row
and every project row is met.

| Figure | Limit | View | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| rx_nf.nf_db (dB) | at most 6.5 | extracted switches | 4.16 | 5.49 | 3.44 | 3.30 |
| rx_s11.s11_db (dB) | at most -7 | extracted switches | -20.2 | -16.8 | -20.2 | -21.6 |
| rx_s11.nodeb_pf, off rx_switch at node B (pF) | budget 0.3 | extracted switches | 0.261 | 0.265 | 0.264 | 0.248 |
| rx_stability.mu_min, 0.1 to 10 GHz | at least 1.0 | extracted switches | 1.216 | 1.226 | 1.224 | 1.220 |
| tx_il.il_db (dB) | at most 1.5 | extracted switches | 1.00 | 1.14 | 1.00 | 0.94 |
| tx_isolation.iso_db, TX port to LNA gate (dB) | at least 20 | extracted switches | 34.3 | 30.1 | 35.8 | 36.4 |
| tx_compression.gain_drop_db at +20 dBm (dB) | at most 1.0 | extracted switches | 0.010 | 0.021 | 0.013 | 0.005 |
| tx_compression.body_forward_v (V), project row | at most 0.3 | extracted switches | 0.114 | 0.136 | 0.102 | 0.109 |
| tx_compression.dnw_min_v (V) | printed | extracted switches | 0.518 | 0.213 | 0.166 | 0.854 |
| rx_tx_isolation.iso_db (dB), stretch | at least 12 | extracted switches | **10.04** | **8.88** | **9.95** | **10.88** |
| rx_current.idd_ma (mA) | at most 11 at tt | extracted switches | 9.58 | 9.40 | 9.05 | 10.03 |
| rx_current.m1_ma, M1's current (mA), project row | 8.1 to 9.9 | extracted switches | 8.90 | 8.75 | 8.41 | 9.33 |
| pd_current.idd_ua at 125 C (uA), stretch | at most 1 at ff | extracted switches |  |  |  | 0.038 |
| pd_current.iref_pin_v in PD (V), project row | at most 2.1 | extracted switches | 1.80 | 1.62 | 1.62 | 1.98 |
| gate_drive.tx_settle_ns (ns), project row | at most 93.75 | extracted switches | 69.3 | 81.0 | 72.3 | 59.7 |
| gate_drive.guard_settle_ns (ns), project row | at most 62.5 | extracted switches | 12.1 | 14.4 | 12.8 | 10.2 |
| sequence.wake_ns (ns) | at most 1000 | extracted switches | 474 | 496 | 486 | 461 |
| sequence.rx_gain_db (dB), after PD-RX-TX-RX | at least 20 at tt, 16 | extracted switches | 22.09 | 21.98 | 23.06 | 21.99 |
| sequence.final_gain_db, static RX front-end (dB) | printed | extracted switches | 22.09 | 21.97 | 23.06 | 21.99 |
| sequence.lna_gate_peak_v (V), project row | at most 1.0 | extracted switches | 0.904 | 0.946 | 0.950 | 0.886 |
| sequence.ready_rx_ns / ready_tx_ns / ready_rx_again_ns | printed | extracted switches | 691 / 257 / 613 | 691 / 257 / 613 | 691 / 257 / 613 | 691 / 257 / 613 |
| model.rx_gain_error_db, against the transistors (dB) | at most 0.5 | model, fitted at the corner | 0.026 | 0.031 | 0.029 | 0.020 |
| model.p1db_dbm, TX 1 dB compression (dBm), project row | at least 20 | model, fitted at the corner | 32.2 | 31.7 | 31.8 | 32.8 |
| model.rx_gain_min_db, 2.40 to 2.484 GHz (dB), project row | at least 16 | model, fitted at the corner | 21.89 | 21.36 | 22.90 | 21.92 |
| sequencer_bench.failures | at most 0 | RTL with the model | 0 |  |  |  |
| sequencer_reset.unknown_outputs / wrong_levels | at most 0 | RTL | 0 / 0 |  |  |  |
| sequencer_flow.violations | at most 0 | routed layout | 0 |  |  |  |
| sequencer_flow.setup_slack_ns / hold_slack_ns, worst of ss and ff (ns) | at least 0 | routed layout | 3.10 / 0.16 |  |  |  |
| sequencer_flow.leakage_nw at ff, 100 C (nW), estimate | printed | routed netlist | 1837 |  |  |  |

Under mismatch (8 fixed-seed samples a corner) the RX current at tt spans 9.41 to 10.11 mA against the
specification's 11 mA, the RX gain from .ac spans 21.50 to 23.26 dB over all four corners, M_T's gate settles
in 69.9 to 82.1 ns and the guard gates in 12.7 to 14.5 ns at ss_hot and ss_cold. Both drawn switches pass
DRC, LVS and their own rows in signoff/tx_switch.toml (insertion loss of the extracted cell 0.39 to
0.46 dB against 1.5 dB) and signoff/rx_switch.toml (isolation 22.5 to 28.5 dB against 20 dB). The five
planted faults (two gate-driver slips, the LNA load, the sequencer's guard and the tx_switch body tap) are
each caught. The sequencer's leakage is an estimate from the kit's Liberty at its hottest corner (ff,
100 C), 0.94 uA at 1.95 V, which with the analog 0.038 uA nearly fills the power-down stretch row's 1 uA.
doc/datasheet.rst holds every row, the curves and the timing.

![tx_switch layout](doc/tx_switch_layout.png) ![rx_switch layout](doc/rx_switch_layout.png)

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| ant | inout | RF, 0 V DC | antenna pad, die side |
| tx | in | RF | PA output, AC-coupled inside by Cs |
| rx_out | out | RF, vdd DC | LNA output to the mixer |
| vdd, vddh | supply | 1.8 V, 3.3 V | each within 10 % |
| vss | ground | 0 V | die ground |
| iref | in | 50 uA | bias reference, sunk only while the bias is enabled |
| clk | in | 1.8 V, 32 MHz | sequencer clock, gated inside in power-down |
| rst_n | in | 1.8 V | asynchronous reset, active low, released synchronously |
| en, tx_req | in | 1.8 V | en low is power-down, tx_req high asks for TX |
| pa_en | out | 1.8 V | the PA may drive, high only in settled TX |
| ready | out | 1.8 V | the requested RX or TX mode has settled |

## Modes

| Mode | tx_on (M_T) | shunt_off (M_SH) | guard (M_RS, M_RP) | bias_en | lna_en | pa_en |
|---|---|---|---|---|---|---|
| PD | 0 | 0 (on) | 1 | 0 | 0 | 0 |
| RX | 0 | 0 (on) | 0 | 1 | 1 | 0 |
| TX | 1 | 1 (off) | 1 | 1 | 0 | 1 |

The guard is on whenever the LNA is not receiving. Every change breaks before it makes: going to TX the
LNA is cut and the guard closed, M_T turns on and the shunt turns off N_GAP later, and pa_en and ready rise
another N_GAP later. Going back to RX, pa_en falls first, the shunt turns on N_PA later while M_T still
conducts, so that the charge of its biased ends leaves through M_T, and M_T turns off N_SHUNT after that; an
off M_T never meets a driving PA. The counts are parameters of rtl/sequencer.sv in 32 MHz cycles, sized from
the gates' and the shunt's settling at ss_hot. The shunt's own driver biases its ends before its gate falls,
so it is off and biased within N_GAP, before pa_en rises. At power-up vddh comes before vdd, or with it.

## What was not run

- Only tx_switch and rx_switch are drawn. The LNA, the bias and the gate drivers are simulated from their
  schematics. The inductors L_RS, L_S and L_D are lumped inductors with a series loss at their planned Q
  in spice/frontend.sp; they are not drawn.
- The extraction is capacitance only, and the whole-circuit benches merge each switch's parallel fingers
  (doc/run_tables.rst compares both at ss_hot).
- ngspice has no periodic noise analysis: rx_nf is a plain .noise of the RX operating point.
- The TX compression point of the model (about +30 to +31 dBm) is a figure of the model beyond the absolute
  maximum ratings. The stress benches check the devices only at the stated maxima (+20 dBm into 50 Ohm and
  3:1, +23 dBm into 50 Ohm, 0 dBm at the antenna in RX), not above them, and not in power-down.
- The deep n-wells' follow ratios rest on the extracted well capacitance, which Magic gives as fixed; the
  kit's junction capacitance falls with reverse voltage.
- The model drifts out of band (up to 2.9 dB of RX gain at 5 GHz); doc/model.rst has the sweeps.
- The sequencer's leakage is a Liberty estimate at 100 C, the hottest the kit gives, not at 125 C, and
  d_cosim draws no supply current.
- The stock flow's KLayout DRC deck checks the metal layers and the grid only; the sequencer's layout has
  no LVS.

## Commands

The main job, the whole macro through its sequencer at the typical corner (builds what it needs first):

    make sequence

The tests of the measurement code:

    make test

`.ci/run` installs what the project uses, builds everything from source, runs the tests and then
`signoff run` on each configuration: signoff/shivra.toml (the whole circuit, every row at every corner on
the extracted switches), signoff/tx_switch.toml and signoff/rx_switch.toml (each drawn switch alone: DRC,
LVS, extraction and its own row). Outside CI, `make convergence` reruns the large-signal benches at half the
step and with Gear, `make crossings` runs the short benches at the crossings of the ranges, and
`make pictures` draws the layout pictures in doc/. `make flow` runs the sequencer's flow alone, `make sweeps`
fits the model at each corner and sweeps it, and `make datasheet RUN="..."` writes the datasheet's row
table and plots from a CI run's build folder and the sweeps. The project needs the sign-off command `signoff`
on the PATH, with ngspice, OpenVAF, xschem, Magic, Icarus Verilog, Yosys, OpenROAD and KLayout, the stock
OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and Python with numpy, scipy,
scikit-rf and matplotlib (requirements.txt). Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: tx_switch, rx_switch, lna, bias, gate_driver, shunt_driver |
| spice | frontend (blocks, lumped inductors, R_D, decoupling) and shivra (frontend with the sequencer) |
| rtl | sequencer in SystemVerilog, its build for ngspice's d_cosim, a wrapper that brings out the gated clock for sequencer_bench, and the reset test |
| layout | Magic scripts that draw tx_switch and rx_switch with the kit's devices, the merged-finger extraction, the pictures |
| model | Verilog-A model of both paths (shivra_model), compiled by OpenVAF |
| flow | the sequencer's stock OpenROAD flow: configuration, constraints and its script |
| benches | ngspice decks, one for each figure, and the bench models |
| meas | measurement code on numpy and scikit-rf that the benches call |
| tests | tests of the measurement code and minimal kit decks; inputs in tests/cases, planted faults in tests/faults |
| signoff | sign-off configuration, the locked limits and the list of open items |
| doc | datasheet and its script, design review, design notes, the model, run tables (run times, convergence, crossings), pictures |
