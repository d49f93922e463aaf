* ----------------------------------------------------------------------------
* macro_pins.inc    Macro with supplies, clock and pin drive
* ----------------------------------------------------------------------------

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference current, with its source impedance
iref 0 iref 100n
rref iref 0 1g
cref iref 0 1p

* The clock comes from the deck, which includes benches/clock_logic.inc.

* control pins
ven    en_source    0 pwl(0 0 0.5u 0 0.502u {vdd})
vstart start_source 0 pwl(0 0 1.5u 0 1.502u {vdd})
ren    en_source    en    1k
rstart start_source start 1k

* gain code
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

* offset word, two's complement
.param offset_word={offset_code - 1024*floor(offset_code/1024)}
.param offset_bit0={floor(offset_word/1)   - 2*floor(offset_word/2)}
.param offset_bit1={floor(offset_word/2)   - 2*floor(offset_word/4)}
.param offset_bit2={floor(offset_word/4)   - 2*floor(offset_word/8)}
.param offset_bit3={floor(offset_word/8)   - 2*floor(offset_word/16)}
.param offset_bit4={floor(offset_word/16)  - 2*floor(offset_word/32)}
.param offset_bit5={floor(offset_word/32)  - 2*floor(offset_word/64)}
.param offset_bit6={floor(offset_word/64)  - 2*floor(offset_word/128)}
.param offset_bit7={floor(offset_word/128) - 2*floor(offset_word/256)}
.param offset_bit8={floor(offset_word/256) - 2*floor(offset_word/512)}
.param offset_bit9={floor(offset_word/512) - 2*floor(offset_word/1024)}
voff0 offset0_source 0 {vdd*offset_bit0}
voff1 offset1_source 0 {vdd*offset_bit1}
voff2 offset2_source 0 {vdd*offset_bit2}
voff3 offset3_source 0 {vdd*offset_bit3}
voff4 offset4_source 0 {vdd*offset_bit4}
voff5 offset5_source 0 {vdd*offset_bit5}
voff6 offset6_source 0 {vdd*offset_bit6}
voff7 offset7_source 0 {vdd*offset_bit7}
voff8 offset8_source 0 {vdd*offset_bit8}
voff9 offset9_source 0 {vdd*offset_bit9}
roff0 offset0_source offset0 1k
roff1 offset1_source offset1 1k
roff2 offset2_source offset2 1k
roff3 offset3_source offset3 1k
roff4 offset4_source offset4 1k
roff5 offset5_source offset5 1k
roff6 offset6_source offset6 1k
roff7 offset7_source offset7 1k
roff8 offset8_source offset8 1k
roff9 offset9_source offset9 1k

* macro
xdut vdda vddd 0 en start clk iref gain0 gain1 gain2 gain3 gain4
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 offset8 offset9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done bertemp

* output loads, one cell input each
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f
ccode7 code7 0 5f
ccode8 code8 0 5f
ccode9 code9 0 5f
cdone  done  0 5f

* die temperature, for the figures
btemp temp_c 0 v=temper
