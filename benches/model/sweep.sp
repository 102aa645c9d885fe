model sweep: 2 Vpp closed-loop sweep of the Verilog-A model
.control
pre_osdi @OSDI@
.endc
.param vdd=@VDD@ vddh=@VDDH@ rload=@RLOAD@ cload=@CLOAD@ amp=0.2
.include @CARD@
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/dac.inc
NDUT INP INN VREF OUT sievra_model
.include $ROOT/benches/sweep.inc
.end
