* ---------------------------------------------------------------------------
* loop_filter.sp  second-order passive filter with preset to vmid
* ---------------------------------------------------------------------------
.subckt loop_filter vctrl vc1 preset vmid vdd vss

* filter
Rzero   vctrl  vc1     {10.5k*rscale}
C1      vc1    vss     {14p*cscale}
C2      vctrl  vss     {0.7p*cscale}

* preset polarity for the pmos gates
Npresbp presetb preset vdd  vdd pmos_lvt l=20n nfin=8
Npresbn presetb preset vss  vss nmos_lvt l=20n nfin=4

* vc1 gate
* About 30 ohm at slow, so C1 settles through the ladder's 100 ohm tap. Off,
* the gates leak 2.5 nA at 125 C, which moves C1 by under 1 uV a cycle.
Nvc1n   vc1    preset  vmid vss nmos_lvt l=20n nfin=400
Nvc1p   vc1    presetb vmid vdd pmos_lvt l=20n nfin=400

* vctrl gate, sized for C2
Nvctrln vctrl  preset  vmid vss nmos_lvt l=20n nfin=40
Nvctrlp vctrl  presetb vmid vdd pmos_lvt l=20n nfin=40

* wire load
Cw1     presetb vss    {cwire}
.ends loop_filter
