rstring testbench
* ------------------------------------------------------------------
* rstring.sp   tap voltages and R2/R1 ratio
* ------------------------------------------------------------------
.include circuits/rstring.sp

vdda vdda 0 {vdd}

* sources
iref  0 vthtop 100n
rref  vthtop 0 1g
cref  vthtop 0 1p
ir1   0 r1top 0.73u
vg0 g0s 0 0
vg1 g1s 0 0
vg2 g2s 0 0
vg3 g3s 0 0
vg4 g4s 0 0
rg0 g0s g0 1k
rg1 g1s g1 1k
rg2 g2s g2 1k
rg3 g3s g3 1k
rg4 g4s g4 1k

xdut vdda 0 r1top vthtop vth g0 g1 g2 g3 g4 rstring

* comparator gate
cload vth 0 10f

.control
set num_threads=1
op
let vsup = v(vdda)
set vhigh = "$&vsup"
let r1 = v(r1top)/0.73u
let ru = r1/13
let r1_k = r1/1000
echo "r1_kohm = $&r1_k"
let ru_k = ru/1000
echo "ru_kohm = $&ru_k"

* g = 0
op
let i2 = 100n - v(vthtop)/1g
let vth0 = v(vth)*1000
let err0 = 100*((v(vth)/i2)/(v(r1top)/0.73u)/(85/13) - 1)
echo "vth_g0_mv = $&vth0"
echo "ratio_err_g0_pct = $&err0"

* g = 15
alter vg0 dc = $vhigh
alter vg1 dc = $vhigh
alter vg2 dc = $vhigh
alter vg3 dc = $vhigh
op
let i2 = 100n - v(vthtop)/1g
let vth15 = v(vth)*1000
let err15 = 100*((v(vth)/i2)/(v(r1top)/0.73u)/(100/13) - 1)
echo "vth_g15_mv = $&vth15"
echo "ratio_err_g15_pct = $&err15"

* g = 31
alter vg4 dc = $vhigh
op
let i2 = 100n - v(vthtop)/1g
let vth31 = v(vth)*1000
let err31 = 100*((v(vth)/i2)/(v(r1top)/0.73u)/(116/13) - 1)
let tap = v(vthtop)*1000
echo "vth_g31_mv = $&vth31"
echo "vthtop_mv = $&tap"
echo "ratio_err_g31_pct = $&err31"
.endc
.end
