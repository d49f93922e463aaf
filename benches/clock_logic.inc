* ----------------------------------------------------------------------------
* clock_logic.inc    8 MHz clock as a logic signal
* ----------------------------------------------------------------------------

* The whole-chain benches of CI take this clock: an analog clock with its
* source impedance makes a conversion six times slower. bertemp.clock_check
* compares the two.
aclk 0 clk clock_8mhz
.model clock_8mhz d_osc cntl_array=[-1 1] freq_array=[8e6 8e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12
