* sequencer bench: the sequencer under Icarus drives the front-end's model through every mode change
.include fixtures.sp

* The model takes M_T's, the shunt's and the guard's time constants from gate_drive at ss_hot, where the counts
* are tightest, each the slowest of the nominal run and 8 mismatch samples (`signoff sim signoff/shivra.toml
* gate_drive --corner ss_hot --samples 8`): M_T's gate within 1 % in 85.1 ns, the guard gates in 37.0 ns, the
* shunt's gate and bias turning off in 84.2 ns, and its gate and drained ends turning on in 124.5 ns in the
* sequencer's order. The bias and the LNA keep the model's own.
.param vdd=1.8
.param tau_tx={85.1n / ln(100)} tau_guard={37.0n / ln(100)} tau_sh_off={84.2n / ln(100)} tau_sh_on={124.5n / ln(100)}
.param pa_emf=6.3246

* logic inputs, 200 ps edges through 100 ohm; rst_n, en and tx_req come from stimulus.sp
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclk clk_source clk 100
rrst rst_n_source rst_n 100
ren en_source en 100
rtx tx_req_source tx_req 100

* sequencer with its gated clock brought out, linked into the run folder by the bench
aseq_in [clk rst_n en tx_req] [clk_d rst_n_d en_d tx_req_d] seq_in
aseq [clk_d rst_n_d en_d tx_req_d] [tx_on_d shunt_off_d guard_d bias_en_d lna_en_d pa_en_d ready_d gated_clk_d]
+ seq_rtl
aseq_out [tx_on_d shunt_off_d guard_d bias_en_d lna_en_d pa_en_d ready_d gated_clk_d]
+ [tx_on shunt_off guard bias_en lna_en pa_en ready gated_clk] seq_out
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["sequencer_probe.vvp"] delay=300p
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* front-end model
nfrontend ant tx rx_out 0 tx_on shunt_off guard bias_en lna_en tx_state shunt_state guard_state rx_state frontend
+ vdd={vdd} tau_tx={tau_tx} tau_sh_off={tau_sh_off} tau_sh_on={tau_sh_on} tau_guard={tau_guard}
.model frontend shivra_model

* antenna behind the package, mixer load
rant board 0 50
xbond board ant bondwire
xmixer rx_out mixer

* PA: the +20 dBm EMF's envelope behind 50 ohm, ramping in 50 ns with pa_en
* The carrier is left out: the checks read only the envelope, and the step limit would alias it.
apa_ramp pa_level pa_envelope ramp
.model ramp slew(rise_slope=2e7 fall_slope=2e7)
bpa_level pa_level 0 v = v(pa_en) > {vdd/2} ? 1 : 0
bpa pa_emf 0 v = {pa_emf} * v(pa_envelope)
rpa pa_emf tx 50
cpa tx 0 1p

* a step limit that no bridge delay is a whole multiple of, as in the sequence bench
.tran 20p {stop} 0 0.49903n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata sequencer.txt v(vdd) v(clk) v(rst_n) v(en) v(tx_req) v(tx_on) v(shunt_off) v(guard) v(bias_en) v(lna_en)
+ v(pa_en) v(ready) v(gated_clk) v(tx_state) v(shunt_state) v(guard_state) v(rx_state) v(pa_envelope)
.endc
