* ---------------------------------------------------------------------------
* ring.sp  current-starved three-stage ring with fine tuning path
* ---------------------------------------------------------------------------
.subckt ring iband vctrl clk vdd vss

* ---------------------------------------------------------------------------
* Fine path
* ---------------------------------------------------------------------------
* The source resistor carries most of the control swing, so the gain follows
* 1/Rdeg and not the gm of the input device.
Nvtoi   fine   vctrl  degen  vss    nmos_lvt l=40n nfin=480  $ wide, so its gm stays well above 1/Rdeg
Rdeg    degen  vss    {1.7k*rscale}
Nfined  fine   fine   vdd    vdd    pmos_lvt l=40n nfin=80   $ about 1 uA a fin at vmid
Nfineo  iband  fine   vdd    vdd    pmos_lvt l=40n nfin=80   $ unity mirror into the ring supply

* ---------------------------------------------------------------------------
* Ring stages
* ---------------------------------------------------------------------------
* The stages draw their whole supply from iband, so the fin count sets the
* swing: 0.28 V at band 0 and 0.39 V at band 31 at typical.
N1n     b      a      vss    vss    nmos_lvt l=40n nfin=600
N1p     b      a      iband  iband  pmos_lvt l=40n nfin=600
N2n     c      b      vss    vss    nmos_lvt l=40n nfin=600
N2p     c      b      iband  iband  pmos_lvt l=40n nfin=600
N3n     a      c      vss    vss    nmos_lvt l=40n nfin=600
N3p     a      c      iband  iband  pmos_lvt l=40n nfin=600

* stage load
* These set the band plan. A channel capacitor in their place would follow
* Vt and vdd and move the bands by about 25 % between corners.
Cla     a      vss    {70f*cscale}
Clb     b      vss    {70f*cscale}
Clc     c      vss    {70f*cscale}

* ---------------------------------------------------------------------------
* Level restoring output
* ---------------------------------------------------------------------------
* Node a swings from vss to the ring supply only, which at band 0 is below
* the trip point of a vdd inverter. It is coupled into an inverter that
* biases itself at its own trip point.
Ccouple a      sense  {10f*cscale}
Rself   level  sense  {300k*rscale}
Nsensen level  sense  vss    vss    nmos_lvt l=20n nfin=2    $ small, it idles at its trip point
Nsensep level  sense  vdd    vdd    pmos_lvt l=20n nfin=2
Nclkn   clk    level  vss    vss    nmos_lvt l=20n nfin=3    $ two INVx2 inputs and the wire
Nclkp   clk    level  vdd    vdd    pmos_lvt l=20n nfin=3

* wire load
Cwa     a      vss    {cwire}
Cwb     b      vss    {cwire}
Cwc     c      vss    {cwire}
Cwsense sense  vss    {cwire}
Cwlevel level  vss    {cwire}
Cwfine  fine   vss    {cwire}
Cwdegen degen  vss    {cwire}
.ends ring
