* ----------------------------------------------------------------------------
* analog_pins.inc    Analog section with supplies and control cells
* ----------------------------------------------------------------------------

* Expects the parameters gain_code and t_enable, and a source rst_source for
* the ramp reset. The control signals come through kit cells, as they do from
* the sequencer.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference current, with its source impedance
iref 0 iref 100n
rref iref 0 1g
cref iref 0 1p

* enable and ramp reset, 2 ns edges through 1 kohm
ven  en_source  0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
ren  en_source  en_pin  1k
rrst rst_source rst_pin 1k
xaen  aen      en_pin  vddd 0 sg13g2_buf_1
xaenb aenb     aen     vddd 0 sg13g2_inv_1
xrst  ramp_rst rst_pin vddd 0 sg13g2_buf_1

* gain code, static through 1 kohm
.param gain_bit0={floor(gain_code/1)  - 2*floor(gain_code/2)}
.param gain_bit1={floor(gain_code/2)  - 2*floor(gain_code/4)}
.param gain_bit2={floor(gain_code/4)  - 2*floor(gain_code/8)}
.param gain_bit3={floor(gain_code/8)  - 2*floor(gain_code/16)}
.param gain_bit4={floor(gain_code/16) - 2*floor(gain_code/32)}
vgain0 gain0_source 0 {vdd*gain_bit0}
vgain1 gain1_source 0 {vdd*gain_bit1}
vgain2 gain2_source 0 {vdd*gain_bit2}
vgain3 gain3_source 0 {vdd*gain_bit3}
vgain4 gain4_source 0 {vdd*gain_bit4}
rgain0 gain0_source gain0 1k
rgain1 gain1_source gain1 1k
rgain2 gain2_source gain2 1k
rgain3 gain3_source gain3 1k
rgain4 gain4_source gain4 1k

* analog section, trip loaded by the sequencer's input cell
xa vdda 0 aen aenb ramp_rst iref gain0 gain1 gain2 gain3 gain4 trip bertemp_analog
xtrip trip_logic trip vddd 0 sg13g2_buf_1

* die temperature, for the figures
btemp temp_c 0 v=temper
