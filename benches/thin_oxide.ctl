* largest voltage across a thin-oxide device over the run, body included: for each device
* the highest terminal less the lowest. Devices whose every terminal is a VDD-domain node
* are left out, and the figures say nothing of them: an edge can take such a node below
* VSS (the datasheet's Results name one). Needs the variables ana and thin_vdd, and
* thin_oxide_save.ctl before the tran, which sets thin_vdd to vdd unless the deck sets it
define to_hi(x, y) (x + y + abs(x - y)) / 2
define to_lo(x, y) (x + y - abs(x - y)) / 2

* VSS is node 0 in every deck
let to_vss = 0 * v({$thin_vdd})
let to_vgn = v({$ana}.xcore.vgn)
let to_vgp = v({$ana}.xcore.vgp)
let to_arep = v({$ana}.xcore.arep)
let to_a = v({$ana}.a)

* replica XRN XRP XRB, common-gate XCGN XCGP
let to_xrn = to_hi(to_hi(to_vgn, to_arep), to_vss) - to_lo(to_lo(to_vgn, to_arep), to_vss)
let to_xrp = abs(to_vgp - to_arep)
let to_xrb = abs(to_vgp)
let to_xcgn = to_hi(to_hi(v({$ana}.xcore.cn), to_vgn), to_hi(to_a, to_vss)) - to_lo(to_lo(v({$ana}.xcore.cn), to_vgn), to_lo(to_a, to_vss))
let to_xcgp = to_hi(to_hi(v({$ana}.xcore.bd), to_vgp), to_a) - to_lo(to_lo(v({$ana}.xcore.bd), to_vgp), to_a)

* input pair XM1 XM2 and sourcing copy XM5
let to_xm1 = to_hi(to_hi(v({$ana}.xgm.d1), v({$ana}.vip)), to_hi(v({$ana}.xgm.tail), to_vss)) - to_lo(to_lo(v({$ana}.xgm.d1), v({$ana}.vip)), to_lo(v({$ana}.xgm.tail), to_vss))
let to_xm2 = to_hi(to_hi(v({$ana}.xgm.d2), v({$ana}.vin)), to_hi(v({$ana}.xgm.tail), to_vss)) - to_lo(to_lo(v({$ana}.xgm.d2), v({$ana}.vin)), to_lo(v({$ana}.xgm.tail), to_vss))
let to_xm5 = to_hi(to_hi(to_a, v({$ana}.xgm.d2)), v({$thin_vdd})) - to_lo(to_lo(to_a, v({$ana}.xgm.d2)), v({$thin_vdd}))

* bias XNP under its 5 V cascode, and XCN of the cascode-gate stack
let to_xnp = to_hi(to_hi(v({$ana}.xbias.np1), v({$ana}.xbias.nq)), to_vss) - to_lo(to_lo(v({$ana}.xbias.np1), v({$ana}.xbias.nq)), to_vss)
let to_xcn = to_hi(v({$ana}.xbias.cg), to_vss) - to_lo(v({$ana}.xbias.cr), to_vss)

* largest, and one figure a device
let to_all = to_hi(to_hi(to_hi(to_xrn, to_xrp), to_hi(to_xrb, to_xcgn)), to_hi(to_hi(to_xcgp, to_xm1), to_hi(to_xm2, to_xm5)))
let to_all = to_hi(to_all, to_hi(to_xnp, to_xcn))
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
