* ----------------------------------------------------------------------------
* clock_pin.inc    8 MHz clock through its source impedance
* ----------------------------------------------------------------------------

* 2 ns edges through 500 ohm into the clock pin, loaded as one kit cell
* input. The bridge stands for the wire into the sequencer.
vclk   clk_source 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclk   clk_source clk_pin 500
cclk   clk_pin 0 5f
aclkin [clk_pin] [clk] clock_pin_bridge
.model clock_pin_bridge adc_bridge in_low=0.45 in_high=0.55 rise_delay=1e-12 fall_delay=1e-12
