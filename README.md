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

Every row of signoff/shivra.toml at every corner, from the CI run of commit 267052f (`.ci/run` on a clean
clone with an empty HOME, 3131 s of wall time on 8 cores). tx_switch, rx_switch, lna, bias and gate_driver end
SIGNOFF PASS and shivra SIGNOFF OPEN: the one row that fails, switch_stress_thin, is listed in signoff/pending
with its best figure and three attempts, beside three listed test cases (a reset in TX, the reset test's
stopped-clock case and the routed reset test's clock-high case). The transistor figures simulate tx_switch,
rx_switch, lna, bias and gate_driver from the capacitance extraction of their layouts with merged fingers, and
shunt_driver from its schematic. The model figures are the Verilog-A model fitted at that corner from the same
bench's transistor runs. Each figure is the worst in band at that corner; the sequencer's rows run once,
without a process corner. The figure in bold misses its row.

| Figure | Limit | View | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| rx_nf.nf_db (dB) | at most 6.5 | extracted blocks | 4.38 | 5.65 | 3.55 | 3.34 |
| rx_s11.s11_db (dB) | at most -7 | extracted blocks | -13.3 | -12.2 | -13.0 | -14.4 |
| rx_s11.nodeb_pf, off rx_switch at node B (pF) | budget 0.3 | extracted blocks | 0.262 | 0.283 | 0.264 | 0.254 |
| rx_stability.mu_min, 0.1 to 10 GHz | at least 1.0 | extracted blocks | 1.093 | 1.098 | 1.099 | 1.098 |
| tx_il.il_db (dB) | at most 1.5 | extracted blocks | 1.00 | 1.15 | 1.01 | 0.94 |
| tx_isolation.iso_db, TX port to LNA gate (dB) | at least 20 | extracted blocks | 35.5 | 31.8 | 37.5 | 37.3 |
| rx_tx_isolation.iso_db, antenna to PA port in RX (dB), stretch | at least 12 | extracted blocks | 16.00 | 15.27 | 16.29 | 16.24 |
| tx_compression.gain_drop_db at +20 dBm (dB) | at most 1.0 | extracted blocks | 0.006 | 0.012 | 0.007 | 0.003 |
| tx_compression.body_forward_v (V), project row | at most 0.3 | extracted blocks | 0.170 | 0.165 | 0.155 | 0.185 |
| tx_stress.junction_forward_v, +20 dBm into 50 Ohm and 3:1, +23 dBm into 50 Ohm (V) | at most 0.3 | extracted blocks | 0.238 | 0.227 | 0.210 | 0.247 |
| tx_stress.junction_forward_v at 125 C (V) | at most 0.3 | extracted blocks | 0.245 |  |  | 0.268 |
| tx_stress.thick_gate_v / thick_drain_v (V) | at most 5.5 / 10.5 | extracted blocks | 4.75 / 4.24 | 4.46 / 4.24 | 4.52 / 4.24 | 5.05 / 4.21 |
| tx_stress.thin_v (V) | at most 1.98 | extracted blocks | 1.800 | 1.701 | 1.704 | 1.980 |
| tx_stress.lna_gate_peak_v (V) | at most 1.0 | extracted blocks | 0.925 | 0.968 | 0.965 | 0.894 |
| rx_blocker.junction_forward_v, 0 dBm at the antenna (V) | at most 0.3 | extracted blocks | 0.253 | 0.253 | 0.264 | 0.242 |
| rx_blocker.junction_forward_v at 125 C (V) | at most 0.3 | extracted blocks | 0.240 |  |  | 0.229 |
| rx_blocker.thick_gate_v / thin_v (V) | at most 5.5 / 1.98 | extracted blocks | 3.32 / 1.798 | 2.99 / 1.750 | 2.99 / 1.750 | 3.65 / 1.978 |
| switch_stress.junction_forward_v, mode changes and power-up (V) | at most 0.3 | extracted blocks | 0.234 | 0.214 | 0.264 | 0.252 |
| switch_stress.thick_gate_v (V) | at most 5.5 | extracted blocks | 3.62 | 3.20 | 3.22 | 4.07 |
| switch_stress.thin_v (V) | at most 1.98 | extracted blocks | 1.828 | 1.732 | 1.730 | **2.011** |
| switch_stress.reset_junction_forward_v, reset in TX (V), listed | printed | extracted blocks | 0.387 | 0.288 | 0.414 | 0.406 |
| rx_current.idd_ma (mA) | at most 11 at tt | extracted blocks | 9.66 | 9.50 | 9.07 | 9.99 |
| rx_current.m1_ma, M1's current (mA), project row | 8.1 to 9.9 | extracted blocks | 8.88 | 8.74 | 8.33 | 9.18 |
| pd_front_end.iref_pin_v, iref pin in power-down (V), project row | at most 2.1 | extracted blocks | 1.80 | 1.62 | 1.62 | 1.98 |
| pd_current.idd_ua at 125 C, front-end and routed sequencer (uA), stretch | at most 1 at ff | extracted blocks, routed logic |  |  |  | 0.750 |
| gate_drive.tx_settle_ns / guard_settle_ns (ns), project rows | at most 93.75 / 62.5 | extracted blocks | 71.8 / 29.3 | 84.5 / 37.4 | 75.1 / 30.1 | 61.7 / 23.7 |
| gate_drive.shunt_off_ns / shunt_bias_ns (ns), project rows | at most 93.75 | extracted blocks | 62.0 / 59.1 | 77.3 / 82.9 | 72.3 / 80.0 | 49.4 / 41.7 |
| gate_drive.shunt_on_ns / shunt_drain_ns (ns), project rows | at most 156.25 | extracted blocks | 90.1 / 62.2 | 123.3 / 92.5 | 101.6 / 72.7 | 68.4 / 43.9 |
| sequence.wake_ns (ns) | at most 1000 | extracted blocks | 507 | 532 | 524 | 494 |
| sequence.rx_gain_db (dB), after PD-RX-TX-RX | at least 20 at tt, 16 | extracted blocks | 21.27 | 20.53 | 22.38 | 20.85 |
| sequence.lna_gate_peak_v (V), project row | at most 1.0 | extracted blocks | 0.899 | 0.925 | 0.946 | 0.896 |
| sequence.ready_rx_ns / ready_tx_ns / ready_rx_again_ns | printed | extracted blocks | 691 / 257 / 769 | 691 / 257 / 769 | 691 / 257 / 769 | 690 / 257 / 769 |
| model.rx_gain_error_db, against the transistors (dB) | at most 0.5 | model, fitted at the corner | 0.047 | 0.033 | 0.038 | 0.049 |
| model.p1db_dbm, TX 1 dB compression (dBm), a figure of the model beyond the ratings | at least 20 | model, fitted at the corner | 30.5 | 30.1 | 30.2 | 31.0 |
| model.rx_gain_min_db, 2.40 to 2.484 GHz (dB), project row | at least 16 | model, fitted at the corner | 20.98 | 20.12 | 22.00 | 20.66 |
| sequencer_bench.failures | at most 0 | RTL with the model | 0 |  |  |  |
| sequencer_reset.unknown_outputs / wrong_levels | at most 0 | RTL | 0 / 0 |  |  |  |
| sequencer_reset_routed.unknown_outputs / wrong_levels | at most 0 | routed netlist | 0 / 0 |  |  |  |
| sequencer_flow.violations | at most 0 | routed layout | 0 |  |  |  |
| sequencer_flow.setup_slack_ns / hold_slack_ns, worst of ss and ff (ns) | at least 0 | routed layout | 3.03 / 0.12 |  |  |  |

Under mismatch (8 fixed-seed samples a corner) the RX current at tt spans 8.98 to 10.35 mA against the
specification's 11 mA, the RX gain from .ac spans 20.44 to 22.60 dB over all four corners, M_T's gate settles
in 74.1 to 85.7 ns and the guard gates in 29.8 to 37.8 ns at ss_hot and ss_cold. The five drawn blocks pass
DRC, LVS and their own rows: signoff/tx_switch.toml (insertion loss of the extracted cell 0.45 to 0.53 dB
against 1.5 dB, RX-mode isolation 11.6 to 12.4 dB against 10 dB), signoff/rx_switch.toml (isolation 24.3 to
29.9 dB against 20 dB), signoff/lna.toml (M1 8.33 to 9.18 mA against 8.1 to 9.9 mA, noise figure 1.95 to 3.20
dB against 6.5 dB), signoff/bias.toml (current into M1's replica 363.8 to 392.6 uA against 337.5 to 412.5 uA)
and signoff/gate_driver.toml (settling 62.2 to 84.8 ns against 93.75 ns). The eight planted faults (M_T's gate
driver on vdd, the LNA load, the LNA replica's dummy, the sequencer's guard, the tx_switch body tap, the gate
driver's pull-down length, the shunt driver's divider and the shunt driver on tx_on) are each caught, the
pull-down length both by LVS and by gate_driver_settle. In power-down at ff, 1.98 V and 125 C the macro draws
0.750 uA against the stretch row's 1 uA: 0.106 uA in the analog front-end, 0.519 uA in the routed sequencer in
the kit's cell SPICE with its clock running into the closed gate (0.199 uA with the clock stopped), and 0.126
uA for the bound of the junctions that the kit's cell netlists leave out. doc/datasheet.rst holds every row,
the ratings, the curves and the timing; doc/run_tables.rst the run times, the step convergence and the
crossings of the ranges.

### Absolute maximum ratings

Up to these inputs no device leaves its rating and no junction forwards by more than 0.3 V, at every corner
and at 125 C on tt and ff_cold (tx_stress and rx_blocker in the CI run above); the benches were not run
above them.

| Input | Rating | Worst at the rating |
|---|---|---|
| TX, available at the tx port, antenna 50 Ohm | +23 dBm | junction 0.268 V (ff_cold, 125 C), 5 V gate 5.05 V, 1.8 V devices 1.980 V |
| TX, antenna at 3:1 VSWR, any phase | +20 dBm | the same rows, worst over eight phases; LNA gate 0.968 V |
| RX, in-band tone at the antenna | 0 dBm | junction 0.264 V, 5 V gate 3.65 V, 1.8 V devices 1.978 V |
| Supplies | vdd 1.98 V, vddh 3.63 V | vddh before vdd, or together, at power-up |

The model's TX compression point (+30.1 to +31.0 dBm) is a figure of the model beyond these ratings.

![tx_switch layout](doc/tx_switch_layout.png) ![rx_switch layout](doc/rx_switch_layout.png)
![lna layout](doc/lna_layout.png) ![bias layout](doc/bias_layout.png) ![gate_driver layout](doc/gate_driver_layout.png)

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

- shunt_driver is not drawn and is simulated from its schematic. The inductors L_RS, L_S and L_D are lumped
  inductors with a series loss at their planned Q in spice/frontend.sp; they are not drawn.
- The extraction is capacitance only, and it merges each drawn transistor's parallel fingers into one
  instance with mult (doc/run_tables.rst compares both on the switches at ss_hot).
- ngspice has no periodic noise analysis: rx_nf is a plain .noise of the RX operating point.
- The TX compression point of the model (about +30 to +31 dBm) is a figure of the model beyond the absolute
  maximum ratings. The stress benches check the devices only at the stated maxima (+20 dBm into 50 Ohm and
  3:1, +23 dBm into 50 Ohm, 0 dBm at the antenna in RX), not above them; switch_stress runs the mode
  changes, power-up and a reset with the antenna idle, not with RF present.
- Power-up with vdd before vddh is outside the stated supply order and is not in the benches; a review run
  read the bias's pfet diodes 0.80 V forward into the unpowered vddh at ff_cold.
- The deep n-wells' follow ratios rest on the extracted well capacitance, which Magic gives as fixed; the
  kit's junction capacitance falls with reverse voltage.
- The model drifts out of band (up to 4.1 dB of RX gain at 5 GHz); doc/model.rst has the sweeps.
- pd_current runs the routed sequencer in the kit's cell SPICE at ff_cold and 125 C with the clock stopped
  low, stopped high and running. The kit's cell netlists have no junction diodes, so the logic's junctions
  enter as a bound from their diffusion areas, all reverse biased at vdd at once. In the other benches the
  sequencer runs in d_cosim, which draws no supply current.
- The stock flow's KLayout DRC deck checks the metal layers and the grid only; the sequencer's layout has
  no LVS.

## Commands

The main job, the whole macro through its sequencer at the typical corner (builds what it needs first):

    make sequence

The tests of the measurement code:

    make test

`.ci/run` installs what the project uses, builds everything from source, runs the tests and then `signoff run`
on each configuration: signoff/shivra.toml (the whole circuit, every row at every corner on the extracted
blocks), and signoff/tx_switch.toml, rx_switch.toml, lna.toml, bias.toml and gate_driver.toml (each drawn
block alone: DRC, LVS, extraction and its own rows). Outside CI, `make convergence` reruns the large-signal
benches at half the step and with Gear, `make crossings` runs the short benches at the crossings of the
ranges, and `make pictures` draws the layout pictures in doc/. `make flow` runs the sequencer's flow alone,
`make sweeps` fits the model at each corner and sweeps it, and `make datasheet RUN="..."` writes the
datasheet's row table and wake-up plot from a CI run's build folder, and the model's plots where make sweeps
has run. The project needs the sign-off command `signoff` on the PATH, with ngspice, OpenVAF, xschem, Magic,
Icarus Verilog, Yosys, OpenROAD and KLayout, the stock OpenROAD flow scripts under `$FLOW_HOME`, the SKY130
kit under `$PDK_ROOT`, and Python with numpy, scipy, scikit-rf and matplotlib (requirements.txt). Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is listed in
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: tx_switch, rx_switch, lna, bias, gate_driver, shunt_driver |
| spice | frontend (blocks, lumped inductors, R_D, decoupling) and shivra (frontend with the sequencer) |
| rtl | sequencer in SystemVerilog, its build for ngspice's d_cosim, a wrapper that brings out the gated clock for sequencer_bench, and the reset test |
| layout | Magic scripts that draw tx_switch, rx_switch, lna, bias and gate_driver with the kit's devices, the merged-finger extraction, the pictures |
| model | Verilog-A model of both paths (shivra_model), compiled by OpenVAF |
| flow | the sequencer's stock OpenROAD flow: configuration, constraints and its script |
| benches | ngspice decks, one for each figure, and the bench models |
| meas | measurement code on numpy and scikit-rf that the benches call |
| tests | tests of the measurement code and minimal kit decks; inputs in tests/cases, planted faults in tests/faults |
| signoff | sign-off configuration, the locked limits and the list of open items |
| doc | datasheet and its script, design review, design notes, the model, run tables (run times, convergence, crossings), pictures |
