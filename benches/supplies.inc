* rails, the element's reference and the element itself
.include $ROOT/benches/rails.inc
RL OUT VREF {rload}
CL OUT VREF {cload}
