* Made-up extracted couplings of the trim bottom plates, for tests/test_trim_weights.py
* Each bit couples (bit + 1) fF to its own summing node and 0.5 fF to the other side's.
Cw0 xsa_xtrim_bottom0 ya 1e-15
Cw1 yb xsa_xtrim_bottom0 5e-16
Cw2 xsa_xtrim_bottom0 vss 2e-14
Cw3 xsa_xtrim_bottom1 ya 2e-15
Cw4 yb xsa_xtrim_bottom1 5e-16
Cw5 xsa_xtrim_bottom1 vss 2e-14
Cw6 xsa_xtrim_bottom2 ya 3e-15
Cw7 yb xsa_xtrim_bottom2 5e-16
Cw8 xsa_xtrim_bottom2 vss 2e-14
Cw9 xsa_xtrim_bottom3 ya 4e-15
Cw10 yb xsa_xtrim_bottom3 5e-16
Cw11 xsa_xtrim_bottom3 vss 2e-14
Cw12 xsa_xtrim_bottom4 ya 5e-15
Cw13 yb xsa_xtrim_bottom4 5e-16
Cw14 xsa_xtrim_bottom4 vss 2e-14
Cw15 xsb_xtrim_bottom0 yb 1e-15
Cw16 ya xsb_xtrim_bottom0 5e-16
Cw17 xsb_xtrim_bottom0 vss 2e-14
Cw18 xsb_xtrim_bottom1 yb 2e-15
Cw19 ya xsb_xtrim_bottom1 5e-16
Cw20 xsb_xtrim_bottom1 vss 2e-14
Cw21 xsb_xtrim_bottom2 yb 3e-15
Cw22 ya xsb_xtrim_bottom2 5e-16
Cw23 xsb_xtrim_bottom2 vss 2e-14
Cw24 xsb_xtrim_bottom3 yb 4e-15
Cw25 ya xsb_xtrim_bottom3 5e-16
Cw26 xsb_xtrim_bottom3 vss 2e-14
Cw27 xsb_xtrim_bottom4 yb 5e-15
Cw28 ya xsb_xtrim_bottom4 5e-16
Cw29 xsb_xtrim_bottom4 vss 2e-14
