Bertemp conversion power
* ----------------------------------------------------------------------------
* power.sp    Supply power while counting, sequencer on kit cells
* ----------------------------------------------------------------------------

.include circuits/bertemp_analog.sp
.include build/synth/bertemp_seq_gates.sp

* supplies, ramped from zero
* The operating point of the kit-cell sequencer with its flip-flops in unknown
* states did not converge, so the run powers up from 0 V instead.
vdda vdda 0 pwl(0 0 0.2u {vdd})
vddd vddd 0 pwl(0 0 0.2u {vdd})

* reference current, with its source impedance
iref 0 iref 100n
rref iref 0 1g
cref iref 0 1p

* clock, 8 MHz with 2 ns edges
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclk clk_source clk 500

* control pins
ven    en_source    0 pwl(0 0 0.5u 0 0.502u {vdd})
vstart start_source 0 pwl(0 0 1.5u 0 1.502u {vdd})
ren    en_source    en    1k
rstart start_source start 1k

* static pins: gain code 15, offset 0
vhigh high_source 0 {vdd}
rg0 high_source gain0 1k
rg1 high_source gain1 1k
rg2 high_source gain2 1k
rg3 high_source gain3 1k
rg4 0 gain4 1k
roffset offset_pin 0 1k

* clock root and sequencer, synthesised on kit cells
xclk_root clk_core clk vddd 0 sg13g2_buf_4
xseq clk_core en start trip_logic
+ offset_pin offset_pin offset_pin offset_pin offset_pin
+ offset_pin offset_pin offset_pin offset_pin offset_pin
+ aen_q ramp_rst_q done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ vddd 0 bertemp_seq

* output drivers and trip input, as in the macro
xout_aen  aen        aen_q      vddd 0 sg13g2_buf_1
xout_aenb aenb       aen        vddd 0 sg13g2_inv_1
xout_rst  ramp_rst   ramp_rst_q vddd 0 sg13g2_buf_1
xin_trip  trip_logic trip       vddd 0 sg13g2_buf_1

* analog section
xa vdda 0 aen aenb ramp_rst iref gain0 gain1 gain2 gain3 gain4 trip bertemp_analog

.control
set num_threads=1
save vdda#branch vddd#branch ramp_rst vdda vddd
tran 20n 32u
meas tran t_release when v(ramp_rst)=0.5 fall=1
let t_from = t_release + 1u
let t_to = t_from + 64 * 125n
meas tran i_analog avg vdda#branch from=$&t_from to=$&t_to
meas tran i_digital avg vddd#branch from=$&t_from to=$&t_to
let last = length(time) - 1
let analog_uw = -i_analog * v(vdda)[last] * 1e6
let digital_uw = -i_digital * v(vddd)[last] * 1e6
let power_uw = analog_uw + digital_uw
echo "analog_uw = $&analog_uw"
echo "digital_uw = $&digital_uw"
echo "power_uw = $&power_uw"
.endc
.end
