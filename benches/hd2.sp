hd2: 2 MHz Gaussian burst at 2 Vpp on OUT, analog top enabled
.param amp=0.2 burst_delay=2u
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/hd2.inc
.end
