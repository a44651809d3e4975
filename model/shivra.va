// Shivra front-end model: both RF paths and the mode controls
`include "disciplines.vams"
`include "constants.vams"

module shivra_model(ant, tx, rx_out, vss, tx_on, shunt_off, guard, bias_en, lna_en, tx_state, shunt_state, guard_state,
                    rx_state);
  inout ant, tx, rx_out, vss;
  input tx_on, shunt_off, guard, bias_en, lna_en;
  output tx_state, shunt_state, guard_state, rx_state;
  electrical ant, tx, rx_out, vss, tx_on, shunt_off, guard, bias_en, lna_en, tx_state, shunt_state, guard_state, rx_state;

  // sd: between Cs and M_T; shunt: the RX-mode shunt's far side; nodeb: after L_RS; gate and src: M1
  electrical sd, shunt, rs_loss, nodeb, gate, src, ls_loss, ld_loss;
  electrical tx_lag, shunt_lag, guard_lag, bias_lag, lna_lag;

  // Defaults are the fit at tt. The time constants are the tt design values, each a 1 % settling time over
  // ln 100: M_T's gate 69 ns, the guard gates 12 ns, the bias 250 ns and the LNA 300 ns; the shunt turns off (gate and
  // bias) in 62 ns and on (gate and drained ends) in 88 ns.

  // controls
  (* type="instance" *) parameter real vdd = 1.8 from (0:inf);
  (* type="instance" *) parameter real threshold_width = 0.05 from (0:0.5);
  (* type="instance" *) parameter real tau_tx = 14.98n from (0:inf);
  (* type="instance" *) parameter real tau_sh_off = 13.46n from (0:inf);
  (* type="instance" *) parameter real tau_sh_on = 19.09n from (0:inf);
  (* type="instance" *) parameter real tau_guard = 2.606n from (0:inf);
  (* type="instance" *) parameter real tau_bias = 54.29n from (0:inf);
  (* type="instance" *) parameter real tau_lna = 65.14n from (0:inf);

  // lumped inductors, series loss at their Q at 2.44 GHz
  (* type="instance" *) parameter real l_rs = 7.5n from (0:inf);
  (* type="instance" *) parameter real q_rs = 5 from (0:inf);
  (* type="instance" *) parameter real l_s = 0.3n from (0:inf);
  (* type="instance" *) parameter real q_s = 10 from (0:inf);
  (* type="instance" *) parameter real l_d = 4n from (0:inf);
  (* type="instance" *) parameter real q_d = 10 from (0:inf);
  (* type="instance" *) parameter real f_q = 2.44G from (0:inf);

  // TX path: Cs, M_T on and off, its DC holder R_DS, Rapp compression of the channel
  (* type="instance" *) parameter real c_s = 15.86p from (0:inf);
  (* type="instance" *) parameter real r_on = 4.86 from (0:inf);
  (* type="instance" *) parameter real c_off = 0.577p from [0:inf);
  (* type="instance" *) parameter real r_ds = 20k from (0:inf);
  (* type="instance" *) parameter real v_sat = 0.706 from (0:inf);
  (* type="instance" *) parameter real rapp = 2 from [1:inf);

  // RX-mode shunt at sd: on resistance in series with its capacitors, open in TX; R_SD holds its DC
  (* type="instance" *) parameter real r_sh = 6.57 from (0:inf);
  (* type="instance" *) parameter real c_sh = 2.45p from (0:inf);
  (* type="instance" *) parameter real r_sd = 6.3k from (0:inf);

  // antenna node: wells, R_D and wiring
  (* type="instance" *) parameter real c_ant = 0.481p from [0:inf);
  (* type="instance" *) parameter real r_d = 10k from (0:inf);

  // guard: C_RS across L_RS through M_RS, M_RP at node B
  (* type="instance" *) parameter real c_rs = 0.496p from [0:inf);
  (* type="instance" *) parameter real r_rp = 13.8 from (0:inf);
  (* type="instance" *) parameter real c_b = 0.344p from [0:inf);

  // LNA: Cc, M1 with its gate bias resistor, load R_L and C_out with L_D
  (* type="instance" *) parameter real c_c = 1.985p from (0:inf);
  (* type="instance" *) parameter real r_bias = 10k from (0:inf);
  (* type="instance" *) parameter real c_gs = 0.554p from (0:inf);
  (* type="instance" *) parameter real gm = 77.8m from [0:inf);
  (* type="instance" *) parameter real gamma = 1.55 from [0:inf);
  (* type="instance" *) parameter real r_l = 144 from (0:inf);
  (* type="instance" *) parameter real c_out = 0.791p from [0:inf);

  real target_tx, target_sh, target_guard, target_bias, target_lna;
  real tau_sh;
  real s_tx, s_sh, s_guard, s_rx;
  real v_ch, i_ch;
  real r_rs, r_s, r_dl;

  analog begin
    r_rs = `M_TWO_PI * f_q * l_rs / q_rs;
    r_s = `M_TWO_PI * f_q * l_s / q_s;
    r_dl = `M_TWO_PI * f_q * l_d / q_d;

    // logic threshold at vdd/2, then a first-order lag
    target_tx = 0.5 * (1 + tanh((V(tx_on, vss) - 0.5 * vdd) / (threshold_width * vdd)));
    target_sh = 0.5 * (1 + tanh((V(shunt_off, vss) - 0.5 * vdd) / (threshold_width * vdd)));
    target_guard = 0.5 * (1 + tanh((V(guard, vss) - 0.5 * vdd) / (threshold_width * vdd)));
    target_bias = 0.5 * (1 + tanh((V(bias_en, vss) - 0.5 * vdd) / (threshold_width * vdd)));
    target_lna = 0.5 * (1 + tanh((V(lna_en, vss) - 0.5 * vdd) / (threshold_width * vdd)));
    I(tx_lag, vss) <+ V(tx_lag, vss) - target_tx + ddt(tau_tx * V(tx_lag, vss));
    // the shunt's lag takes tau_sh_off towards off (state 1) and tau_sh_on towards on, blended over 10 mV of the
    // difference; the charge term keeps a fixed time constant, so that a change of direction moves no charge
    tau_sh = tau_sh_on + (tau_sh_off - tau_sh_on) * 0.5 * (1 + tanh((target_sh - V(shunt_lag, vss)) / 0.01));
    I(shunt_lag, vss) <+ (V(shunt_lag, vss) - target_sh) * tau_sh_on / tau_sh + ddt(tau_sh_on * V(shunt_lag, vss));
    I(guard_lag, vss) <+ V(guard_lag, vss) - target_guard + ddt(tau_guard * V(guard_lag, vss));
    I(bias_lag, vss) <+ V(bias_lag, vss) - target_bias + ddt(tau_bias * V(bias_lag, vss));
    I(lna_lag, vss) <+ V(lna_lag, vss) - target_lna + ddt(tau_lna * V(lna_lag, vss));

    // the RF paths blend between the modes by these states, which the monitors show
    s_tx = V(tx_lag, vss);
    s_sh = V(shunt_lag, vss);
    s_guard = V(guard_lag, vss);
    s_rx = V(bias_lag, vss) * V(lna_lag, vss);
    V(tx_state, vss) <+ s_tx;
    V(shunt_state, vss) <+ s_sh;
    V(guard_state, vss) <+ s_guard;
    V(rx_state, vss) <+ s_rx;

    // TX path. M_T's channel current saturates at v_sat / r_on, with a knee as sharp as rapp (Rapp's law),
    // which sets the TX compression.
    I(tx, sd) <+ ddt(c_s * V(tx, sd));
    v_ch = V(sd, ant);
    i_ch = v_ch / r_on / pow(1 + pow(abs(v_ch) / v_sat, 2 * rapp), 0.5 / rapp);
    I(sd, ant) <+ s_tx * i_ch;
    I(sd, ant) <+ white_noise(4 * `P_K * $temperature * s_tx / r_on, "channel");
    I(sd, ant) <+ ddt(c_off * V(sd, ant));
    I(sd, ant) <+ V(sd, ant) / r_ds + white_noise(4 * `P_K * $temperature / r_ds, "r_ds");
    I(sd, shunt) <+ (1 - s_sh) * V(sd, shunt) / r_sh + white_noise(4 * `P_K * $temperature * (1 - s_sh) / r_sh, "shunt");
    I(shunt, vss) <+ ddt(c_sh * V(shunt, vss));
    I(shunt, vss) <+ V(shunt, vss) / r_sd + white_noise(4 * `P_K * $temperature / r_sd, "r_sd");

    // antenna node
    I(ant, vss) <+ ddt(c_ant * V(ant, vss));
    I(ant, vss) <+ V(ant, vss) / r_d + white_noise(4 * `P_K * $temperature / r_d, "r_d");

    // L_RS, and the guard's tank and shunt
    I(ant, rs_loss) <+ V(ant, rs_loss) / r_rs + white_noise(4 * `P_K * $temperature / r_rs, "l_rs");
    V(rs_loss, nodeb) <+ l_rs * ddt(I(rs_loss, nodeb));
    I(ant, nodeb) <+ ddt(s_guard * c_rs * V(ant, nodeb));
    I(nodeb, vss) <+ s_guard * V(nodeb, vss) / r_rp + white_noise(4 * `P_K * $temperature * s_guard / r_rp, "m_rp");
    I(nodeb, vss) <+ ddt(c_b * V(nodeb, vss));

    // LNA input, inductively degenerated
    I(nodeb, gate) <+ ddt(c_c * V(nodeb, gate));
    I(gate, vss) <+ V(gate, vss) / r_bias + white_noise(4 * `P_K * $temperature / r_bias, "r_bias");
    I(gate, src) <+ ddt(c_gs * V(gate, src));
    V(src, ls_loss) <+ l_s * ddt(I(src, ls_loss));
    I(ls_loss, vss) <+ V(ls_loss, vss) / r_s + white_noise(4 * `P_K * $temperature / r_s, "l_s");

    // M1 through its cascode into the load, with channel noise
    I(rx_out, src) <+ s_rx * gm * V(gate, src);
    I(rx_out, src) <+ white_noise(4 * `P_K * $temperature * gamma * s_rx * gm, "m1");
    I(rx_out, vss) <+ V(rx_out, vss) / r_l + white_noise(4 * `P_K * $temperature / r_l, "r_l");
    I(rx_out, vss) <+ ddt(c_out * V(rx_out, vss));
    V(rx_out, ld_loss) <+ l_d * ddt(I(rx_out, ld_loss));
    I(ld_loss, vss) <+ V(ld_loss, vss) / r_dl + white_noise(4 * `P_K * $temperature / r_dl, "l_d");
  end
endmodule
