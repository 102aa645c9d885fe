* terminals for thin_oxide.ctl, before each tran; ana is the path of the analog top
* (xdut, or xdut.xana under the whole driver), and thin_vdd its VDD net where that is not vdd
if $?thin_vdd = 0
  set thin_vdd = vdd
end
save v({$thin_vdd}) v({$ana}.a) v({$ana}.vip) v({$ana}.vin)
save v({$ana}.xcore.vgn) v({$ana}.xcore.vgp) v({$ana}.xcore.arep) v({$ana}.xcore.cn) v({$ana}.xcore.bd)
save v({$ana}.xgm.d1) v({$ana}.xgm.d2) v({$ana}.xgm.tail)
save v({$ana}.xbias.np1) v({$ana}.xbias.nq) v({$ana}.xbias.cg) v({$ana}.xbias.cr)
