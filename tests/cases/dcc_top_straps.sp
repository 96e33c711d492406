* dcc_top's straps, written by layout/sg13g2/dcc_top.py from its drawn GDS; do not edit
* area 1234.56 um2, 30.12 x 40.99 um
.param strap_vcp=15.41e-15 ; 42.10 um of Metal3, 10.00 um of Metal4
.param strap_vcn=15.12e-15 ; 41.20 um of Metal3, 9.90 um of Metal4
.param strap_ibd=6.05e-15 ; 20.45 um of Metal2
.param strap_vcon=8.30e-15 ; 12.00 um of Metal2, 16.05 um of Metal3
.param strap_pulse=4.18e-15 ; 14.13 um of Metal2
.param strap_chain_p=3.55e-15 ; 12.00 um of Metal3
.param strap_chain_n=3.61e-15 ; 12.20 um of Metal3
.param strap_clk_p=3.46e-15 ; 4.72 um of Metal3, 5.20 um of Metal4
.param strap_clk_n=3.46e-15 ; 4.72 um of Metal3, 5.20 um of Metal4
.param strap_in=1.02e-15 ; 3.00 um of Metal2
.param strap_en=95.4e-15 ; 104.78 um of Metal3, 171.50 um of Metal4
.param strap_eq=5.81e-15 ; 2.00 um of Metal3, 15.24 um of Metal4
