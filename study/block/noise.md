# bridge_pga input noise on the schematic

Written by `python -m study.block.noise` from the noise bench's runs (benches/noise.sp) of a `signoff run signoff/bridge_pga.toml`, one run a condition, each with a noise companion on every one of the block's 101 res_xhigh_po bodies. The densities are referred to the differential input, and the contributions are ngspice's own per-device noise.

## Density at each condition

| corner | temp (C) | vdd (V) | code | en_100k (nV/rtHz) | en_100 (nV/rtHz) |
|---|---|---|---|---|---|
| tt | -40 | 1.4 | 4 | 21.72 | 283.3 |
| tt | -40 | 1.6 | 4 | 21.08 | 285.0 |
| tt | 27 | 1.4 | 4 | 23.73 | 326.3 |
| tt | 27 | 1.6 | 4 | 23.21 | 327.8 |
| tt | 125 | 1.4 | 4 | 27.19 | 388.1 |
| tt | 125 | 1.6 | 4 | 26.74 | 389.3 |
| ss | -40 | 1.4 | 4 | 24.16 | 271.9 |
| ss | -40 | 1.6 | 4 | 23.39 | 273.8 |
| ss | 27 | 1.4 | 4 | 26.43 | 316.1 |
| ss | 27 | 1.6 | 4 | 25.79 | 317.9 |
| ss | 125 | 1.4 | 4 | 30.33 | 378.5 |
| ss | 125 | 1.6 | 4 | 29.79 | 379.9 |
| ff | -40 | 1.4 | 4 | 19.25 | 300.1 |
| ff | -40 | 1.6 | 4 | 18.73 | 301.4 |
| ff | 27 | 1.4 | 4 | 21.05 | 341.0 |
| ff | 27 | 1.6 | 4 | 20.64 | 342.2 |
| ff | 125 | 1.4 | 4 | 24.34 | 401.6 |
| ff | 125 | 1.6 | 4 | 23.83 | 401.8 |
| sf | -40 | 1.4 | 4 | 21.89 | 268.6 |
| sf | -40 | 1.6 | 4 | 21.24 | 270.6 |
| sf | 27 | 1.4 | 4 | 24.02 | 313.7 |
| sf | 27 | 1.6 | 4 | 23.47 | 315.6 |
| sf | 125 | 1.4 | 4 | 27.66 | 376.0 |
| sf | 125 | 1.6 | 4 | 27.18 | 377.5 |
| fs | -40 | 1.4 | 4 | 21.41 | 306.1 |
| fs | -40 | 1.6 | 4 | 20.79 | 307.1 |
| fs | 27 | 1.4 | 4 | 23.30 | 345.2 |
| fs | 27 | 1.6 | 4 | 22.81 | 346.1 |
| fs | 125 | 1.4 | 4 | 28.43 | 416.9 |
| fs | 125 | 1.6 | 4 | 26.29 | 407.4 |

The worst of the two supplies, en_100k (en_100) in nV/rtHz:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 21.72 (285) | 23.73 (328) | 27.19 (389) |
| ss | 24.16 (274) | 26.43 (318) | 30.33 (380) |
| ff | 19.25 (301) | 21.05 (342) | 24.34 (402) |
| sf | 21.89 (271) | 24.02 (316) | 27.66 (377) |
| fs | 21.41 (307) | 23.30 (346) | 28.43 (417) |

- en_100k: worst 30.33 nV/rtHz at ss, 125 C, 1.4 V, code 4, against the specification's 20; 28 of 30 conditions above it.
- en_100: worst 416.9 nV/rtHz at fs, 125 C, 1.4 V, code 4, against the stretch row's 200; 30 of 30 above it.

## Largest contributions to en_100k, at ss, 125 C, 1.4 V, code 4

| device | role | input-referred (nV/rtHz) | share of the power |
|---|---|---|---|
| xdut.xmdp | MD, M1's sink | 14.05 | 21.5 % |
| xdut.xmdn | MD, M1's sink | 14.05 | 21.5 % |
| xdut.xm1n | M1, input follower | 13.30 | 19.2 % |
| xdut.xm1p | M1, input follower | 13.30 | 19.2 % |
| xdut.xm2p | M2, follower return | 3.72 | 1.5 % |

| role, every instance | input-referred (nV/rtHz) | share of the power |
|---|---|---|
| MD, M1's sink | 19.87 | 42.9 % |
| M1, input follower | 18.81 | 38.5 % |
| Rs unit body | 10.04 | 11.0 % |
| M2, follower return | 5.27 | 3.0 % |
| MX, X source | 4.46 | 2.2 % |

The companions of the resistor bodies carry 11.8 % of the power there.

## Largest contributions to en_100, at fs, 125 C, 1.4 V, code 4

| device | role | input-referred (nV/rtHz) | share of the power |
|---|---|---|---|
| xdut.xmdn | MD, M1's sink | 289.05 | 48.1 % |
| xdut.xmdp | MD, M1's sink | 289.05 | 48.1 % |
| xdut.xm1n | M1, input follower | 43.69 | 1.1 % |
| xdut.xm1p | M1, input follower | 43.69 | 1.1 % |
| xdut.xm2n | M2, follower return | 26.83 | 0.4 % |

| role, every instance | input-referred (nV/rtHz) | share of the power |
|---|---|---|
| MD, M1's sink | 408.77 | 96.2 % |
| M1, input follower | 61.79 | 2.2 % |
| M2, follower return | 37.94 | 0.8 % |
| M3, alpha copy | 33.89 | 0.7 % |
| Rs unit body | 10.91 | 0.1 % |

The companions of the resistor bodies carry 0.1 % of the power there.

## Companion values

Each companion takes its body's resistance at zero bias, with the corner's sheet resistance and poly CD. The largest voltage across a body at any run's operating point is 230.2 mV (xdut.xrvc, run ff_gain_code_4_temp_125_vdd_1.6), where the kit's voltage and substrate terms put the body -0.0003 % from that value. The largest move of any body is 0.082 % (xdut.xrref1, 61.3 mV across it and its r1 end at 1.539 V, run ss_gain_code_4_temp_-40_vdd_1.6), so a companion's density is off by at most 0.041 %.
