* enabled and out of reset, static clock, no search
Ven en_src 0 dc {vdd}
Ren en_src en 1k
Vclk clk_src 0 dc 0
Rclk clk_src clk 100
Vrst rst_src 0 dc {vdd}
Rrst rst_src rst_n 1k
Vstart start_src 0 dc 0
Rstart start_src start 1k
Cpins2 clk 0 5f
