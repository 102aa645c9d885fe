element_hd2: 2 MHz Gaussian burst at 2 Vpp on OUT into a piezo element, analog top enabled
.param amp=0.2 burst_delay=2u
.include $ROOT/benches/rails.inc
.include $ROOT/benches/element.inc
.include $ROOT/benches/hd2.inc
.end
