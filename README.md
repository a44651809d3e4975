# Shivra

Shivra is a 2.44 GHz single-ended transmit/receive front-end hard macro in SKY130 for the radio of an industrial
sensor-node chip. One antenna pin is shared by the on-chip PA and the LNA. In TX a floating-body series switch
M_T joins the PA to the antenna, and the receive switch turns the LNA's series match into a high-impedance tank
with a shunt behind it, so the LNA gate sees little of the +20 dBm swing. In RX every switch is off and the LNA
works as a plain series-matched, inductively degenerated cascode. A small sequencer orders every mode change and
tells the PA when it may drive.

```
 board  bond wire  pad          tx_switch                    PA (tx)
 50 ohm --1 nH----+---ant---+---M_T--[Cs]--------------------o tx
                 150 fF     |   R_G, R_B, R_DS, deep n-well (R_W, C_W)
                            |   rx_switch
                            +---L_RS---+ node B --Cc-- lna ---o rx_out -> mixer
                            |  C_RS--M_RS across L_RS   |
                            R_D                     M_RP to vss
   bias (iref) -> lna     gate_driver x2 (1.8 V -> 3.3 V)     sequencer (clk, rst_n, en, tx_req -> pa_en, ready)
```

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

| Mode | tx_on (M_T) | guard (M_RS, M_RP) | bias_en | lna_en | pa_en |
|---|---|---|---|---|---|
| PD | 0 | 1 | 0 | 0 | 0 |
| RX | 0 | 0 | 1 | 1 | 0 |
| TX | 1 | 1 | 1 | 0 | 1 |

The guard is on whenever the LNA is not receiving. Every change breaks before it makes: going to TX the
LNA is cut and the guard closed, M_T turns on N_GAP later, and pa_en and ready rise another N_GAP later.
Going back to RX, pa_en falls first and M_T turns off N_PA later, so an off M_T never meets a driving PA.
The counts are parameters of rtl/sequencer.sv in 32 MHz cycles, sized from M_T's gate time constant at
ss_hot.

## Results

The table holds the worst in-band figure of each bench at each corner, simulated on the schematics of the
leaf cells with estimated wire loads (view: schematic). Nothing is drawn or extracted yet, and the
Verilog-A model, the sequencer's own benches and its flow are not built yet (see signoff/pending). The
figures come from `signoff run signoff/shivra.toml` in the CI run of commit 2069a40.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| rx_nf.nf_db (dB) | at most 6.5 | 3.58 | 4.94 | 3.08 | 2.66 |
| rx_s11.s11_db (dB) | at most -7 | -17.7 | -19.2 | -18.2 | -18.1 |
| rx_s11.nodeb_pf, off rx_switch at node B (pF) | budget 0.3 | 0.171 | 0.189 | 0.174 | 0.148 |
| rx_stability.mu_min, 0.1 to 10 GHz | at least 1.0 | 1.217 | 1.226 | 1.225 | 1.221 |
| tx_il.il_db (dB) | at most 1.5 | 0.90 | 1.08 | 0.93 | 0.81 |
| tx_isolation.iso_db, TX port to LNA gate (dB) | at least 20 | 29.0 | 24.0 | 29.7 | 31.4 |
| tx_compression.gain_drop_db at +20 dBm (dB) | at most 1.0 | 0.006 | -0.003 | 0.012 | -0.014 |
| tx_compression.body_forward_v (V), project row | at most 0.3 | 0.142 | **0.437** | 0.156 | 0.286 |
| tx_compression.dnw_min_v (V) | printed | 0.36 | 0.15 | 0.07 | 0.62 |
| rx_tx_isolation.iso_db (dB), stretch | at least 12 | 12.7 | **11.3** | 12.6 | 13.4 |
| rx_current.idd_ma (mA) | at most 11 at tt | 9.37 | 8.66 | 7.55 | 11.23 |
| pd_current.idd_ua at 125 C (uA), stretch | at most 1 at ff | | | | 0.021 |
| pd_current.iref_pin_v in PD (V), project row | at most 2.1 | 1.80 | 1.62 | 1.62 | 1.98 |
| sequence.wake_ns (ns) | at most 1000 | 443 | 465 | 472 | not finished |
| sequence.rx_gain_db (dB), after PD-RX-TX-RX | at least 20 at tt, 16 | 23.90 | 23.18 | 23.97 | not finished |
| sequence.final_gain_db, static RX copy (dB) | printed | 23.19 | 22.90 | 23.48 | not finished |
| sequence.lna_gate_peak_v (V), project row | at most 1.0 | 0.933 | **1.035** | 0.981 | not finished |
| sequence.ready_rx_ns / ready_tx_ns / ready_rx_again_ns | printed | 713 / 694 / 819 | 713 / 694 / 819 | 713 / 694 / 819 | not finished |

rx_current at tt over 8 mismatch samples spans 8.98 to 9.90 mA. The RX current at ff_cold is printed
against 11 mA by a stretch row only, since the specification sets that limit at tt. Figures in bold miss
their limit and are listed in signoff/pending with their attempts. In that CI run the sequence at ff_cold
was still running at its 60-minute limit, so its figures are missing there, and the run could not end
SIGNOFF OPEN. The limit of that bench is now 100 minutes, which no run has tried yet. The CI run took 3,617 s
of wall time on 8 cores and exited 1, most of it the sequence transient at four corners.

## What was not run

- No layout: both switches are still schematics, so no DRC, LVS or extraction, and every row above is on
  the schematic.
- No Verilog-A model, so no compression or band sweep and no model agreement.
- No self-checking bench, reset test or OpenROAD flow for the sequencer, and no estimate of its leakage.
- No planted faults.
- The crossings of the ranges outside the four corners (slow and cold, fast and hot at low supply,
  passives against transistors) were not run.
- ngspice has no periodic noise analysis: rx_nf is a plain .noise of the RX operating point.

## Commands

The main job, the whole macro through its sequencer at the typical corner (builds what it needs first):

    make sequence

The tests of the measurement code:

    make test

`.ci/run` installs what the project uses, builds everything from source, runs the tests and then
`signoff run signoff/shivra.toml`. The project needs the sign-off command `signoff` on the PATH, with ngspice,
xschem, Icarus Verilog and Yosys, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: tx_switch, rx_switch, lna, bias, gate_driver |
| spice | frontend (blocks, lumped inductors, R_D, decoupling) and shivra (frontend with the sequencer) |
| rtl | sequencer in SystemVerilog, and its build for ngspice's d_cosim |
| benches | ngspice decks, one for each figure, and the bench models |
| meas | measurement code on numpy and scikit-rf that the benches call |
| tests | tests of the measurement code; their inputs are in tests/cases |
| signoff | sign-off configuration, the locked limits and the list of open items |
| doc | design review, design notes |
