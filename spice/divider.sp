* ---------------------------------------------------------------------------
* divider.sp  divide by 12 to 24 with four 2/3 cells
* ---------------------------------------------------------------------------
* After reset the cells start at out = 0, 0, 0, 1 and every other state at 0.
* fb then first rises 24 input cycles after the first input edge with n4 set,
* and 16 with n4 clear, and once every N input cycles after that.
.subckt divider in n4 n3 n2 n1 n0 rst fb vdd vss

* reset and gated input clock
Xrstb  vss vdd rst rstb INVx1_ASAP7_75t_L
Xgate  vss vdd in rstb clkb NAND2xp5_ASAP7_75t_L
Nckp   clk0 clkb vdd vdd pmos_lvt l=20n nfin=6   $ four cells' worth of clock gates
Nckn   clk0 clkb vss vss nmos_lvt l=20n nfin=6

* cells
Xc0  clk0 o0 m1   m0 n0 rst rstb vdd vss div23
Xc1  o0   o1 m2   m1 n1 rst rstb vdd vss div23
Xc2  o1   o2 m2e  m2 n2 rst rstb vdd vss div23
Xc3  o2   o3 vdd  m3 n3 rst rstb vdd vss div23

* reset levels of the cell outputs
Nr0  o0  rst  vss vss nmos_lvt l=20n nfin=1
Nr1  o1  rst  vss vss nmos_lvt l=20n nfin=1
Nr2  o2  rst  vss vss nmos_lvt l=20n nfin=1
Nr3  o3  rstb vdd vdd pmos_lvt l=20n nfin=1

* range extension, the last cell drops out when n4 is clear
Xm3b   vss vdd m3 m3b INVx1_ASAP7_75t_L
Xext   vss vdd m3b n4 m2e NAND2xp5_ASAP7_75t_L

* retiming on the input clock
Nrp1  r     clk0  xr    vdd  pmos_lvt l=20n nfin=2
Nrp2  xr    m0    vdd   vdd  pmos_lvt l=20n nfin=2
Nrn   r     m0    vss   vss  nmos_lvt l=20n nfin=2
Nsp   s     clk0  vdd   vdd  pmos_lvt l=20n nfin=2
Nsn1  s     r     xs    vss  nmos_lvt l=20n nfin=2
Nsn2  xs    clk0  vss   vss  nmos_lvt l=20n nfin=2
Ntp   fbb   s     vdd   vdd  pmos_lvt l=20n nfin=2
Ntn1  fbb   clk0  xt    vss  nmos_lvt l=20n nfin=2
Ntn2  xt    s     vss   vss  nmos_lvt l=20n nfin=2
Nfp   fb    fbb   vdd   vdd  pmos_lvt l=20n nfin=4   $ PFD clock and logic buffer
Nfn   fb    fbb   vss   vss  nmos_lvt l=20n nfin=4
Nrf   fbb   rstb  vdd   vdd  pmos_lvt l=20n nfin=1

Chr  r    vss {1f*cscale}  $ holds the floating first stage

* wire load
Cw1  rstb vss {cwire}
Cw2  clkb vss {cwire}
Cw3  clk0 vss {cwire}
Cw4  o0   vss {cwire}
Cw5  o1   vss {cwire}
Cw6  o2   vss {cwire}
Cw7  o3   vss {cwire}
Cw8  m0   vss {cwire}
Cw9  m1   vss {cwire}
Cw10 m2   vss {cwire}
Cw11 m2e  vss {cwire}
Cw12 m3   vss {cwire}
Cw13 m3b  vss {cwire}
Cw14 xr   vss {cwire}
Cw15 r    vss {cwire}
Cw16 s    vss {cwire}
Cw17 xs   vss {cwire}
Cw18 fbb  vss {cwire}
Cw19 xt   vss {cwire}
.ends divider
