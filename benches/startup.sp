startup: bias start with BIAS_EN high while both rails rise, then asleep and woken by BIAS_EN, then restarts
.include $ROOT/benches/analog_blocks.inc

* rails rise together in 1 us with BIAS_EN following VDD, BIAS_EN low from 4 us to 6 us,
* then low for 50 ns, 200 ns and 1 us, as when EN returns during a sleep entry,
* from one clock after BIAS_EN falls to the end of the wind-down
VDD VDD 0 PWL(0 0 1u {vdd})
VDDH VDDH 0 PWL(0 0 1u {vddh})
VEN BIAS_EN 0 PWL(0 0 1u {vdd} 4u {vdd} 4.002u 0 6u 0 6.002u {vdd}
+ 8u {vdd} 8.002u 0 8.05u 0 8.052u {vdd} 9.55u {vdd} 9.552u 0 9.75u 0 9.752u {vdd}
+ 11.25u {vdd} 11.252u 0 12.25u 0 12.252u {vdd})
VCL CLAMP 0 0
BREF VREF 0 V=V(VDDH)/2
RL OUT VREF {rload}
CL OUT VREF {cload}
VAW AGM ACORE 0

* DAC at its common mode, powered from VDD
BDACP DP 0 V=V(VDD)/2
BDACN DN 0 V=V(VDD)/2
RDACP DP INP 500
RDACN DN INN 500

* one more unit of each mirror as a current probe
XSN SN VBN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
VSN SN 0 0.5
XSP SP VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
VSP VDDH SP 1.5

* trapezoidal integration rings from step to step in the probe currents
.option method=gear

.control
set num_threads=1
save v(vdd) v(vddh) v(bias_en) v(vcasn) i(vsn) i(vsp)
tran 2n 13.75u 0 5n
let unit = -i(vsn)
let unit_h = -i(vsp)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.txt v(vdd) v(vddh) v(bias_en) v(vcasn) unit unit_h
.endc
.end
