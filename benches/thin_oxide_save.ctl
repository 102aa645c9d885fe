* thin-oxide probe, part 1 of 2: keeps the terminals of every thin-oxide device whose
* terminals can leave the 1.8 V rail's range. Set the variable ana to the path of the
* analog top (xdut, or xdut.xana under the whole driver) and include this before each tran;
* benches/thin_oxide.ctl, after the tran, prints thin_oxide_max_v.
save v(vdd) v({$ana}.a) v({$ana}.vip) v({$ana}.vin)
save v({$ana}.xcore.vgn) v({$ana}.xcore.vgp) v({$ana}.xcore.arep) v({$ana}.xcore.cn) v({$ana}.xcore.bd)
save v({$ana}.xgm.d1) v({$ana}.xgm.d2) v({$ana}.xgm.tail) v({$ana}.xgm.g6) v({$ana}.xgm.d8)
save v({$ana}.xbias.np1) v({$ana}.xbias.nq) v({$ana}.xbias.cg) v({$ana}.xbias.cr)
