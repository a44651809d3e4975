* bias_op: review case, operating point of the bias and the LNA in RX, then with lna_en low (TX)
.include ../../spice/cells.sp
.include ../../benches/static.sp
.include ../../benches/levels.sp
.param vdd=1.8 vddh=3.3
.param tx_level=0 guard_level=0 bias_level=1 lna_level=1
rant board 0 50
xpa tx pa_off

.control
set num_threads=1
op
let rx_im1_ma = 1e3 * i(l.xfe.ls)
let rx_vbias = v(xfe.vbias)
let rx_vcascode = v(xfe.vcascode)
let rx_vcasc_replica = v(xfe.vcasc)
let rx_m1_drain = v(xfe.xlna.middle)
let rx_replica_drain = v(xfe.xlna.replica_middle)
let rx_drain_offset_mv = 1e3 * (v(xfe.xlna.middle) - v(xfe.xlna.replica_middle))
let rx_cascode_supply_mv = 1e3 * (v(vdd) - v(xfe.vcascode))
let rx_pgate = v(xfe.xbias.pgate)
let rx_lna_step = v(xfe.xbias.lna_step)
let rx_lna_branch_ua = 1e6 * @r.xfe.xbias.xr_lb.rbody[i]
let rx_replica_branch_ua = 1e6 * @r.xfe.xbias.xr_cb.rbody[i]
let rx_replica_ua = 1e6 * @m.xfe.xlna.xm_r.msky130_fd_pr__nfet_01v8[id]
print rx_lna_branch_ua rx_replica_branch_ua rx_replica_ua
print rx_im1_ma rx_vbias rx_vcascode rx_vcasc_replica rx_m1_drain rx_replica_drain rx_drain_offset_mv
print rx_cascode_supply_mv rx_pgate rx_lna_step
* M1 against the reference current, 10 % either way
alter @i.xref.iset[dc] = 45u
op
let iref_45u_im1_ma = 1e3 * i(l.xfe.ls)
print iref_45u_im1_ma
alter @i.xref.iset[dc] = 55u
op
let iref_55u_im1_ma = 1e3 * i(l.xfe.ls)
print iref_55u_im1_ma
alter @i.xref.iset[dc] = 50u
alter vlna_en dc = 0
alter vtx_on dc = $&vdd
alter vguard dc = $&vdd
op
let tx_im1_ua = 1e6 * i(l.xfe.ls)
let tx_vcascode = v(xfe.vcascode)
let tx_m1_drain = v(xfe.xlna.middle)
let tx_lna_out = v(rx_out)
print tx_im1_ua tx_vcascode tx_m1_drain tx_lna_out
.endc
.end
