* rails and the element's reference
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VREF VREF 0 {vddh/2}
