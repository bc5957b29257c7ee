* ---------------------------------------------------------------------------
* div23.sp  TSPC divide-by-2/3 cell
* ---------------------------------------------------------------------------
* out toggles on rising edges of in, and holds low one extra cycle when modin
* and p are both high in the middle of its cycle. modout is high for one input
* cycle once in each output cycle that modin spans. The parent holds in low
* during reset and sets the reset levels of out and q2b, because they follow
* the ratio bits.
.subckt div23 in out modin modout p outinit q2binit rst rstb vdd vss
* in: in modin p outinit q2binit rst rstb  out: out modout

* ---------------------------------------------------------------------------
* out flop, next = not(out or (q2 and modin and p))
* ---------------------------------------------------------------------------
* a floats low while in is high once out has fallen, and q2 rises at that
* same edge. q2 therefore sits at vss, where it empties the stack's inner
* nodes, and the fixed ratio bit next to a, so no inner node shares its
* charge onto a while it floats.
Nap1  a     in     xa    vdd  pmos_lvt l=20n nfin=1
Nap2  ya    out    vdd   vdd  pmos_lvt l=20n nfin=1
Nap3  xa    q2     ya    vdd  pmos_lvt l=20n nfin=1
Nap4  xa    modin  ya    vdd  pmos_lvt l=20n nfin=1
Nap5  xa    p      ya    vdd  pmos_lvt l=20n nfin=1
Nan1  a     out    vss   vss  nmos_lvt l=20n nfin=1
Nan2  a     p      za    vss  nmos_lvt l=20n nfin=1   $ fixed ratio bit next to a
Nan3  za    modin  wa    vss  nmos_lvt l=20n nfin=1
Nan4  wa    q2     vss   vss  nmos_lvt l=20n nfin=1   $ empties the stack each time q2 rises
Nbp   b     in     vdd   vdd  pmos_lvt l=20n nfin=2
Nbn1  b     a      xb    vss  nmos_lvt l=20n nfin=2
Nbn2  xb    in     vss   vss  nmos_lvt l=20n nfin=2
Ncp   out   b      vdd   vdd  pmos_lvt l=20n nfin=4   $ drives the next cell's clock
Ncn1  out   in     xc    vss  nmos_lvt l=20n nfin=4
Ncn2  xc    b      vss   vss  nmos_lvt l=20n nfin=4

* ---------------------------------------------------------------------------
* q2 flop, q2b next = not out
* ---------------------------------------------------------------------------
Ndp1  d     in     xd    vdd  pmos_lvt l=20n nfin=1
Ndp2  xd    out    vdd   vdd  pmos_lvt l=20n nfin=1
Ndn   d     out    vss   vss  nmos_lvt l=20n nfin=1
Nep   e     in     vdd   vdd  pmos_lvt l=20n nfin=1
Nen1  e     d      xe    vss  nmos_lvt l=20n nfin=1
Nen2  xe    in     vss   vss  nmos_lvt l=20n nfin=1
Nfp   q2b   e      vdd   vdd  pmos_lvt l=20n nfin=1
Nfn1  q2b   in     xf    vss  nmos_lvt l=20n nfin=1
Nfn2  xf    e      vss   vss  nmos_lvt l=20n nfin=1
Nq2p  q2    q2b    vdd   vdd  pmos_lvt l=20n nfin=1
Nq2n  q2    q2b    vss   vss  nmos_lvt l=20n nfin=1

* ---------------------------------------------------------------------------
* modout flop, next = modin and q2
* ---------------------------------------------------------------------------
Nmip  modinb modin vdd   vdd  pmos_lvt l=20n nfin=1
Nmin  modinb modin vss   vss  nmos_lvt l=20n nfin=1
Ngp1  g     in     xg    vdd  pmos_lvt l=20n nfin=1
Ngp2  yg    modinb vdd   vdd  pmos_lvt l=20n nfin=1
Ngp3  xg    q2b    yg    vdd  pmos_lvt l=20n nfin=1
Ngn1  g     modinb vss   vss  nmos_lvt l=20n nfin=1
Ngn2  g     q2b    vss   vss  nmos_lvt l=20n nfin=1
Nhp   h     in     vdd   vdd  pmos_lvt l=20n nfin=1
Nhn1  h     g      xh    vss  nmos_lvt l=20n nfin=1
Nhn2  xh    in     vss   vss  nmos_lvt l=20n nfin=1
Nkp   modout h     vdd   vdd  pmos_lvt l=20n nfin=1
Nkn1  modout in    xk    vss  nmos_lvt l=20n nfin=1
Nkn2  xk    h      vss   vss  nmos_lvt l=20n nfin=1

* reset
* The clock is held low in reset, so the dynamic outputs float and small
* devices set them. out and q2b take either level, so each has a pass gate.
Nrop  out   rstb   outinit vdd pmos_lvt l=20n nfin=1
Nron  out   rst    outinit vss nmos_lvt l=20n nfin=1
Nrqp  q2b   rstb   q2binit vdd pmos_lvt l=20n nfin=1
Nrqn  q2b   rst    q2binit vss nmos_lvt l=20n nfin=1
Nrm   modout rst   vss   vss  nmos_lvt l=20n nfin=1

* keepers
* out and q2b float through the whole low phase of in, up to 2.9 ns in the
* last cell, where the leakage of the off pull-up would lift a low level by
* about 0.2 V at fast and 125 C. Each keeper sits beside the clocked nmos of
* its stage and shares the lower device, so like that nmos it conducts only
* while the second-stage node is high. In reset it stands against the reset
* pass gate, which must set the node high, so each keeper is a long device
* that the pass gate outpulls at slow and -40 C.
Nobp  ob    out    vdd   vdd  pmos_lvt l=20n nfin=1
Nobn  ob    out    vss   vss  nmos_lvt l=20n nfin=1
Nko   out   ob     xc    vss  nmos_lvt l=80n nfin=1
Nkq   q2b   q2     xf    vss  nmos_lvt l=80n nfin=1

* hold capacitors
* Each first-stage node floats while in is high, and the rising clock couples
* into it through the clocked pmos. With 1 fF a low node stays within about
* 10 mV of vss through the high phase at fast and 125 C.
Cha  a   vss {1f*cscale}
Chd  d   vss {1f*cscale}
Chg  g   vss {1f*cscale}

* wire load
Cw1  xa  vss {cwire}
Cw2  ya  vss {cwire}
Cw3  a   vss {cwire}
Cw4  za  vss {cwire}
Cw5  wa  vss {cwire}
Cw6  b   vss {cwire}
Cw7  xb  vss {cwire}
Cw8  xc  vss {cwire}
Cw9  xd  vss {cwire}
Cw10 d   vss {cwire}
Cw11 e   vss {cwire}
Cw12 xe  vss {cwire}
Cw13 q2b vss {cwire}
Cw14 xf  vss {cwire}
Cw15 q2  vss {cwire}
Cw16 modinb vss {cwire}
Cw17 xg  vss {cwire}
Cw18 yg  vss {cwire}
Cw19 g   vss {cwire}
Cw20 h   vss {cwire}
Cw21 xh  vss {cwire}
Cw22 xk  vss {cwire}
Cw23 ob  vss {cwire}
.ends div23
