Bertemp charging current after enable
* ----------------------------------------------------------------------------
* wakeup_settle.sp    Charging current from enable, sampled by short ramps
* ----------------------------------------------------------------------------

.include circuits/bertemp_analog.sp

* From enable on, the ramp runs for 1.5 us in every 2 us and is reset in
* between. Each short ramp reads the charging current near 0 V, where it flows
* in a conversion, so a current that follows the ramp voltage is not taken
* for one still settling.
.param gain_code=15 t_enable=1u
vrst rst_source 0 pulse({vdd} 0 {t_enable} 2n 2n 1.5u 2u)
.include benches/analog_pins.inc

.control
set num_threads=1
save xa.vramp aen ramp_rst
tran 10n 61u
linearize
wrdata wakeup_settle.txt xa.vramp aen ramp_rst
.endc
.end
