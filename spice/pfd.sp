* ---------------------------------------------------------------------------
* pfd.sp  tristate phase-frequency detector with delayed reset
* ---------------------------------------------------------------------------
* Each side is a NOR latch set by its input edge, so every output can only
* rise once its partner has fallen. The up pair drives pmos steering switches
* and keeps them from both being off. The down pair is the same latch followed
* by two inverters, which turns the order round for the nmos switches.
.subckt pfd ref fb rst up upb dn dnb vdd vss

* ===========================================================================
* ref side
* ===========================================================================

* arm, precharged while ref is low
Nuarmp  uarm  ref   vdd   vdd pmos_lvt l=20n nfin=1
Nuarmn  uarm  clr   vss   vss nmos_lvt l=20n nfin=2  $ wins over the precharge

* set on ref and arm, hold on up
Nusetn1 upb   ref   uset  vss nmos_lvt l=20n nfin=2
Nusetn2 uset  uarm  vss   vss nmos_lvt l=20n nfin=2
Nuholdn upb   up    vss   vss nmos_lvt l=20n nfin=2
Nusetp1 uaoi  ref   vdd   vdd pmos_lvt l=20n nfin=2
Nusetp2 uaoi  uarm  vdd   vdd pmos_lvt l=20n nfin=2
Nuholdp upb   up    uaoi  vdd pmos_lvt l=20n nfin=2

* up, cleared by clr
Nunorp1 unor  clr   vdd   vdd pmos_lvt l=20n nfin=3  $ series pair, widened for the rising edge
Nunorp2 up    upb   unor  vdd pmos_lvt l=20n nfin=3
Nunorn1 up    clr   vss   vss nmos_lvt l=20n nfin=1
Nunorn2 up    upb   vss   vss nmos_lvt l=20n nfin=1

* ===========================================================================
* fb side
* ===========================================================================

* arm, precharged while fb is low
Ndarmp  darm  fb    vdd   vdd pmos_lvt l=20n nfin=1
Ndarmn  darm  clr   vss   vss nmos_lvt l=20n nfin=2  $ wins over the precharge

* set on fb and arm, hold on dq
Ndsetn1 dqb   fb    dset  vss nmos_lvt l=20n nfin=2
Ndsetn2 dset  darm  vss   vss nmos_lvt l=20n nfin=2
Ndholdn dqb   dq    vss   vss nmos_lvt l=20n nfin=2
Ndsetp1 daoi  fb    vdd   vdd pmos_lvt l=20n nfin=2
Ndsetp2 daoi  darm  vdd   vdd pmos_lvt l=20n nfin=2
Ndholdp dqb   dq    daoi  vdd pmos_lvt l=20n nfin=2

* dq, cleared by clr
Ndnorp1 dnor  clr   vdd   vdd pmos_lvt l=20n nfin=3  $ series pair, widened for the rising edge
Ndnorp2 dq    dqb   dnor  vdd pmos_lvt l=20n nfin=3
Ndnorn1 dq    clr   vss   vss nmos_lvt l=20n nfin=1
Ndnorn2 dq    dqb   vss   vss nmos_lvt l=20n nfin=1

* down outputs, each drives 20 switch fins
Ndnp    dn    dqb   vdd   vdd pmos_lvt l=20n nfin=2
Ndnn    dn    dqb   vss   vss nmos_lvt l=20n nfin=2
Ndnbp   dnb   dq    vdd   vdd pmos_lvt l=20n nfin=2
Ndnbn   dnb   dq    vss   vss nmos_lvt l=20n nfin=2

* ===========================================================================
* Reset
* ===========================================================================
* clr = up.dn + rst. Minimum gates in the AOI and the inverter give about
* 40 ps of up pulse with both inputs aligned.
Nrpup   rp1   up    vdd   vdd pmos_lvt l=20n nfin=1
Nrpdn   rp1   dn    vdd   vdd pmos_lvt l=20n nfin=1
Nrprst  clrb  rst   rp1   vdd pmos_lvt l=20n nfin=1
Nrnup   clrb  up    rn1   vss nmos_lvt l=20n nfin=1
Nrndn   rn1   dn    vss   vss nmos_lvt l=20n nfin=1
Nrnrst  clrb  rst   vss   vss nmos_lvt l=20n nfin=1
Nclrp   clr   clrb  vdd   vdd pmos_lvt l=20n nfin=1
Nclrn   clr   clrb  vss   vss nmos_lvt l=20n nfin=1

* wire load
Cw1  uarm vss {cwire}
Cw2  uset vss {cwire}
Cw3  uaoi vss {cwire}
Cw4  unor vss {cwire}
Cw5  darm vss {cwire}
Cw6  dset vss {cwire}
Cw7  daoi vss {cwire}
Cw8  dnor vss {cwire}
Cw9  dq   vss {cwire}
Cw10 dqb  vss {cwire}
Cw11 rp1  vss {cwire}
Cw12 rn1  vss {cwire}
Cw13 clrb vss {cwire}
Cw14 clr  vss {cwire}
.ends pfd
