model sweep: 2 Vpp closed-loop sweep of the Verilog-A model
.param vdd=@VDD@ vddh=@VDDH@ rload=@RLOAD@ cload=@CLOAD@ amp=0.2
@DRIVER@
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
.include $ROOT/benches/sweep.inc
.end
