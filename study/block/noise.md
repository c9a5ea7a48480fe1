# bridge_pga input noise on the schematic

Written by `python -m study.block.noise` from the noise bench's runs (benches/noise.sp) of a `signoff run signoff/bridge_pga.toml`, one run a condition, each with a noise companion on every one of the block's 101 res_xhigh_po bodies. The densities are referred to the differential input, and the contributions are ngspice's own per-device noise.

## Density at each condition

| corner | temp (C) | vdd (V) | code | en_100k (nV/rtHz) | en_100 (nV/rtHz) |
|---|---|---|---|---|---|
| tt | -40 | 1.4 | 4 | 21.73 | 283.3 |
| tt | -40 | 1.6 | 4 | 21.08 | 284.9 |
| tt | 27 | 1.4 | 4 | 23.74 | 326.2 |
| tt | 27 | 1.6 | 4 | 23.22 | 327.8 |
| tt | 125 | 1.4 | 4 | 27.15 | 387.4 |
| tt | 125 | 1.6 | 4 | 26.73 | 388.9 |
| ss | -40 | 1.4 | 4 | 24.16 | 271.8 |
| ss | -40 | 1.6 | 4 | 23.39 | 273.7 |
| ss | 27 | 1.4 | 4 | 26.43 | 316.1 |
| ss | 27 | 1.6 | 4 | 25.79 | 317.8 |
| ss | 125 | 1.4 | 4 | 30.33 | 378.3 |
| ss | 125 | 1.6 | 4 | 29.79 | 379.9 |
| ff | -40 | 1.4 | 4 | 19.25 | 300.1 |
| ff | -40 | 1.6 | 4 | 18.74 | 301.3 |
| ff | 27 | 1.4 | 4 | 21.06 | 340.9 |
| ff | 27 | 1.6 | 4 | 20.65 | 342.2 |
| ff | 125 | 1.4 | 4 | 24.29 | 400.1 |
| ff | 125 | 1.6 | 4 | 23.82 | 400.7 |
| sf | -40 | 1.4 | 4 | 21.90 | 268.6 |
| sf | -40 | 1.6 | 4 | 21.25 | 270.6 |
| sf | 27 | 1.4 | 4 | 24.04 | 313.7 |
| sf | 27 | 1.6 | 4 | 23.49 | 315.6 |
| sf | 125 | 1.4 | 4 | 27.68 | 376.0 |
| sf | 125 | 1.6 | 4 | 27.21 | 377.5 |
| fs | -40 | 1.4 | 4 | 21.41 | 305.9 |
| fs | -40 | 1.6 | 4 | 20.79 | 307.0 |
| fs | 27 | 1.4 | 4 | 23.24 | 344.3 |
| fs | 27 | 1.6 | 4 | 22.76 | 345.4 |
| fs | 125 | 1.4 | 4 | 27.88 | 412.4 |
| fs | 125 | 1.6 | 4 | 26.17 | 405.9 |

The worst of the two supplies, en_100k (en_100) in nV/rtHz:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 21.73 (285) | 23.74 (328) | 27.15 (389) |
| ss | 24.16 (274) | 26.43 (318) | 30.33 (380) |
| ff | 19.25 (301) | 21.06 (342) | 24.29 (401) |
| sf | 21.90 (271) | 24.04 (316) | 27.68 (378) |
| fs | 21.41 (307) | 23.24 (345) | 27.88 (412) |

- en_100k: worst 30.33 nV/rtHz at ss, 125 C, 1.4 V, code 4, against the specification's 20; 28 of 30 conditions above it.
- en_100: worst 412.4 nV/rtHz at fs, 125 C, 1.4 V, code 4, against the stretch row's 200; 30 of 30 above it.

## Largest contributions to en_100k, at ss, 125 C, 1.4 V, code 4

| device | role | input-referred (nV/rtHz) | share of the power |
|---|---|---|---|
| xdut.xmdp | MD, M1's sink | 14.04 | 21.4 % |
| xdut.xmdn | MD, M1's sink | 14.04 | 21.4 % |
| xdut.xm1n | M1, input follower | 13.31 | 19.3 % |
| xdut.xm1p | M1, input follower | 13.31 | 19.3 % |
| xdut.xm2p | M2, follower return | 3.64 | 1.4 % |

| role, every instance | input-referred (nV/rtHz) | share of the power |
|---|---|---|
| MD, M1's sink | 19.85 | 42.9 % |
| M1, input follower | 18.82 | 38.5 % |
| Rs unit body | 10.04 | 11.0 % |
| M2, follower return | 5.15 | 2.9 % |
| MX, X source | 4.46 | 2.2 % |

The companions of the resistor bodies carry 11.8 % of the power there.

## Largest contributions to en_100, at fs, 125 C, 1.4 V, code 4

| device | role | input-referred (nV/rtHz) | share of the power |
|---|---|---|---|
| xdut.xmdn | MD, M1's sink | 286.49 | 48.3 % |
| xdut.xmdp | MD, M1's sink | 286.49 | 48.3 % |
| xdut.xm1n | M1, input follower | 43.76 | 1.1 % |
| xdut.xm1p | M1, input follower | 43.76 | 1.1 % |
| xdut.xm2n | M2, follower return | 21.15 | 0.3 % |

| role, every instance | input-referred (nV/rtHz) | share of the power |
|---|---|---|
| MD, M1's sink | 405.15 | 96.5 % |
| M1, input follower | 61.88 | 2.3 % |
| M2, follower return | 29.90 | 0.5 % |
| M3, alpha copy | 27.19 | 0.4 % |
| ML, output load | 11.00 | 0.1 % |

The companions of the resistor bodies carry 0.1 % of the power there.

## Companion values

Each companion takes its body's resistance at zero bias, with the corner's sheet resistance and poly CD. The largest voltage across a body at any run's operating point is 230.2 mV (xdut.xrvc, run ff_gain_code_4_temp_125_vdd_1.6), where the kit's voltage and substrate terms put the body -0.0003 % from that value. The largest move of any body is 0.082 % (xdut.xrref1, 61.3 mV across it and its r1 end at 1.539 V, run ss_gain_code_4_temp_-40_vdd_1.6), so a companion's density is off by at most 0.041 %.
