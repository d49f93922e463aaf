Bertemp charging current after enable
* ----------------------------------------------------------------------------
* wakeup_settle.sp    Ramp from enable, for the charging current's settling
* ----------------------------------------------------------------------------

.include circuits/bertemp_analog.sp

* The ramp is released together with enable, so the capacitor integrates the
* charging current from the first instant.
.param gain_code=15 t_enable=1u t_release=1u
.include benches/analog_pins.inc

.control
set num_threads=1
save xa.vramp aen
tran 10n 41u
linearize
wrdata wakeup_settle.txt xa.vramp aen
.endc
.end
