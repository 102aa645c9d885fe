por: the power-on reset alone, one copy for each order and speed of the rails
.include $ROOT/circuits/sievra_por.sp

* power-up: both rails together, VDD first, VDDH first, in 1 us and in 100 us
VD0 VDD0 0 PWL(0 0 1u {vdd})
VH0 VDDH0 0 PWL(0 0 1u {vddh})
VD1 VDD1 0 PWL(0 0 1u {vdd})
VH1 VDDH1 0 PWL(0 0 5u 0 6u {vddh})
VD2 VDD2 0 PWL(0 0 5u 0 6u {vdd})
VH2 VDDH2 0 PWL(0 0 1u {vddh})
VD3 VDD3 0 PWL(0 0 100u {vdd})
VH3 VDDH3 0 PWL(0 0 100u {vddh})
VD4 VDD4 0 PWL(0 0 100u {vdd})
VH4 VDDH4 0 PWL(0 0 100u 0 200u {vddh})
VD5 VDD5 0 PWL(0 0 100u 0 200u {vdd})
VH5 VDDH5 0 PWL(0 0 100u {vddh})

* power-down: one rail falls over 2 ms, slow enough for the reference to follow
VD6 VDD6 0 PWL(0 0 1u {vdd} 50u {vdd} 2.05m 0)
VH6 VDDH6 0 {vddh}
VD7 VDD7 0 {vdd}
VH7 VDDH7 0 PWL(0 0 1u {vddh} 50u {vddh} 2.05m 0)

XP0 VDD0 VDDH0 0 POR_N0 sievra_por
XP1 VDD1 VDDH1 0 POR_N1 sievra_por
XP2 VDD2 VDDH2 0 POR_N2 sievra_por
XP3 VDD3 VDDH3 0 POR_N3 sievra_por
XP4 VDD4 VDDH4 0 POR_N4 sievra_por
XP5 VDD5 VDDH5 0 POR_N5 sievra_por
XP6 VDD6 VDDH6 0 POR_N6 sievra_por
XP7 VDD7 VDDH7 0 POR_N7 sievra_por

* the sequencer's reset input as load
CL0 POR_N0 0 5f
CL1 POR_N1 0 5f
CL2 POR_N2 0 5f
CL3 POR_N3 0 5f
CL4 POR_N4 0 5f
CL5 POR_N5 0 5f
CL6 POR_N6 0 5f
CL7 POR_N7 0 5f

.control
set num_threads=1
save v(vdd0) v(vddh0) v(por_n0) v(vdd1) v(vddh1) v(por_n1) v(vdd2) v(vddh2) v(por_n2)
+ v(vdd3) v(vddh3) v(por_n3) v(vdd4) v(vddh4) v(por_n4) v(vdd5) v(vddh5) v(por_n5)
+ v(vdd6) v(vddh6) v(por_n6) v(vdd7) v(vddh7) v(por_n7) i(vd0) i(vh0)
tran 20n 2.1m 0 200n

* static current after both rails of copy 0 have settled
meas tran i_vdd avg i(vd0) from=1.5m to=2m
meas tran i_vddh avg i(vh0) from=1.5m to=2m
let iq_ua = -(i_vdd + i_vddh)*1e6
echo "iq_ua = $&iq_ua"

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata por.txt v(vdd0) v(vddh0) v(por_n0) v(vdd1) v(vddh1) v(por_n1) v(vdd2) v(vddh2) v(por_n2)
+ v(vdd3) v(vddh3) v(por_n3) v(vdd4) v(vddh4) v(por_n4) v(vdd5) v(vddh5) v(por_n5)
+ v(vdd6) v(vddh6) v(por_n6) v(vdd7) v(vddh7) v(por_n7)
.endc
.end
