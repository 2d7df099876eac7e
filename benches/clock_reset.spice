* Bench clock and reset
* CLK at 1/tclk and RST_N released at trel, both with 200 ps edges through
* 50 Ohm. The deck sets tclk and trel. Every net is the bench's own: clk and
* rst_n.
VCLK clk_src 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 {trel} 0 {trel+200p} {vdd})
RRST rst_src rst_n 50
