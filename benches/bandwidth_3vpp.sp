bandwidth_3vpp: closed-loop response to a 0.3 Vpp sine stepped in frequency, 3 Vpp on OUT
.param amp=0.3
.include $ROOT/benches/bandwidth.inc
.end
