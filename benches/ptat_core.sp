PTAT core testbench
* ============================================================================
* benches/ptat_core.sp   PTAT core output, supply and sleep current
* ============================================================================
.include circuits/ptat_core.sp

* supply and logic
vdd   vdda  0     {vdd}
vstep step  0     pwl(0 0 1u 0 1.002u 1)
vsel  sel   0     1
ben   enin  0     v=v(vdda)*v(step)*v(sel)
benb  enbin 0     v=v(vdda)*(1-v(step)*v(sel))
ren   enin  en    1k
renb  enbin enb   1k

* device and load
xdut  vdda 0 en enb vptat ptat_core
cload vptat 0 40f

.control
set num_threads=1
save v(vptat) i(vdd) v(vdda)

* enabled at the corner supply
tran 10n 30u
meas tran vnom find v(vptat) at=30u
meas tran iavg avg i(vdd) from=25u to=30u
let vptat_mv = 1000*vnom
let idd_ua = -1e6*iavg
echo "vptat_mv = $&vptat_mv"
echo "idd_ua = $&idd_ua"
set vnom = "$&vnom"
meas tran vddm find v(vdda) at=30u
set vddnom = "$&vddm"

* supply sweep 1.08 to 1.32 V
alter vdd dc=1.08
tran 10n 30u
meas tran vlow find v(vptat) at=30u
set vlow = "$&vlow"
alter vdd dc=1.32
tran 10n 30u
meas tran vhigh find v(vptat) at=30u
let vsup_pct = 100*abs(vhigh-$vlow)/$vnom
echo "vsup_pct = $&vsup_pct"

* sleep at the corner supply
alter vdd dc=$vddnom
alter vsel dc=0
tran 10n 20u
meas tran isleep avg i(vdd) from=10u to=20u
meas tran vsleep find v(vptat) at=20u
let idd_sleep_na = -1e9*isleep
let vptat_sleep_mv = 1000*vsleep
echo "idd_sleep_na = $&idd_sleep_na"
echo "vptat_sleep_mv = $&vptat_sleep_mv"
* proportionality to absolute temperature, through the 25 C point
alter vsel dc=1
reset
option temp=-40
tran 10n 30u
meas tran vcold find v(vptat) at=30u
set vcold = "$&vcold"
reset
option temp=25
tran 10n 30u
meas tran vroom find v(vptat) at=30u
set vroom = "$&vroom"
reset
option temp=125
tran 10n 30u
meas tran vhot find v(vptat) at=30u
let err_m40_pct = 100*(($vcold/$vroom)*298.15/233.15-1)
let err_125_pct = 100*((vhot/$vroom)*298.15/398.15-1)
echo "err_m40_pct = $&err_m40_pct"
echo "err_125_pct = $&err_125_pct"
.endc
.end
