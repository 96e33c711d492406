* dcc_top's straps, written by layout/sg13g2/dcc_top.py from its drawn GDS; do not edit
* area 6521.09 um2, 93.64 x 69.64 um
.param strap_ibd=1.83e-15 ; 5.41 um of Metal2
.param strap_vcp=7.479e-15 ; 8.50 um of Metal3, 13.13 um of Metal4
.param strap_vcn=6.234e-15 ; 8.50 um of Metal3, 9.39 um of Metal4
.param strap_vcon=1.726e-14 ; 2.60 um of Metal2, 42.30 um of Metal3, 2.73 um of Metal4
.param strap_pulse=1.454e-15 ; 4.30 um of Metal2
.param strap_chain_p=2.337e-15 ; 4.64 um of Metal2, 2.10 um of Metal3
.param strap_chain_n=1.898e-15 ; 2.26 um of Metal2, 3.10 um of Metal3
.param strap_clk_p=3.534e-15 ; 1.40 um of Metal2, 4.91 um of Metal3, 3.80 um of Metal4
.param strap_clk_n=3.534e-15 ; 1.40 um of Metal2, 4.91 um of Metal3, 3.80 um of Metal4
.param strap_in=3.721e-16 ; 1.10 um of Metal2
.param strap_en=9.712e-14 ; 2.10 um of Metal1, 92.59 um of Metal2, 119.09 um of Metal3, 64.67 um of Metal4
.param strap_eq=5.828e-15 ; 2.70 um of Metal3, 14.54 um of Metal4
