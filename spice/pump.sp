* ---------------------------------------------------------------------------
* pump.sp  current-steering charge pump, code x 1.5 uA
* ---------------------------------------------------------------------------
* One binary bank sets the current. Degenerated pmos and nmos mirrors copy it
* to the source and the sink, so up/down matching rests on four groups of
* repeated devices rather than on every bank bit. Each group is split into
* six instances, each with its own source resistor, because a threshold
* offset averages down over separate devices but not over fins.
.subckt pump up upb dn dnb code4 code3 code2 code1 code0 nbias vctrl vdd vss

* ===========================================================================
* Code bank
* ===========================================================================
* 3 fins a unit on nbias at 0.5 uA a fin
Nbank4  bank4  nbias vss   vss nmos_lvt l=40n nfin=48
Nbank3  bank3  nbias vss   vss nmos_lvt l=40n nfin=24
Nbank2  bank2  nbias vss   vss nmos_lvt l=40n nfin=12
Nbank1  bank1  nbias vss   vss nmos_lvt l=40n nfin=6
Nbank0  bank0  nbias vss   vss nmos_lvt l=40n nfin=3

* code switches, one fin for two units keeps the bank saturated
Ncode4  pgate  code4 bank4 vss nmos_lvt l=20n nfin=8
Ncode3  pgate  code3 bank3 vss nmos_lvt l=20n nfin=4
Ncode2  pgate  code2 bank2 vss nmos_lvt l=20n nfin=2
Ncode1  pgate  code1 bank1 vss nmos_lvt l=20n nfin=1
Ncode0  pgate  code0 bank0 vss nmos_lvt l=20n nfin=1

* ===========================================================================
* Mirrors
* ===========================================================================
* pmos reference, six instances wide
Rpref   vdd    prefs {1.6k*rscale}
Npref   pgate  pgate prefs vdd pmos_lvt l=40n nfin=36

* up source, 60 mV across each resistor at code 24
Rup1    vdd    ups1  {9.6k*rscale}
Rup2    vdd    ups2  {9.6k*rscale}
Rup3    vdd    ups3  {9.6k*rscale}
Rup4    vdd    ups4  {9.6k*rscale}
Rup5    vdd    ups5  {9.6k*rscale}
Rup6    vdd    ups6  {9.6k*rscale}
Nup1    upnode pgate ups1  vdd pmos_lvt l=40n nfin=6
Nup2    upnode pgate ups2  vdd pmos_lvt l=40n nfin=6
Nup3    upnode pgate ups3  vdd pmos_lvt l=40n nfin=6
Nup4    upnode pgate ups4  vdd pmos_lvt l=40n nfin=6
Nup5    upnode pgate ups5  vdd pmos_lvt l=40n nfin=6
Nup6    upnode pgate ups6  vdd pmos_lvt l=40n nfin=6

* copy feeding the down reference
Rcopy1  vdd    cps1  {9.6k*rscale}
Rcopy2  vdd    cps2  {9.6k*rscale}
Rcopy3  vdd    cps3  {9.6k*rscale}
Rcopy4  vdd    cps4  {9.6k*rscale}
Rcopy5  vdd    cps5  {9.6k*rscale}
Rcopy6  vdd    cps6  {9.6k*rscale}
Ncopy1  ngate  pgate cps1  vdd pmos_lvt l=40n nfin=6
Ncopy2  ngate  pgate cps2  vdd pmos_lvt l=40n nfin=6
Ncopy3  ngate  pgate cps3  vdd pmos_lvt l=40n nfin=6
Ncopy4  ngate  pgate cps4  vdd pmos_lvt l=40n nfin=6
Ncopy5  ngate  pgate cps5  vdd pmos_lvt l=40n nfin=6
Ncopy6  ngate  pgate cps6  vdd pmos_lvt l=40n nfin=6

* nmos reference
Rnref1  nrs1   vss   {9.6k*rscale}
Rnref2  nrs2   vss   {9.6k*rscale}
Rnref3  nrs3   vss   {9.6k*rscale}
Rnref4  nrs4   vss   {9.6k*rscale}
Rnref5  nrs5   vss   {9.6k*rscale}
Rnref6  nrs6   vss   {9.6k*rscale}
Nnref1  ngate  ngate nrs1  vss nmos_lvt l=40n nfin=6
Nnref2  ngate  ngate nrs2  vss nmos_lvt l=40n nfin=6
Nnref3  ngate  ngate nrs3  vss nmos_lvt l=40n nfin=6
Nnref4  ngate  ngate nrs4  vss nmos_lvt l=40n nfin=6
Nnref5  ngate  ngate nrs5  vss nmos_lvt l=40n nfin=6
Nnref6  ngate  ngate nrs6  vss nmos_lvt l=40n nfin=6

* down sink
Rdn1    dns1   vss   {9.6k*rscale}
Rdn2    dns2   vss   {9.6k*rscale}
Rdn3    dns3   vss   {9.6k*rscale}
Rdn4    dns4   vss   {9.6k*rscale}
Rdn5    dns5   vss   {9.6k*rscale}
Rdn6    dns6   vss   {9.6k*rscale}
Ndn1    dnnode ngate dns1  vss nmos_lvt l=40n nfin=6
Ndn2    dnnode ngate dns2  vss nmos_lvt l=40n nfin=6
Ndn3    dnnode ngate dns3  vss nmos_lvt l=40n nfin=6
Ndn4    dnnode ngate dns4  vss nmos_lvt l=40n nfin=6
Ndn5    dnnode ngate dns5  vss nmos_lvt l=40n nfin=6
Ndn6    dnnode ngate dns6  vss nmos_lvt l=40n nfin=6

* ===========================================================================
* Steering
* ===========================================================================
* 20 fins hold the drop to about 30 mV at the slow window edges
Nupon   vctrl  upb   upnode vdd pmos_lvt l=20n nfin=20
Nupoff  dump   up    upnode vdd pmos_lvt l=20n nfin=20
Ndnon   vctrl  dn    dnnode vss nmos_lvt l=20n nfin=20
Ndnoff  dump   dnb   dnnode vss nmos_lvt l=20n nfin=20

* ===========================================================================
* Dump follower
* ===========================================================================
* Unity-gain OTA holding dump at vctrl. The 40 uA tail covers the full pump
* current that dump takes while only one side is on.
Nftail  ftail  nbias vss   vss nmos_lvt l=40n nfin=80
Nfinp   fmir   vctrl ftail vss nmos_lvt l=20n nfin=40  $ weak inversion, low vgs at VL
Nfinn   dump   dump  ftail vss nmos_lvt l=20n nfin=40
Nfmir   fmir   fmir  vdd   vdd pmos_lvt l=40n nfin=16
Nfout   dump   fmir  vdd   vdd pmos_lvt l=40n nfin=16
Cdump   dump   vss   {1p*cscale}

* wire load
Cw1  bank4  vss {cwire}
Cw2  bank3  vss {cwire}
Cw3  bank2  vss {cwire}
Cw4  bank1  vss {cwire}
Cw5  bank0  vss {cwire}
Cw6  pgate  vss {cwire}
Cw7  prefs  vss {cwire}
Cw8  ngate  vss {cwire}
Cw9  upnode vss {cwire}
Cw10 dnnode vss {cwire}
Cw11 dump   vss {cwire}
Cw12 ftail  vss {cwire}
Cw13 fmir   vss {cwire}
Cw14 ups1   vss {cwire}
Cw15 ups2   vss {cwire}
Cw16 ups3   vss {cwire}
Cw17 ups4   vss {cwire}
Cw18 ups5   vss {cwire}
Cw19 ups6   vss {cwire}
Cw20 cps1   vss {cwire}
Cw21 cps2   vss {cwire}
Cw22 cps3   vss {cwire}
Cw23 cps4   vss {cwire}
Cw24 cps5   vss {cwire}
Cw25 cps6   vss {cwire}
Cw26 nrs1   vss {cwire}
Cw27 nrs2   vss {cwire}
Cw28 nrs3   vss {cwire}
Cw29 nrs4   vss {cwire}
Cw30 nrs5   vss {cwire}
Cw31 nrs6   vss {cwire}
Cw32 dns1   vss {cwire}
Cw33 dns2   vss {cwire}
Cw34 dns3   vss {cwire}
Cw35 dns4   vss {cwire}
Cw36 dns5   vss {cwire}
Cw37 dns6   vss {cwire}
.ends pump
