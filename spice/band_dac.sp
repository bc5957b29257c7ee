* ---------------------------------------------------------------------------
* band_dac.sp  binary band current DAC of repeated units
* ---------------------------------------------------------------------------
.subckt band_dac band4 band3 band2 band1 band0 pbias iband vdd vss

* band inverters
Ninv4n  band4_b  band4  vss  vss  nmos_lvt l=20n nfin=2
Ninv4p  band4_b  band4  vdd  vdd  pmos_lvt l=20n nfin=2
Ninv3n  band3_b  band3  vss  vss  nmos_lvt l=20n nfin=2
Ninv3p  band3_b  band3  vdd  vdd  pmos_lvt l=20n nfin=2
Ninv2n  band2_b  band2  vss  vss  nmos_lvt l=20n nfin=2
Ninv2p  band2_b  band2  vdd  vdd  pmos_lvt l=20n nfin=2
Ninv1n  band1_b  band1  vss  vss  nmos_lvt l=20n nfin=2
Ninv1p  band1_b  band1  vdd  vdd  pmos_lvt l=20n nfin=2
Ninv0n  band0_b  band0  vss  vss  nmos_lvt l=20n nfin=2
Ninv0p  band0_b  band0  vdd  vdd  pmos_lvt l=20n nfin=2

* offset units
Noffset  iband  pbias  vdd  vdd  pmos_lvt l=40n nfin=300  $ band 0 at 2.0 GHz with the fine path at vmid

* ---------------------------------------------------------------------------
* Unit cells
* ---------------------------------------------------------------------------
* Bit k switches 2^k identical cells. A cell is 72 fins on pbias, about
* 38 uA or 180 MHz at mid range. Its switch drops about 70 mV, which leaves
* the source over 0.18 V at band 31 in every corner.

* bit 0
Nsrc1  unit1  pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw1   iband  band0_b  unit1  vdd  pmos_lvt l=20n nfin=8

* bit 1
Nsrc2  unit2  pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw2   iband  band1_b  unit2  vdd  pmos_lvt l=20n nfin=8
Nsrc3  unit3  pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw3   iband  band1_b  unit3  vdd  pmos_lvt l=20n nfin=8

* bit 2
Nsrc4  unit4  pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw4   iband  band2_b  unit4  vdd  pmos_lvt l=20n nfin=8
Nsrc5  unit5  pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw5   iband  band2_b  unit5  vdd  pmos_lvt l=20n nfin=8
Nsrc6  unit6  pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw6   iband  band2_b  unit6  vdd  pmos_lvt l=20n nfin=8
Nsrc7  unit7  pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw7   iband  band2_b  unit7  vdd  pmos_lvt l=20n nfin=8

* bit 3
Nsrc8  unit8  pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw8   iband  band3_b  unit8  vdd  pmos_lvt l=20n nfin=8
Nsrc9  unit9  pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw9   iband  band3_b  unit9  vdd  pmos_lvt l=20n nfin=8
Nsrc10 unit10 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw10  iband  band3_b  unit10 vdd  pmos_lvt l=20n nfin=8
Nsrc11 unit11 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw11  iband  band3_b  unit11 vdd  pmos_lvt l=20n nfin=8
Nsrc12 unit12 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw12  iband  band3_b  unit12 vdd  pmos_lvt l=20n nfin=8
Nsrc13 unit13 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw13  iband  band3_b  unit13 vdd  pmos_lvt l=20n nfin=8
Nsrc14 unit14 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw14  iband  band3_b  unit14 vdd  pmos_lvt l=20n nfin=8
Nsrc15 unit15 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw15  iband  band3_b  unit15 vdd  pmos_lvt l=20n nfin=8

* bit 4
Nsrc16 unit16 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw16  iband  band4_b  unit16 vdd  pmos_lvt l=20n nfin=8
Nsrc17 unit17 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw17  iband  band4_b  unit17 vdd  pmos_lvt l=20n nfin=8
Nsrc18 unit18 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw18  iband  band4_b  unit18 vdd  pmos_lvt l=20n nfin=8
Nsrc19 unit19 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw19  iband  band4_b  unit19 vdd  pmos_lvt l=20n nfin=8
Nsrc20 unit20 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw20  iband  band4_b  unit20 vdd  pmos_lvt l=20n nfin=8
Nsrc21 unit21 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw21  iband  band4_b  unit21 vdd  pmos_lvt l=20n nfin=8
Nsrc22 unit22 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw22  iband  band4_b  unit22 vdd  pmos_lvt l=20n nfin=8
Nsrc23 unit23 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw23  iband  band4_b  unit23 vdd  pmos_lvt l=20n nfin=8
Nsrc24 unit24 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw24  iband  band4_b  unit24 vdd  pmos_lvt l=20n nfin=8
Nsrc25 unit25 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw25  iband  band4_b  unit25 vdd  pmos_lvt l=20n nfin=8
Nsrc26 unit26 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw26  iband  band4_b  unit26 vdd  pmos_lvt l=20n nfin=8
Nsrc27 unit27 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw27  iband  band4_b  unit27 vdd  pmos_lvt l=20n nfin=8
Nsrc28 unit28 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw28  iband  band4_b  unit28 vdd  pmos_lvt l=20n nfin=8
Nsrc29 unit29 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw29  iband  band4_b  unit29 vdd  pmos_lvt l=20n nfin=8
Nsrc30 unit30 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw30  iband  band4_b  unit30 vdd  pmos_lvt l=20n nfin=8
Nsrc31 unit31 pbias     vdd    vdd  pmos_lvt l=40n nfin=72
Nsw31  iband  band4_b  unit31 vdd  pmos_lvt l=20n nfin=8

* wire load
Cwb4   band4_b  vss  {cwire}
Cwb3   band3_b  vss  {cwire}
Cwb2   band2_b  vss  {cwire}
Cwb1   band1_b  vss  {cwire}
Cwb0   band0_b  vss  {cwire}
Cwu1   unit1    vss  {cwire}
Cwu2   unit2    vss  {cwire}
Cwu3   unit3    vss  {cwire}
Cwu4   unit4    vss  {cwire}
Cwu5   unit5    vss  {cwire}
Cwu6   unit6    vss  {cwire}
Cwu7   unit7    vss  {cwire}
Cwu8   unit8    vss  {cwire}
Cwu9   unit9    vss  {cwire}
Cwu10  unit10   vss  {cwire}
Cwu11  unit11   vss  {cwire}
Cwu12  unit12   vss  {cwire}
Cwu13  unit13   vss  {cwire}
Cwu14  unit14   vss  {cwire}
Cwu15  unit15   vss  {cwire}
Cwu16  unit16   vss  {cwire}
Cwu17  unit17   vss  {cwire}
Cwu18  unit18   vss  {cwire}
Cwu19  unit19   vss  {cwire}
Cwu20  unit20   vss  {cwire}
Cwu21  unit21   vss  {cwire}
Cwu22  unit22   vss  {cwire}
Cwu23  unit23   vss  {cwire}
Cwu24  unit24   vss  {cwire}
Cwu25  unit25   vss  {cwire}
Cwu26  unit26   vss  {cwire}
Cwu27  unit27   vss  {cwire}
Cwu28  unit28   vss  {cwire}
Cwu29  unit29   vss  {cwire}
Cwu30  unit30   vss  {cwire}
Cwu31  unit31   vss  {cwire}
.ends band_dac
