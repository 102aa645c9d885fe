bandwidth: closed-loop response to a 0.2 Vpp sine stepped in frequency, 2 Vpp on OUT
.param amp=0.2
.include $ROOT/benches/bandwidth.inc
.end
