* rails, the element's reference and the element itself
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VREF VREF 0 {vddh/2}
RL OUT VREF {rload}
CL OUT VREF {cload}
