# rstring

## 1 Design

rstring holds R1 and the R2 string, both made of one unit rppd resistor Ru (w = 0.5 µm, l = 49 µm, 25.0 kΩ at tt), so R2/R1 holds over process and temperature. R1 is 13 Ru from r1top to vss. R2 is 116 Ru from vthtop to vss, and tap k sits k units above vss. The tap at k = 85 + g is passed to vth by a five-level tree of thick-oxide NMOS pass devices (W/L 4/0.45 µm), with g0 at the leaves. vth drives only a comparator gate, so no pass device carries current. Five thick-oxide inverters from vdda make the complements of g0 to g4.

## 2 Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdda, vss | supply | inverter supply and ground |
| r1top | input | top of R1 |
| vthtop | input | top of R2, fed with Iref |
| vth | output | selected tap |
| g0 to g4 | input | static gain code g, g4 the most significant bit |

## 3 Results

The figures below come from benches/rstring.sp, with 100 nA into vthtop (1 GΩ and 1 pF across it) and 0.73 µA into r1top. The ratio error compares (vth/I2)/(R1) with (85 + g)/13.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ru (kΩ) | 25.02 | 27.26 | 22.98 |
| vth at g = 0 (mV) | 212.0 | 231.0 | 194.8 |
| vth at g = 15 (mV) | 249.4 | 271.7 | 229.2 |
| vth at g = 31 (mV) | 289.3 | 315.2 | 265.9 |
| worst ratio error (%) | 0.00001 | 0.00001 | 0.001 |

The block draws no bias current. Its inverters leak picoamperes.

## 4 Design failures

**Tap leakage at ff_hot.** The first tree used thin-oxide NMOS pass devices (w = 0.3 µm, l = 0.13 µm). At ff and 125 °C they leaked about 0.45 nA into the string, which raised vth by 0.5 % at every code. Thick-oxide pass devices (l = 0.45 µm) bring the error below 0.001 %. The inverters are thick-oxide for the same reason, because a thin-oxide inverter leaks about 4 nA there.

**Supply shift at the top gain code.** With W/L 0.3/0.45 µm pass devices the whole-chain supply bench at gain code 31 (offset −300) shifted by 4.45 LSB at ss_cold, the trip coming 0.56 µs earlier at 1.32 V. Near the top of the string the pass devices have a gate drive of vdda less about 0.32 V, and with the body effect at ss they sit close to threshold at 1.08 V. The comparator input draws a charge current of about 0.5 nA onto vth while the ramp rises (its input gate couples to the tail, which follows vramp), so vth is lifted by that current times its source resistance, and the tree part of that resistance depends on vdda. The pass devices were widened to W = 4 µm. Thin-oxide pass devices (W/L 0.3/0.5 µm) were tried first. They removed the shift, but their gates at vdda tunnel into the taps, and the 31 conducting devices raised vth by 10 % at ff_hot (rstring bench, out folder build/dev/th_work/blk_lv05).

The source resistance of vth and the tree's share of it at gain code 31 and 25 °C are listed below (benches/th_supply_dc.sp, `signoff sim signoff/bertemp.toml th_supply_dc --corner tt,ss_cold,ff_hot --samples 0 -j 2`, out folder build/dev/th_work/sdc_r for W = 0.3 µm).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vth source resistance at 1.08 / 1.32 V, W = 0.3 µm (MΩ) | 3.39 / 3.03 | 6.31 / 3.40 | 2.82 / 2.70 |
| tree resistance at 1.08 / 1.32 V, W = 0.3 µm (MΩ) | 0.49 / 0.13 | 3.12 / 0.22 | 0.21 / 0.09 |

The trip delay on a forced ramp of 3.1 mV/µs through the threshold of gain code 31, with the whole analog section in place, is listed below (benches/th_trip.sp, `signoff sim signoff/bertemp.toml th_trip --corner tt,ss_cold,ff_hot --at temp=25 --samples 0 -j 2`). The shift is the delay at 1.32 V less the delay at 1.08 V, in 8 MHz periods.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| delay shift, W = 0.3 µm, out folder build/dev/th_work/trip_base (ns) | −114 | −822 | −35 |
| delay shift, thin-oxide W/L 0.3/0.5 µm, out folder build/dev/th_work/trip_lv05 (ns) | −11 | −14 | −16 |
| delay shift, W = 4 µm, out folder build/dev/th_work/trip_w4 (ns) | −18 | −70 | −7 |

The wider devices leave the rstring bench as it was, apart from 0.01 % more ratio error at ff_hot from their junctions (worst ratio error −0.053 / −0.053 / −0.056 % at tt / ss_cold / ff_hot against −0.049 / −0.053 / −0.046 % with W = 0.3 µm, out folders build/dev/th_work/blk_w4 and build/dev/th_work/rstring_base). The offset of about −0.05 % at every corner is the 1 TΩ rshunt on every string node. The whole-chain supply bench at gain codes 0 and 31 has not yet been repeated with the wider devices.
