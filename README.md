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
   bias: cascode mirror (iref -> vbias, vcascode) -> lna   gate_driver x2 (1.8 V -> 3.3 V)   sequencer (clk, rst_n, en, tx_req -> pa_en, ready)
```

## Results

{RESULTS}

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

## What was not run

- No Verilog-A model, so no compression or band sweep and no model agreement (model_rx_gain).
- No self-checking bench, reset test or OpenROAD flow for the sequencer, and no estimate of its leakage.
- The planted faults of the model and of the sequencer are not built; the two circuit faults and the layout
  fault are.
- No datasheet yet.
- Only tx_switch and rx_switch are drawn. The LNA, the bias and the gate drivers are simulated from their
  schematics. The inductors L_RS, L_S and L_D are lumped inductors with a series loss at their planned Q
  in spice/frontend.sp; they are not drawn.
- The extraction is capacitance only, and the whole-circuit benches merge each switch's parallel fingers
  (doc/run_tables.rst compares both at ss_hot).
- ngspice has no periodic noise analysis: rx_nf is a plain .noise of the RX operating point.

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
`make pictures` draws the layout pictures in doc/. The project needs the sign-off command `signoff` on the PATH, with ngspice,
xschem, Magic, Icarus Verilog and Yosys, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: tx_switch, rx_switch, lna, bias, gate_driver |
| spice | frontend (blocks, lumped inductors, R_D, decoupling) and shivra (frontend with the sequencer) |
| rtl | sequencer in SystemVerilog, and its build for ngspice's d_cosim |
| layout | Magic scripts that draw tx_switch and rx_switch with the kit's devices, the merged-finger extraction, the pictures |
| benches | ngspice decks, one for each figure, and the bench models |
| meas | measurement code on numpy and scikit-rf that the benches call |
| tests | tests of the measurement code and minimal kit decks; inputs in tests/cases, planted faults in tests/faults |
| signoff | sign-off configuration, the locked limits and the list of open items |
| doc | design review, design notes, run tables (run times, convergence, crossings), layout pictures |
