# tests/cases: the project's own test inputs

| file | what it holds | where its numbers come from |
|---|---|---|
| nfet_01v8_lvt_w1_l0p15_f2.spice | the subcircuit the description `nfet_01v8_lvt`, W 1 um a finger, L 0.15 um, 2 fingers must write | written out here: W total 2 um; three 0.29 um strips S D S, so as = 2 x 0.29 x 1 = 0.58 um2, ad = 0.29 um2, ps = 2 x 2 x (1 + 0.29) = 5.16 um, pd = 2.58 um |
