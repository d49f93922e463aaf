* ----------------------------------------------------------------------------
* bertemp.sp    Temperature sensor macro with its sequencer
* ----------------------------------------------------------------------------

* The sequencer runs in d_cosim (model bertemp_seq, defined by the deck).
* Every signal crossing between it and the analog side passes a kit standard
* cell, so no block sees a bridge directly. The clock reaches no analog block
* and enters as a logic signal: a kit cell switching at 8 MHz would cut the
* time step at every edge and make one conversion five times slower.

.subckt bertemp vdda vddd vss en start clk iref
+ gain0 gain1 gain2 gain3 gain4
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 offset8 offset9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done

* input buffers
xin_en    en_b      en      vddd vss sg13g2_buf_1
xin_start start_b   start   vddd vss sg13g2_buf_1
xin_trip  trip_b    trip    vddd vss sg13g2_buf_1
xin_off0  offset0_b offset0 vddd vss sg13g2_buf_1
xin_off1  offset1_b offset1 vddd vss sg13g2_buf_1
xin_off2  offset2_b offset2 vddd vss sg13g2_buf_1
xin_off3  offset3_b offset3 vddd vss sg13g2_buf_1
xin_off4  offset4_b offset4 vddd vss sg13g2_buf_1
xin_off5  offset5_b offset5 vddd vss sg13g2_buf_1
xin_off6  offset6_b offset6 vddd vss sg13g2_buf_1
xin_off7  offset7_b offset7 vddd vss sg13g2_buf_1
xin_off8  offset8_b offset8 vddd vss sg13g2_buf_1
xin_off9  offset9_b offset9 vddd vss sg13g2_buf_1

* sequencer
* d_cosim maps a bracketed list onto the packed vector most significant bit first.
ain [offset9_b offset8_b offset7_b offset6_b offset5_b offset4_b offset3_b
+    offset2_b offset1_b offset0_b trip_b start_b en_b]
+   [offset9_d offset8_d offset7_d offset6_d offset5_d offset4_d offset3_d
+    offset2_d offset1_d offset0_d trip_d start_d en_d] to_logic
aseq [offset9_d offset8_d offset7_d offset6_d offset5_d offset4_d offset3_d
+     offset2_d offset1_d offset0_d trip_d start_d en_d clk]
+    [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d
+     code0_d done_d ramp_rst_d aen_d] bertemp_seq
aout [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d
+     code0_d done_d ramp_rst_d aen_d]
+    [code9_s code8_s code7_s code6_s code5_s code4_s code3_s code2_s code1_s
+     code0_s done_s ramp_rst_s aen_s] to_analog

* The bridges stand for wiring only, so they get no delay of their own: the
* cells on either side set the edges.
.model to_logic  adc_bridge in_low=0.45 in_high=0.55 rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* output drivers
xout_aen  aen       aen_s      vddd vss sg13g2_buf_1
xout_aenb aenb      aen        vddd vss sg13g2_inv_1
xout_rst  ramp_rst  ramp_rst_s vddd vss sg13g2_buf_1
xout_done done      done_s     vddd vss sg13g2_buf_1
xout_c0   code0     code0_s    vddd vss sg13g2_buf_1
xout_c1   code1     code1_s    vddd vss sg13g2_buf_1
xout_c2   code2     code2_s    vddd vss sg13g2_buf_1
xout_c3   code3     code3_s    vddd vss sg13g2_buf_1
xout_c4   code4     code4_s    vddd vss sg13g2_buf_1
xout_c5   code5     code5_s    vddd vss sg13g2_buf_1
xout_c6   code6     code6_s    vddd vss sg13g2_buf_1
xout_c7   code7     code7_s    vddd vss sg13g2_buf_1
xout_c8   code8     code8_s    vddd vss sg13g2_buf_1
xout_c9   code9     code9_s    vddd vss sg13g2_buf_1

* analog section
xanalog vdda vss aen aenb ramp_rst iref gain0 gain1 gain2 gain3 gain4 trip bertemp_analog

.ends bertemp
