* dcc_top's straps, written by layout/sg13g2/dcc_top.py from its drawn GDS; do not edit
* area 6780.05 um2, 93.66 x 72.39 um
.param strap_ibd=1.939e-15 ; 4.20 um of Metal3, 1.21 um of Metal4
.param strap_vcp=7.479e-15 ; 8.50 um of Metal3, 13.13 um of Metal4
.param strap_vcn=6.234e-15 ; 8.50 um of Metal3, 9.39 um of Metal4
.param strap_vcon=1.695e-14 ; 40.96 um of Metal3, 5.93 um of Metal4
.param strap_pulse=1.569e-15 ; 4.20 um of Metal3, 0.10 um of Metal4
.param strap_chain_p=2.381e-15 ; 4.20 um of Metal3, 2.54 um of Metal4
.param strap_chain_n=1.922e-15 ; 4.20 um of Metal3, 1.16 um of Metal4
.param strap_clk_p=3.459e-15 ; 4.72 um of Metal3, 5.20 um of Metal4
.param strap_clk_n=3.459e-15 ; 4.72 um of Metal3, 5.20 um of Metal4
.param strap_in=1.015e-15 ; 3.00 um of Metal2
.param strap_en=9.541e-14 ; 104.78 um of Metal3, 171.50 um of Metal4
.param strap_eq=5.805e-15 ; 2.00 um of Metal3, 15.24 um of Metal4
