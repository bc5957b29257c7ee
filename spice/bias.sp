* ---------------------------------------------------------------------------
* bias.sp  reference mirror for pump, band DAC and ring
* ---------------------------------------------------------------------------
.subckt bias ibias nbias pbias vdd vss

* nmos reference
* 20 fins at 10 uA sets 0.5 uA a fin for every l=40n mirror on nbias
Nref   ibias ibias vss vss nmos_lvt l=40n nfin=20
Rnb    ibias nbias {100*rscale}  $ keeps the tile pin off the gate line

* pmos reference
* same density, so a l=40n pmos on pbias carries 0.5 uA a fin
Nnp    pbias nbias vss vss nmos_lvt l=40n nfin=20
Npref  pbias pbias vdd vdd pmos_lvt l=40n nfin=20
.ends bias
