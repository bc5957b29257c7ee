* ---------------------------------------------------------------------------
* window_comp.sp  clocked window comparator on vc1
* ---------------------------------------------------------------------------
.subckt window_comp vc1 ref vmid above below vdd vss

* ===========================================================================
* Ladder
* ===========================================================================
* The 400 ohm string gives vmid a 100 ohm source, low enough for the preset
* to settle 14 pF in 16 ns at slow. It draws 1.75 mA at typical.
Rtop    vdd    vh    {140*rscale}
Rhigh   vh     vmid  {60*rscale}
Rlow    vmid   vl    {60*rscale}
Rbottom vl     vss   {140*rscale}

* clock for the nmos comparator
Nrefbp  refb   ref   vdd   vdd pmos_lvt l=20n nfin=2
Nrefbn  refb   ref   vss   vss nmos_lvt l=20n nfin=2

* ===========================================================================
* above: vc1 against VH
* ===========================================================================
* nmos StrongARM, resets while ref is high and decides on its falling edge.
* Three input instances a side average the threshold offset.
Nhitail hitail refb  vss    vss nmos_lvt l=20n nfin=4
Nhiina1 hia    vc1   hitail vss nmos_lvt l=20n nfin=2
Nhiina2 hia    vc1   hitail vss nmos_lvt l=20n nfin=2
Nhiina3 hia    vc1   hitail vss nmos_lvt l=20n nfin=2
Nhiinb1 hib    vh    hitail vss nmos_lvt l=20n nfin=2
Nhiinb2 hib    vh    hitail vss nmos_lvt l=20n nfin=2
Nhiinb3 hib    vh    hitail vss nmos_lvt l=20n nfin=2

* latch and reset
Nhilna  hiouta hioutb hia   vss nmos_lvt l=20n nfin=2
Nhilnb  hioutb hiouta hib   vss nmos_lvt l=20n nfin=2
Nhilpa  hiouta hioutb vdd   vdd pmos_lvt l=20n nfin=2
Nhilpb  hioutb hiouta vdd   vdd pmos_lvt l=20n nfin=2
Nhirsta hiouta refb  vdd    vdd pmos_lvt l=20n nfin=1
Nhirstb hioutb refb  vdd    vdd pmos_lvt l=20n nfin=1

* hold until the next falling edge, set devices overpower the keeper
Nhiseta above  hiouta vdd   vdd pmos_lvt l=20n nfin=2
Nhisetb aboveb hioutb vdd   vdd pmos_lvt l=20n nfin=2
Nhiqp   above  aboveb vdd   vdd pmos_lvt l=20n nfin=1
Nhiqn   above  aboveb vss   vss nmos_lvt l=20n nfin=1
Nhiqbp  aboveb above  vdd   vdd pmos_lvt l=20n nfin=1
Nhiqbn  aboveb above  vss   vss nmos_lvt l=20n nfin=1

* ===========================================================================
* below: vc1 against VL
* ===========================================================================
* pmos StrongARM, since VL leaves an nmos pair no headroom
Nlotail lotail ref   vdd    vdd pmos_lvt l=20n nfin=4
Nloina1 loa    vc1   lotail vdd pmos_lvt l=20n nfin=2
Nloina2 loa    vc1   lotail vdd pmos_lvt l=20n nfin=2
Nloina3 loa    vc1   lotail vdd pmos_lvt l=20n nfin=2
Nloinb1 lob    vl    lotail vdd pmos_lvt l=20n nfin=2
Nloinb2 lob    vl    lotail vdd pmos_lvt l=20n nfin=2
Nloinb3 lob    vl    lotail vdd pmos_lvt l=20n nfin=2

* latch and reset
Nlolpa  loouta looutb loa   vdd pmos_lvt l=20n nfin=2
Nlolpb  looutb loouta lob   vdd pmos_lvt l=20n nfin=2
Nlolna  loouta looutb vss   vss nmos_lvt l=20n nfin=2
Nlolnb  looutb loouta vss   vss nmos_lvt l=20n nfin=2
Nlorsta loouta ref   vss    vss nmos_lvt l=20n nfin=1
Nlorstb looutb ref   vss    vss nmos_lvt l=20n nfin=1

* hold until the next falling edge
Nloseta belowb loouta vss   vss nmos_lvt l=20n nfin=2
Nlosetb below  looutb vss   vss nmos_lvt l=20n nfin=2
Nloqp   below  belowb vdd   vdd pmos_lvt l=20n nfin=1
Nloqn   below  belowb vss   vss nmos_lvt l=20n nfin=1
Nloqbp  belowb below  vdd   vdd pmos_lvt l=20n nfin=1
Nloqbn  belowb below  vss   vss nmos_lvt l=20n nfin=1

* wire load
Cw1  vh     vss {cwire}
Cw2  vl     vss {cwire}
Cw3  refb   vss {cwire}
Cw4  hitail vss {cwire}
Cw5  hia    vss {cwire}
Cw6  hib    vss {cwire}
Cw7  hiouta vss {cwire}
Cw8  hioutb vss {cwire}
Cw9  aboveb vss {cwire}
Cw10 lotail vss {cwire}
Cw11 loa    vss {cwire}
Cw12 lob    vss {cwire}
Cw13 loouta vss {cwire}
Cw14 looutb vss {cwire}
Cw15 belowb vss {cwire}
.ends window_comp
