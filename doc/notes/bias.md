# Bias block design notes

## 1 Design

The iref pin feeds the reference branch: a thick-oxide unit xmr (sg13_hv_nmos, W/L 1/2 per 50 nA) under a thin-oxide cascode xcr. The unit gates of all copies hang on the iref pin, which is the drain of xcr, so the pin sits at the Vgs of a thick-oxide unit (0.45 to 0.70 V). Thick-oxide units were chosen because a thin-oxide diode sits at only 111 mV at ff, 125 °C, which leaves no room for a cascode under the pin.

Each output repeats the reference branch: a unit, a series switch xwk in its drain, and a cascode xck. The cascode gate gk is driven by a one-transistor amplifier xak (sg13_lv_nmos, W/L 0.15/8) whose gate is the unit drain sk and whose load is a 25 nA PMOS source xlk. The loop holds sk at the amplifier threshold, 0.12 V at ff, 125 °C to 0.36 V at ss, -40 °C. The reference cascode is regulated by an identical amplifier xar, so the reference drain sr and every output drain sk sit at the same voltage, and the copies match at every corner. Output voltage and supply reach the unit drains only through the loop gain of about 40.

The amplifier loads are mirrored from xfk, a copy of a 100 nA unit. The 50 nA outputs have half the cascode transconductance and therefore a lower second pole, so their gates carry 6 fF of cap_cmim (xq5, xq6) to keep the loop damped.

In sleep, en opens the drain switches, the amplifier source switches (xwak, thick oxide) and the supply switch xsw. The cascode gates are clamped to vss, so each output is cut by two stacked off devices. The reference branch stays biased from the pin: xur ties gr to iref, which turns xcr into a diode, and the pin current keeps flowing through xmr. pk is held at vdda by xpu, so the PMOS loads cannot conduct backwards from gr.

## 2 Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdda, vss | supply | 1.08 to 1.32 V |
| en, enb | input | enable and its complement |
| iref | input | 100 nA reference current |
| ib_opamp, ib_vi, ib_comp, ib_vth | output | 100 nA sinks |
| ib_rcp1, ib_rcp2 | output | 50 nA sinks |

## 3 Operating figures

The figures below come from benches/bias.sp with every output held at 0.7 V unless noted.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 nA outputs (nA) | 99.40 | 99.30 | 99.56 |
| 50 nA outputs (nA) | 49.70 | 49.65 | 49.83 |
| 100 nA output at 0.4 V (nA) | 99.40 | 99.30 | 99.54 |
| 100 nA output change, 0.4 to 0.9 V (%) | 0.0032 | 0.0051 | 0.027 |
| 50 nA output change, 0.4 to 0.9 V (%) | 0.0025 | 0.0045 | 0.023 |
| output change, vdda 1.08 to 1.32 V (%) | 0.00004 | 0.00003 | 0.0053 |
| v(iref) (mV) | 601.0 | 695.9 | 456.7 |
| own supply current (µA) | 0.299 | 0.284 | 0.320 |
| settling to 0.5 % from en (µs) | 1.05 | 0.72 | 1.84 |
| sleep supply current (nA) | 0.007 | 0.0005 | 0.80 |
| sleep leakage of one 100 nA output (nA) | 0.005 | 0.00001 | 1.66 |

The copies are low by v(iref) divided by the 1 GΩ source resistance of the testbench reference (0.60, 0.70 and 0.46 nA). Without that loss the 100 nA outputs are within 0.02 % of nominal at all three corners, and the 50 nA outputs within 0.1 %.

## 4 Known limitations

- The pin loss through the source resistance of the reference moves the copies by 0.25 % between ss_cold and ff_hot, because v(iref) is now 0.46 to 0.70 V. It is set by the source that drives the pin, not by this block.
- At ff, 125 °C the unit drains sit at 0.12 V, only 3.5 VT, so the units are not fully saturated and the output conductance is ten times that at tt. It is still half the 0.05 % target.
- Settling at ff_hot is 1.84 µs. In sleep the diode-connected reference cascode holds sr at 0.30 V instead of 0.12 V, and the drain-induced barrier lowering of xmr shifts the pin by 4.6 mV, which then recovers through the 1 pF of the pin.

## 5 Design failures met

**Wake-up of 2.5 µs.** The first units were W/L 2/10 µm, and the channel charge they took at wake pulled the iref node, which then recovered with the 1 pF of the pin. The units were shrunk and the en kick capacitor was added.

**Copies 6 % high at ff_hot.** The current feeding the vcn replica came from an uncascoded copy whose drain sat near vdda. That copy got its own cascode on vcn.

**Output switch acting as a cascode.** A thick-oxide switch in the drain path, with its gate at vdda, set the cascode drain to vdda minus its Vgs and raised the supply sensitivity to 0.32 %. The switches were moved into the unit sources, where the gate has the full rail.

**Output conductance of 0.65 to 1.61 %.** A single thin-oxide cascode with a replica-biased gate does not isolate the unit drain, because its drain-induced barrier lowering moves the unit drain by several millivolts for 0.5 V of output. The same mechanism made the copies 4 % high at ff_hot, where v(iref) fell to 111 mV. The units became thick-oxide devices under regulated cascodes, and the reference got the same regulated cascode. The output change fell to 0.003 to 0.027 % and the copy error to the pin loss alone.

**Cascode gates pulled below vss at wake.** The first regulated version pulled the cascode gates to vdda in sleep. At wake the amplifiers saw their gates near the output voltage, drove the gates below vss and cut the reference cascode, and the pin charged by 40 mV. Settling took 3.5 µs. The gates are now clamped to vss in sleep, the switches moved from the unit sources to the unit drains so the unit sources never move, and the reference cascode is held as a diode in sleep.

**Pin current lost in sleep.** With one shared source switch for all amplifiers, the reference amplifier passed the pin current through xur and the other amplifiers into the clamped cascode gates. At ff, 125 °C this took 26 nA from the pin and shifted it by 24 mV. Each amplifier now has its own source switch, and pk is held at vdda in sleep.

**Ringing of the 50 nA outputs.** A 50 mV output step rang for 250 ns in the 50 nA branches, whose cascodes have half the transconductance. 6 fF on their cascode gates damps the loop.

**Amplifier too long.** Lengthening the amplifiers to 16 µm, to lift the unit drains at ff, 125 °C, put too much gate capacitance on the unit drains and the loops oscillated. They stay at 8 µm.

**Copy mismatch of 19 % (1σ), degenerated lv units tried and not adopted.** With 8 fixed-seed mismatch samples at tt the copies spread by 12 to 21 % (1σ) of nominal. The thick-oxide units have 2 µm² of gate in weak inversion, so σVth is about 5 mV and gm/I about 25 /V. Units of sg13_lv_nmos W/L 1/40 with 3 MΩ of rppd in the source (0.15 V drop at 50 nA, repeated twice for 100 nA) cut the unit mismatch to 0.27 % in a 40-device array. The block was rebuilt around them with a plain cascode on a shared replica-biased gate, and the mismatch run gave σ of 0.28 to 0.53 % of nominal on the copies. These currents were read while the block was still settling (11 % high at 12 µs), so they only indicate the spread. Three versions failed other figures and none was adopted:

- A cascode of W/L 2/1 left the unit drains at 0.08 V above the resistor and moved them by 10 mV between 0.4 and 0.9 V, so the output change was 3 %.
- A cascode of W/L 4/4 with the unit drain 0.16 V above the resistor gave an output change of 0.07 to 0.11 %. The drain-induced barrier lowering of the thin-oxide cascode still moves the unit drain by 8 to 19 mV over the output range.
- Wake-up did not settle within 10 µs at any corner. The 14 units put several pF of gate capacitance on the iref pin, and the degenerated reference has an effective transconductance of only 0.5 µS, so the pin time constant is about 16 µs. At wake the unit sources and resistors rise by 0.15 V and push the pin up by 0.2 V through the gate-source capacitance. Opening the bias diode in sleep kept the sleep pin voltage at its active level but did not remove the kick.

Degeneration is the right cure for the matching, but it needs a low-impedance driver between the iref pin and the unit gate line and a gain-boosted cascode whose set point follows the resistor drop. The present single-transistor amplifiers cannot provide that set point, because their threshold spans 0.12 to 0.36 V over the corners.
