* ---------------------------------------------------------------------------
* out_buffer.sp  tapered driver for the tile clock root
* ---------------------------------------------------------------------------
.subckt out_buffer clk clk_out vdd vss

* input stage
* one fin a side keeps the load on the ring output near 0.1 fF
N1  stage1  clk     vss  vss  nmos_lvt  l=20n  nfin=1
N2  stage1  clk     vdd  vdd  pmos_lvt  l=20n  nfin=1

* taper
N3  stage2  stage1  vss  vss  nmos_lvt  l=20n  nfin=4   $ fanout about 4
N4  stage2  stage1  vdd  vdd  pmos_lvt  l=20n  nfin=4
N5  stage3  stage2  vss  vss  nmos_lvt  l=20n  nfin=14  $ fanout about 3.5
N6  stage3  stage2  vdd  vdd  pmos_lvt  l=20n  nfin=14

* root driver
* 48 fins a side give 10-90 % edges near 11 ps into 20 fF at typical
N7  clk_out stage3  vss  vss  nmos_lvt  l=20n  nfin=48
N8  clk_out stage3  vdd  vdd  pmos_lvt  l=20n  nfin=48

Cw1 stage1 vss {cwire}
Cw2 stage2 vss {cwire}
Cw3 stage3 vss {cwire}
.ends out_buffer
