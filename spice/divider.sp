* ---------------------------------------------------------------------------
* divider.sp  divide by 12 to 24 with four 2/3 cells
* ---------------------------------------------------------------------------
* In reset each cell's out takes its own ratio bit, the last cell's q2 takes
* the inverse of n3, and every other state bit is 0. That is the state of the
* chain just after an output edge, so the Nth rising edge of in after release
* launches the first fb edge, for every N from 12 to 24, and every Nth after it.
*
* A cell whose out resets high would clock the next cell at release, so every
* cell clock is gated. The gate opens only while its clock is low, and its
* first pulse is then the first whole one after release.
.subckt divider in n4 n3 n2 n1 n0 rst fb vdd vss
* in: in n4 n3 n2 n1 n0 rst  out: fb

* reset
Xrstb  vss vdd rst rstb INVx1_ASAP7_75t_L

* ---------------------------------------------------------------------------
* Clock gates
* ---------------------------------------------------------------------------
* Each enable node (en0 to en3) is set while rst and the gated clock are both
* low, and cleared by rst at once. It floats high while the clock is high.
* An enable that is still rising when its clock rises stops part way and
* passes a runt clock, so the enables carry no hold capacitor and their
* 2-fin stacks set them within about 15 ps at slow. The longest float, about 1.5 ns
* on en3 at N = 13, is short against the leakage of the 1-fin nmos.
*
* The kit NAND couples its falling output into en0 at every rising edge of
* in, by about a third of vdd. A keeper gated by clkb restores en0 while the
* gate passes in. It is off whenever en0 is low, so it never sets the enable.

* input clock
Ne0p1  ye0   rst   vdd   vdd  pmos_lvt l=20n nfin=2   $ quick set of the enable
Ne0p2  en0   in    ye0   vdd  pmos_lvt l=20n nfin=2
Ne0n   en0   rst   vss   vss  nmos_lvt l=20n nfin=1
Xgate  vss vdd in en0 clkb NAND2xp5_ASAP7_75t_L
Ne0k   en0   clkb  vdd   vdd  pmos_lvt l=80n nfin=1   $ weak, rst clears en0 through it
Nckp   clk0  clkb  vdd   vdd  pmos_lvt l=20n nfin=6   $ cell 0 and the retiming flop
Nckn   clk0  clkb  vss   vss  nmos_lvt l=20n nfin=6

* cell 1 clock
Ne1p1  ye1   rst   vdd   vdd  pmos_lvt l=20n nfin=2   $ quick set of the enable
Ne1p2  en1   o0    ye1   vdd  pmos_lvt l=20n nfin=2
Ne1n   en1   rst   vss   vss  nmos_lvt l=20n nfin=1
Ng1p1  ckb1  o0    vdd   vdd  pmos_lvt l=20n nfin=1
Ng1p2  ckb1  en1   vdd   vdd  pmos_lvt l=20n nfin=1
Ng1n1  ckb1  o0    yg1   vss  nmos_lvt l=20n nfin=2   $ series pair
Ng1n2  yg1   en1   vss   vss  nmos_lvt l=20n nfin=2
Nk1p   ck1   ckb1  vdd   vdd  pmos_lvt l=20n nfin=4   $ one cell's clock, as a cell output drives it
Nk1n   ck1   ckb1  vss   vss  nmos_lvt l=20n nfin=4

* cell 2 clock
Ne2p1  ye2   rst   vdd   vdd  pmos_lvt l=20n nfin=2   $ quick set of the enable
Ne2p2  en2   o1    ye2   vdd  pmos_lvt l=20n nfin=2
Ne2n   en2   rst   vss   vss  nmos_lvt l=20n nfin=1
Ng2p1  ckb2  o1    vdd   vdd  pmos_lvt l=20n nfin=1
Ng2p2  ckb2  en2   vdd   vdd  pmos_lvt l=20n nfin=1
Ng2n1  ckb2  o1    yg2   vss  nmos_lvt l=20n nfin=2   $ series pair
Ng2n2  yg2   en2   vss   vss  nmos_lvt l=20n nfin=2
Nk2p   ck2   ckb2  vdd   vdd  pmos_lvt l=20n nfin=4   $ one cell's clock
Nk2n   ck2   ckb2  vss   vss  nmos_lvt l=20n nfin=4

* cell 3 clock
Ne3p1  ye3   rst   vdd   vdd  pmos_lvt l=20n nfin=2   $ quick set of the enable
Ne3p2  en3   o2    ye3   vdd  pmos_lvt l=20n nfin=2
Ne3n   en3   rst   vss   vss  nmos_lvt l=20n nfin=1
Ng3p1  ckb3  o2    vdd   vdd  pmos_lvt l=20n nfin=1
Ng3p2  ckb3  en3   vdd   vdd  pmos_lvt l=20n nfin=1
Ng3n1  ckb3  o2    yg3   vss  nmos_lvt l=20n nfin=2   $ series pair
Ng3n2  yg3   en3   vss   vss  nmos_lvt l=20n nfin=2
Nk3p   ck3   ckb3  vdd   vdd  pmos_lvt l=20n nfin=4   $ one cell's clock
Nk3n   ck3   ckb3  vss   vss  nmos_lvt l=20n nfin=4

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
Xc0  clk0 o0 m1   m0 n0 n0 vdd rst rstb vdd vss div23
Xc1  ck1  o1 m2   m1 n1 n1 vdd rst rstb vdd vss div23
Xc2  ck2  o2 m2e  m2 n2 n2 vdd rst rstb vdd vss div23
Xc3  ck3  o3 vdd  m3 n3 n3 n3  rst rstb vdd vss div23

* range extension, the last cell drops out when n4 is clear
Xm3b   vss vdd m3 m3b INVx1_ASAP7_75t_L
Xext   vss vdd m3b n4 m2e NAND2xp5_ASAP7_75t_L

* ---------------------------------------------------------------------------
* Retiming on the input clock
* ---------------------------------------------------------------------------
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

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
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
Cw20 en0  vss {cwire}
Cw21 en1  vss {cwire}
Cw22 en2  vss {cwire}
Cw23 en3  vss {cwire}
Cw24 ye0  vss {cwire}
Cw25 ye1  vss {cwire}
Cw26 ye2  vss {cwire}
Cw27 ye3  vss {cwire}
Cw28 ckb1 vss {cwire}
Cw29 ckb2 vss {cwire}
Cw30 ckb3 vss {cwire}
Cw31 yg1  vss {cwire}
Cw32 yg2  vss {cwire}
Cw33 yg3  vss {cwire}
Cw34 ck1  vss {cwire}
Cw35 ck2  vss {cwire}
Cw36 ck3  vss {cwire}
.ends divider
