* 20 MHz bench clock, 2 ns edges through 50 ohm
VCLK CLKS 0 PULSE(0 {vdd} 0 2n 2n 23n 50n)
RCLK CLKS CLK 50
