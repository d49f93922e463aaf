# rstring

## 1 Design

rstring holds R1 and the R2 string, both made of one unit rppd resistor Ru (w = 0.5 µm, l = 49 µm, 25.0 kΩ at tt), so R2/R1 holds over process and temperature. R1 is 13 Ru from r1top to vss. R2 is 116 Ru from vthtop to vss, and tap k sits k units above vss. The tap at k = 85 + g is passed to vth by a five-level tree of thick-oxide NMOS pass devices, with g0 at the leaves. vth drives only a comparator gate, so no pass device carries current. Five thick-oxide inverters from vdda make the complements of g0 to g4.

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
