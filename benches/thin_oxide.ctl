* largest voltage across a thin-oxide device over the run, body included: for each device
* the highest terminal less the lowest. Devices whose every terminal is a VDD-domain node
* span at most VDD and are left out. Needs the variable ana, and thin_oxide_save.ctl
* before the tran

* VSS is node 0 in every deck
let to_zero = 0 * v(vdd)

* replica XRN XRP XRB, common-gate XCGN XCGP
let to_hi = v({$ana}.xcore.vgn)
let to_lo = v({$ana}.xcore.vgn)
let to_hi = (to_hi + v({$ana}.xcore.arep) + abs(to_hi - v({$ana}.xcore.arep))) / 2
let to_lo = (to_lo + v({$ana}.xcore.arep) - abs(to_lo - v({$ana}.xcore.arep))) / 2
let to_hi = (to_hi + to_zero + abs(to_hi - to_zero)) / 2
let to_lo = (to_lo + to_zero - abs(to_lo - to_zero)) / 2
let to_xrn = to_hi - to_lo
let to_xrp = abs(v({$ana}.xcore.vgp) - v({$ana}.xcore.arep))
let to_xrb = abs(v({$ana}.xcore.vgp))
let to_hi = v({$ana}.xcore.cn)
let to_lo = v({$ana}.xcore.cn)
let to_hi = (to_hi + v({$ana}.xcore.vgn) + abs(to_hi - v({$ana}.xcore.vgn))) / 2
let to_lo = (to_lo + v({$ana}.xcore.vgn) - abs(to_lo - v({$ana}.xcore.vgn))) / 2
let to_hi = (to_hi + v({$ana}.a) + abs(to_hi - v({$ana}.a))) / 2
let to_lo = (to_lo + v({$ana}.a) - abs(to_lo - v({$ana}.a))) / 2
let to_hi = (to_hi + to_zero + abs(to_hi - to_zero)) / 2
let to_lo = (to_lo + to_zero - abs(to_lo - to_zero)) / 2
let to_xcgn = to_hi - to_lo
let to_hi = v({$ana}.xcore.bd)
let to_lo = v({$ana}.xcore.bd)
let to_hi = (to_hi + v({$ana}.xcore.vgp) + abs(to_hi - v({$ana}.xcore.vgp))) / 2
let to_lo = (to_lo + v({$ana}.xcore.vgp) - abs(to_lo - v({$ana}.xcore.vgp))) / 2
let to_hi = (to_hi + v({$ana}.a) + abs(to_hi - v({$ana}.a))) / 2
let to_lo = (to_lo + v({$ana}.a) - abs(to_lo - v({$ana}.a))) / 2
let to_xcgp = to_hi - to_lo

* input pair XM1 XM2 and sourcing copy XM5
let to_hi = v({$ana}.xgm.d1)
let to_lo = v({$ana}.xgm.d1)
let to_hi = (to_hi + v({$ana}.vip) + abs(to_hi - v({$ana}.vip))) / 2
let to_lo = (to_lo + v({$ana}.vip) - abs(to_lo - v({$ana}.vip))) / 2
let to_hi = (to_hi + v({$ana}.xgm.tail) + abs(to_hi - v({$ana}.xgm.tail))) / 2
let to_lo = (to_lo + v({$ana}.xgm.tail) - abs(to_lo - v({$ana}.xgm.tail))) / 2
let to_hi = (to_hi + to_zero + abs(to_hi - to_zero)) / 2
let to_lo = (to_lo + to_zero - abs(to_lo - to_zero)) / 2
let to_xm1 = to_hi - to_lo
let to_hi = v({$ana}.xgm.d2)
let to_lo = v({$ana}.xgm.d2)
let to_hi = (to_hi + v({$ana}.vin) + abs(to_hi - v({$ana}.vin))) / 2
let to_lo = (to_lo + v({$ana}.vin) - abs(to_lo - v({$ana}.vin))) / 2
let to_hi = (to_hi + v({$ana}.xgm.tail) + abs(to_hi - v({$ana}.xgm.tail))) / 2
let to_lo = (to_lo + v({$ana}.xgm.tail) - abs(to_lo - v({$ana}.xgm.tail))) / 2
let to_hi = (to_hi + to_zero + abs(to_hi - to_zero)) / 2
let to_lo = (to_lo + to_zero - abs(to_lo - to_zero)) / 2
let to_xm2 = to_hi - to_lo
let to_hi = v({$ana}.a)
let to_lo = v({$ana}.a)
let to_hi = (to_hi + v({$ana}.xgm.d2) + abs(to_hi - v({$ana}.xgm.d2))) / 2
let to_lo = (to_lo + v({$ana}.xgm.d2) - abs(to_lo - v({$ana}.xgm.d2))) / 2
let to_hi = (to_hi + v(vdd) + abs(to_hi - v(vdd))) / 2
let to_lo = (to_lo + v(vdd) - abs(to_lo - v(vdd))) / 2
let to_xm5 = to_hi - to_lo

* bias XNP under its 5 V cascode, and XCN of the cascode-gate stack
let to_hi = (v({$ana}.xbias.np1) + v({$ana}.xbias.nq) + abs(v({$ana}.xbias.np1) - v({$ana}.xbias.nq))) / 2
let to_lo = (v({$ana}.xbias.np1) + v({$ana}.xbias.nq) - abs(v({$ana}.xbias.np1) - v({$ana}.xbias.nq))) / 2
let to_hi = (to_hi + to_zero + abs(to_hi - to_zero)) / 2
let to_lo = (to_lo + to_zero - abs(to_lo - to_zero)) / 2
let to_xnp = to_hi - to_lo

let to_hi = (v({$ana}.xbias.cg) + to_zero + abs(v({$ana}.xbias.cg) - to_zero)) / 2
let to_lo = (v({$ana}.xbias.cr) + to_zero - abs(v({$ana}.xbias.cr) - to_zero)) / 2
let to_xcn = to_hi - to_lo

* largest, and one figure a device
let to_all = to_xrn
let to_all = (to_all + to_xrp + abs(to_all - to_xrp)) / 2
let to_all = (to_all + to_xrb + abs(to_all - to_xrb)) / 2
let to_all = (to_all + to_xcgn + abs(to_all - to_xcgn)) / 2
let to_all = (to_all + to_xcgp + abs(to_all - to_xcgp)) / 2
let to_all = (to_all + to_xm1 + abs(to_all - to_xm1)) / 2
let to_all = (to_all + to_xm2 + abs(to_all - to_xm2)) / 2
let to_all = (to_all + to_xm5 + abs(to_all - to_xm5)) / 2
let to_all = (to_all + to_xnp + abs(to_all - to_xnp)) / 2
let to_all = (to_all + to_xcn + abs(to_all - to_xcn)) / 2
meas tran thin_oxide_max_v max to_all
meas tran thin_xrn_v max to_xrn
meas tran thin_xrp_v max to_xrp
meas tran thin_xrb_v max to_xrb
meas tran thin_xcgn_v max to_xcgn
meas tran thin_xcgp_v max to_xcgp
meas tran thin_xm1_v max to_xm1
meas tran thin_xm2_v max to_xm2
meas tran thin_xm5_v max to_xm5
meas tran thin_xnp_v max to_xnp
meas tran thin_xcn_v max to_xcn
