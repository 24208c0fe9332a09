* ----------------------------------------------------------------------------
* dco.sp   binary-weighted tristate ring oscillator
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- band cells
* One stage of band ring k: a three-high slvt inverter into a transmission gate,
* after Pokharel et al., Design of Highly Linear, 1GHz 8-bit Digitally Controlled
* Ring Oscillator with Wide Tuning Range in 0.18um CMOS Process, section III. The
* gate is the only switch, so a ring that is off loads the shared nodes exactly as
* one that is on. Cell k has 2^k units of 5 fins on every device.

.subckt dco_cell0 in out nctl pctl vdd vss
Np1  p1   in    vdd  vdd  pmos_slvt nfin=5    l=20n  $ 1 unit of 5 fins, three in series for a 60 nm channel (kit tables, section 2.3)
Np2  p2   in    p1   vdd  pmos_slvt nfin=5    l=20n  $ as Np1
Np3  y    in    p2   vdd  pmos_slvt nfin=5    l=20n  $ as Np1
Nn1  n1   in    vss  vss  nmos_slvt nfin=5    l=20n  $ equal to Np1
Nn2  n2   in    n1   vss  nmos_slvt nfin=5    l=20n  $ as Nn1
Nn3  y    in    n2   vss  nmos_slvt nfin=5    l=20n  $ as Nn1
Ntn  y    nctl  out  vss  nmos_slvt nfin=5    l=20n  $ as wide as the inverter, a third of the stage delay (kit tables, section 3.3)
Ntp  y    pctl  out  vdd  pmos_slvt nfin=5    l=20n  $ as Ntn
Cw_p1  p1   vss  {cwire}
Cw_p2  p2   vss  {cwire}
Cw_y   y    vss  {cwire}
Cw_n1  n1   vss  {cwire}
Cw_n2  n2   vss  {cwire}
.ends

.subckt dco_cell1 in out nctl pctl vdd vss
Np1  p1   in    vdd  vdd  pmos_slvt nfin=10   l=20n  $ 2 units of 5 fins
Np2  p2   in    p1   vdd  pmos_slvt nfin=10   l=20n  $ as Np1
Np3  y    in    p2   vdd  pmos_slvt nfin=10   l=20n  $ as Np1
Nn1  n1   in    vss  vss  nmos_slvt nfin=10   l=20n  $ equal to Np1
Nn2  n2   in    n1   vss  nmos_slvt nfin=10   l=20n  $ as Nn1
Nn3  y    in    n2   vss  nmos_slvt nfin=10   l=20n  $ as Nn1
Ntn  y    nctl  out  vss  nmos_slvt nfin=10   l=20n  $ as wide as the inverter, a third of the stage delay (kit tables, section 3.3)
Ntp  y    pctl  out  vdd  pmos_slvt nfin=10   l=20n  $ as Ntn
Cw_p1  p1   vss  {cwire}
Cw_p2  p2   vss  {cwire}
Cw_y   y    vss  {cwire}
Cw_n1  n1   vss  {cwire}
Cw_n2  n2   vss  {cwire}
.ends

.subckt dco_cell2 in out nctl pctl vdd vss
Np1  p1   in    vdd  vdd  pmos_slvt nfin=20   l=20n  $ 4 units of 5 fins
Np2  p2   in    p1   vdd  pmos_slvt nfin=20   l=20n  $ as Np1
Np3  y    in    p2   vdd  pmos_slvt nfin=20   l=20n  $ as Np1
Nn1  n1   in    vss  vss  nmos_slvt nfin=20   l=20n  $ equal to Np1
Nn2  n2   in    n1   vss  nmos_slvt nfin=20   l=20n  $ as Nn1
Nn3  y    in    n2   vss  nmos_slvt nfin=20   l=20n  $ as Nn1
Ntn  y    nctl  out  vss  nmos_slvt nfin=20   l=20n  $ as wide as the inverter, a third of the stage delay (kit tables, section 3.3)
Ntp  y    pctl  out  vdd  pmos_slvt nfin=20   l=20n  $ as Ntn
Cw_p1  p1   vss  {cwire}
Cw_p2  p2   vss  {cwire}
Cw_y   y    vss  {cwire}
Cw_n1  n1   vss  {cwire}
Cw_n2  n2   vss  {cwire}
.ends

.subckt dco_cell3 in out nctl pctl vdd vss
Np1  p1   in    vdd  vdd  pmos_slvt nfin=40   l=20n  $ 8 units of 5 fins
Np2  p2   in    p1   vdd  pmos_slvt nfin=40   l=20n  $ as Np1
Np3  y    in    p2   vdd  pmos_slvt nfin=40   l=20n  $ as Np1
Nn1  n1   in    vss  vss  nmos_slvt nfin=40   l=20n  $ equal to Np1
Nn2  n2   in    n1   vss  nmos_slvt nfin=40   l=20n  $ as Nn1
Nn3  y    in    n2   vss  nmos_slvt nfin=40   l=20n  $ as Nn1
Ntn  y    nctl  out  vss  nmos_slvt nfin=40   l=20n  $ as wide as the inverter, a third of the stage delay (kit tables, section 3.3)
Ntp  y    pctl  out  vdd  pmos_slvt nfin=40   l=20n  $ as Ntn
Cw_p1  p1   vss  {cwire}
Cw_p2  p2   vss  {cwire}
Cw_y   y    vss  {cwire}
Cw_n1  n1   vss  {cwire}
Cw_n2  n2   vss  {cwire}
.ends

.subckt dco_cell4 in out nctl pctl vdd vss
Np1  p1   in    vdd  vdd  pmos_slvt nfin=80   l=20n  $ 16 units of 5 fins
Np2  p2   in    p1   vdd  pmos_slvt nfin=80   l=20n  $ as Np1
Np3  y    in    p2   vdd  pmos_slvt nfin=80   l=20n  $ as Np1
Nn1  n1   in    vss  vss  nmos_slvt nfin=80   l=20n  $ equal to Np1
Nn2  n2   in    n1   vss  nmos_slvt nfin=80   l=20n  $ as Nn1
Nn3  y    in    n2   vss  nmos_slvt nfin=80   l=20n  $ as Nn1
Ntn  y    nctl  out  vss  nmos_slvt nfin=80   l=20n  $ as wide as the inverter, a third of the stage delay (kit tables, section 3.3)
Ntp  y    pctl  out  vdd  pmos_slvt nfin=80   l=20n  $ as Ntn
Cw_p1  p1   vss  {cwire}
Cw_p2  p2   vss  {cwire}
Cw_y   y    vss  {cwire}
Cw_n1  n1   vss  {cwire}
Cw_n2  n2   vss  {cwire}
.ends

.subckt dco_cell5 in out nctl pctl vdd vss
Np1  p1   in    vdd  vdd  pmos_slvt nfin=160  l=20n  $ 32 units of 5 fins
Np2  p2   in    p1   vdd  pmos_slvt nfin=160  l=20n  $ as Np1
Np3  y    in    p2   vdd  pmos_slvt nfin=160  l=20n  $ as Np1
Nn1  n1   in    vss  vss  nmos_slvt nfin=160  l=20n  $ equal to Np1
Nn2  n2   in    n1   vss  nmos_slvt nfin=160  l=20n  $ as Nn1
Nn3  y    in    n2   vss  nmos_slvt nfin=160  l=20n  $ as Nn1
Ntn  y    nctl  out  vss  nmos_slvt nfin=160  l=20n  $ as wide as the inverter, a third of the stage delay (kit tables, section 3.3)
Ntp  y    pctl  out  vdd  pmos_slvt nfin=160  l=20n  $ as Ntn
Cw_p1  p1   vss  {cwire}
Cw_p2  p2   vss  {cwire}
Cw_y   y    vss  {cwire}
Cw_n1  n1   vss  {cwire}
Cw_n2  n2   vss  {cwire}
.ends

.subckt dco_cell6 in out nctl pctl vdd vss
Np1  p1   in    vdd  vdd  pmos_slvt nfin=320  l=20n  $ 64 units of 5 fins
Np2  p2   in    p1   vdd  pmos_slvt nfin=320  l=20n  $ as Np1
Np3  y    in    p2   vdd  pmos_slvt nfin=320  l=20n  $ as Np1
Nn1  n1   in    vss  vss  nmos_slvt nfin=320  l=20n  $ equal to Np1
Nn2  n2   in    n1   vss  nmos_slvt nfin=320  l=20n  $ as Nn1
Nn3  y    in    n2   vss  nmos_slvt nfin=320  l=20n  $ as Nn1
Ntn  y    nctl  out  vss  nmos_slvt nfin=320  l=20n  $ as wide as the inverter, a third of the stage delay (kit tables, section 3.3)
Ntp  y    pctl  out  vdd  pmos_slvt nfin=320  l=20n  $ as Ntn
Cw_p1  p1   vss  {cwire}
Cw_p2  p2   vss  {cwire}
Cw_y   y    vss  {cwire}
Cw_n1  n1   vss  {cwire}
Cw_n2  n2   vss  {cwire}
.ends

.subckt dco_cell7 in out nctl pctl vdd vss
Np1  p1   in    vdd  vdd  pmos_slvt nfin=640  l=20n  $ 128 units of 5 fins
Np2  p2   in    p1   vdd  pmos_slvt nfin=640  l=20n  $ as Np1
Np3  y    in    p2   vdd  pmos_slvt nfin=640  l=20n  $ as Np1
Nn1  n1   in    vss  vss  nmos_slvt nfin=640  l=20n  $ equal to Np1
Nn2  n2   in    n1   vss  nmos_slvt nfin=640  l=20n  $ as Nn1
Nn3  y    in    n2   vss  nmos_slvt nfin=640  l=20n  $ as Nn1
Ntn  y    nctl  out  vss  nmos_slvt nfin=640  l=20n  $ as wide as the inverter, a third of the stage delay (kit tables, section 3.3)
Ntp  y    pctl  out  vdd  pmos_slvt nfin=640  l=20n  $ as Ntn
Cw_p1  p1   vss  {cwire}
Cw_p2  p2   vss  {cwire}
Cw_y   y    vss  {cwire}
Cw_n1  n1   vss  {cwire}
Cw_n2  n2   vss  {cwire}
.ends

.subckt dco band7 band6 band5 band4 band3 band2 band1 band0 pfine nfine en tap_div tap_buf vdd vss

* ---------------------------------------------------------------- enable and band select
* Ring k is on when band k and en are both high. The NAND stays small because a
* wide series pair left idle at ff_cold floats its middle node and stalls the
* operating point. The decoupling on each select line holds it within a few mV
* of its rail against the kick of the gates it drives.
Nenp     enb    en     vdd    vdd  pmos_rvt  nfin=2    l=20n  $ 2 fins: enb is static in use, it drives the fine ring's p gates and two pulls
Nenn     enb    en     vss    vss  nmos_rvt  nfin=2    l=20n  $ as Nenp

Ns7pa    sel7b  band7  vdd    vdd  pmos_lvt  nfin=20   l=20n  $ NAND of band7 and en, 20 fins: fanout near 8 on the drivers
Ns7pb    sel7b  en     vdd    vdd  pmos_lvt  nfin=20   l=20n  $ as Ns7pa
Ns7na    sel7b  band7  sm7    vss  nmos_lvt  nfin=20   l=20n  $ as Ns7pa, lvt keeps sm7 defined when idle
Ns7nb    sm7    en     vss    vss  nmos_lvt  nfin=20   l=20n  $ as Ns7na, in series
Ns7ip    nctl7  sel7b  vdd    vdd  pmos_rvt  nfin=160  l=20n  $ 160 fins: a quarter of one gate's, the line settles within 0.3 ns of a band change
Ns7in    nctl7  sel7b  vss    vss  nmos_rvt  nfin=160  l=20n  $ as Ns7ip
Ns7jp    pctl7  nctl7  vdd    vdd  pmos_rvt  nfin=160  l=20n  $ as Ns7ip
Ns7jn    pctl7  nctl7  vss    vss  nmos_rvt  nfin=160  l=20n  $ as Ns7ip
Cs7n     nctl7  vss    {640f*cscale}
Cs7p     pctl7  vss    {640f*cscale}

Ns6pa    sel6b  band6  vdd    vdd  pmos_lvt  nfin=10   l=20n  $ NAND of band6 and en, 10 fins: fanout near 8 on the drivers
Ns6pb    sel6b  en     vdd    vdd  pmos_lvt  nfin=10   l=20n  $ as Ns6pa
Ns6na    sel6b  band6  sm6    vss  nmos_lvt  nfin=10   l=20n  $ as Ns6pa, lvt keeps sm6 defined when idle
Ns6nb    sm6    en     vss    vss  nmos_lvt  nfin=10   l=20n  $ as Ns6na, in series
Ns6ip    nctl6  sel6b  vdd    vdd  pmos_rvt  nfin=80   l=20n  $ 80 fins: a quarter of one gate's, the line settles within 0.3 ns of a band change
Ns6in    nctl6  sel6b  vss    vss  nmos_rvt  nfin=80   l=20n  $ as Ns6ip
Ns6jp    pctl6  nctl6  vdd    vdd  pmos_rvt  nfin=80   l=20n  $ as Ns6ip
Ns6jn    pctl6  nctl6  vss    vss  nmos_rvt  nfin=80   l=20n  $ as Ns6ip
Cs6n     nctl6  vss    {320f*cscale}
Cs6p     pctl6  vss    {320f*cscale}

Ns5pa    sel5b  band5  vdd    vdd  pmos_lvt  nfin=5    l=20n  $ NAND of band5 and en, 5 fins: fanout near 8 on the drivers
Ns5pb    sel5b  en     vdd    vdd  pmos_lvt  nfin=5    l=20n  $ as Ns5pa
Ns5na    sel5b  band5  sm5    vss  nmos_lvt  nfin=5    l=20n  $ as Ns5pa, lvt keeps sm5 defined when idle
Ns5nb    sm5    en     vss    vss  nmos_lvt  nfin=5    l=20n  $ as Ns5na, in series
Ns5ip    nctl5  sel5b  vdd    vdd  pmos_rvt  nfin=40   l=20n  $ 40 fins: a quarter of one gate's, the line settles within 0.3 ns of a band change
Ns5in    nctl5  sel5b  vss    vss  nmos_rvt  nfin=40   l=20n  $ as Ns5ip
Ns5jp    pctl5  nctl5  vdd    vdd  pmos_rvt  nfin=40   l=20n  $ as Ns5ip
Ns5jn    pctl5  nctl5  vss    vss  nmos_rvt  nfin=40   l=20n  $ as Ns5ip
Cs5n     nctl5  vss    {160f*cscale}
Cs5p     pctl5  vss    {160f*cscale}

Ns4pa    sel4b  band4  vdd    vdd  pmos_lvt  nfin=2    l=20n  $ NAND of band4 and en, 2 fins: fanout near 8 on the drivers
Ns4pb    sel4b  en     vdd    vdd  pmos_lvt  nfin=2    l=20n  $ as Ns4pa
Ns4na    sel4b  band4  sm4    vss  nmos_lvt  nfin=2    l=20n  $ as Ns4pa, lvt keeps sm4 defined when idle
Ns4nb    sm4    en     vss    vss  nmos_lvt  nfin=2    l=20n  $ as Ns4na, in series
Ns4ip    nctl4  sel4b  vdd    vdd  pmos_rvt  nfin=20   l=20n  $ 20 fins: a quarter of one gate's, the line settles within 0.3 ns of a band change
Ns4in    nctl4  sel4b  vss    vss  nmos_rvt  nfin=20   l=20n  $ as Ns4ip
Ns4jp    pctl4  nctl4  vdd    vdd  pmos_rvt  nfin=20   l=20n  $ as Ns4ip
Ns4jn    pctl4  nctl4  vss    vss  nmos_rvt  nfin=20   l=20n  $ as Ns4ip
Cs4n     nctl4  vss    {80f*cscale}
Cs4p     pctl4  vss    {80f*cscale}

Ns3pa    sel3b  band3  vdd    vdd  pmos_lvt  nfin=2    l=20n  $ NAND of band3 and en, 2 fins: fanout near 8 on the drivers
Ns3pb    sel3b  en     vdd    vdd  pmos_lvt  nfin=2    l=20n  $ as Ns3pa
Ns3na    sel3b  band3  sm3    vss  nmos_lvt  nfin=2    l=20n  $ as Ns3pa, lvt keeps sm3 defined when idle
Ns3nb    sm3    en     vss    vss  nmos_lvt  nfin=2    l=20n  $ as Ns3na, in series
Ns3ip    nctl3  sel3b  vdd    vdd  pmos_rvt  nfin=10   l=20n  $ 10 fins: a quarter of one gate's, the line settles within 0.3 ns of a band change
Ns3in    nctl3  sel3b  vss    vss  nmos_rvt  nfin=10   l=20n  $ as Ns3ip
Ns3jp    pctl3  nctl3  vdd    vdd  pmos_rvt  nfin=10   l=20n  $ as Ns3ip
Ns3jn    pctl3  nctl3  vss    vss  nmos_rvt  nfin=10   l=20n  $ as Ns3ip
Cs3n     nctl3  vss    {40f*cscale}
Cs3p     pctl3  vss    {40f*cscale}

Ns2pa    sel2b  band2  vdd    vdd  pmos_lvt  nfin=2    l=20n  $ NAND of band2 and en, 2 fins: fanout near 8 on the drivers
Ns2pb    sel2b  en     vdd    vdd  pmos_lvt  nfin=2    l=20n  $ as Ns2pa
Ns2na    sel2b  band2  sm2    vss  nmos_lvt  nfin=2    l=20n  $ as Ns2pa, lvt keeps sm2 defined when idle
Ns2nb    sm2    en     vss    vss  nmos_lvt  nfin=2    l=20n  $ as Ns2na, in series
Ns2ip    nctl2  sel2b  vdd    vdd  pmos_rvt  nfin=5    l=20n  $ 5 fins: a quarter of one gate's, the line settles within 0.3 ns of a band change
Ns2in    nctl2  sel2b  vss    vss  nmos_rvt  nfin=5    l=20n  $ as Ns2ip
Ns2jp    pctl2  nctl2  vdd    vdd  pmos_rvt  nfin=5    l=20n  $ as Ns2ip
Ns2jn    pctl2  nctl2  vss    vss  nmos_rvt  nfin=5    l=20n  $ as Ns2ip
Cs2n     nctl2  vss    {20f*cscale}
Cs2p     pctl2  vss    {20f*cscale}

Ns1pa    sel1b  band1  vdd    vdd  pmos_lvt  nfin=2    l=20n  $ NAND of band1 and en, 2 fins: fanout near 8 on the drivers
Ns1pb    sel1b  en     vdd    vdd  pmos_lvt  nfin=2    l=20n  $ as Ns1pa
Ns1na    sel1b  band1  sm1    vss  nmos_lvt  nfin=2    l=20n  $ as Ns1pa, lvt keeps sm1 defined when idle
Ns1nb    sm1    en     vss    vss  nmos_lvt  nfin=2    l=20n  $ as Ns1na, in series
Ns1ip    nctl1  sel1b  vdd    vdd  pmos_rvt  nfin=2    l=20n  $ 2 fins: a quarter of one gate's, the line settles within 0.3 ns of a band change
Ns1in    nctl1  sel1b  vss    vss  nmos_rvt  nfin=2    l=20n  $ as Ns1ip
Ns1jp    pctl1  nctl1  vdd    vdd  pmos_rvt  nfin=2    l=20n  $ as Ns1ip
Ns1jn    pctl1  nctl1  vss    vss  nmos_rvt  nfin=2    l=20n  $ as Ns1ip
Cs1n     nctl1  vss    {10f*cscale}
Cs1p     pctl1  vss    {10f*cscale}

Ns0pa    sel0b  band0  vdd    vdd  pmos_lvt  nfin=2    l=20n  $ NAND of band0 and en, 2 fins: fanout near 8 on the drivers
Ns0pb    sel0b  en     vdd    vdd  pmos_lvt  nfin=2    l=20n  $ as Ns0pa
Ns0na    sel0b  band0  sm0    vss  nmos_lvt  nfin=2    l=20n  $ as Ns0pa, lvt keeps sm0 defined when idle
Ns0nb    sm0    en     vss    vss  nmos_lvt  nfin=2    l=20n  $ as Ns0na, in series
Ns0ip    nctl0  sel0b  vdd    vdd  pmos_rvt  nfin=2    l=20n  $ 2 fins: a quarter of one gate's, the line settles within 0.3 ns of a band change
Ns0in    nctl0  sel0b  vss    vss  nmos_rvt  nfin=2    l=20n  $ as Ns0ip
Ns0jp    pctl0  nctl0  vdd    vdd  pmos_rvt  nfin=2    l=20n  $ as Ns0ip
Ns0jn    pctl0  nctl0  vss    vss  nmos_rvt  nfin=2    l=20n  $ as Ns0ip
Cs0n     nctl0  vss    {5f*cscale}
Cs0p     pctl0  vss    {5f*cscale}

* ---------------------------------------------------------------- band rings
* Eight three-stage rings on the shared nodes n0, n1 and n2.
Xb7s0    n0  n1  nctl7  pctl7  vdd  vss  dco_cell7
Xb7s1    n1  n2  nctl7  pctl7  vdd  vss  dco_cell7
Xb7s2    n2  n0  nctl7  pctl7  vdd  vss  dco_cell7
Xb6s0    n0  n1  nctl6  pctl6  vdd  vss  dco_cell6
Xb6s1    n1  n2  nctl6  pctl6  vdd  vss  dco_cell6
Xb6s2    n2  n0  nctl6  pctl6  vdd  vss  dco_cell6
Xb5s0    n0  n1  nctl5  pctl5  vdd  vss  dco_cell5
Xb5s1    n1  n2  nctl5  pctl5  vdd  vss  dco_cell5
Xb5s2    n2  n0  nctl5  pctl5  vdd  vss  dco_cell5
Xb4s0    n0  n1  nctl4  pctl4  vdd  vss  dco_cell4
Xb4s1    n1  n2  nctl4  pctl4  vdd  vss  dco_cell4
Xb4s2    n2  n0  nctl4  pctl4  vdd  vss  dco_cell4
Xb3s0    n0  n1  nctl3  pctl3  vdd  vss  dco_cell3
Xb3s1    n1  n2  nctl3  pctl3  vdd  vss  dco_cell3
Xb3s2    n2  n0  nctl3  pctl3  vdd  vss  dco_cell3
Xb2s0    n0  n1  nctl2  pctl2  vdd  vss  dco_cell2
Xb2s1    n1  n2  nctl2  pctl2  vdd  vss  dco_cell2
Xb2s2    n2  n0  nctl2  pctl2  vdd  vss  dco_cell2
Xb1s0    n0  n1  nctl1  pctl1  vdd  vss  dco_cell1
Xb1s1    n1  n2  nctl1  pctl1  vdd  vss  dco_cell1
Xb1s2    n2  n0  nctl1  pctl1  vdd  vss  dco_cell1
Xb0s0    n0  n1  nctl0  pctl0  vdd  vss  dco_cell0
Xb0s1    n1  n2  nctl0  pctl0  vdd  vss  dco_cell0
Xb0s2    n2  n0  nctl0  pctl0  vdd  vss  dco_cell0

* ---------------------------------------------------------------- fine ring
* A ninth ring, starved by pfine and nfine, tunes between bands. Its inverters
* are twice as wide as the starving devices, so the starving current and not the
* inverter sets its share of each edge, and the fine range holds 6.5 to 8.7 band
* steps at every corner.
Nf0ps    fp0    pfine  vdd    vdd  pmos_slvt nfin=56   l=20n  $ 56 fins: 6.6 band steps over the vctrl window at ff_cold, the fewest
Nf0p     fo0    n0     fp0    vdd  pmos_slvt nfin=112  l=20n  $ 112 fins: twice the starving device, so it starves lightly
Nf0n     fo0    n0     fn0    vss  nmos_slvt nfin=112  l=20n  $ as Nf0p
Nf0ns    fn0    nfine  vss    vss  nmos_slvt nfin=56   l=20n  $ as Nf0ps
Nf0tn    fo0    en     n1     vss  nmos_slvt nfin=112  l=20n  $ as Nf0p, opens with en low
Nf0tp    fo0    enb    n1     vdd  pmos_slvt nfin=112  l=20n  $ as Nf0tn
Nf1ps    fp1    pfine  vdd    vdd  pmos_slvt nfin=56   l=20n  $ 56 fins: 6.6 band steps over the vctrl window at ff_cold, the fewest
Nf1p     fo1    n1     fp1    vdd  pmos_slvt nfin=112  l=20n  $ 112 fins: twice the starving device, so it starves lightly
Nf1n     fo1    n1     fn1    vss  nmos_slvt nfin=112  l=20n  $ as Nf1p
Nf1ns    fn1    nfine  vss    vss  nmos_slvt nfin=56   l=20n  $ as Nf1ps
Nf1tn    fo1    en     n2     vss  nmos_slvt nfin=112  l=20n  $ as Nf1p, opens with en low
Nf1tp    fo1    enb    n2     vdd  pmos_slvt nfin=112  l=20n  $ as Nf1tn
Nf2ps    fp2    pfine  vdd    vdd  pmos_slvt nfin=56   l=20n  $ 56 fins: 6.6 band steps over the vctrl window at ff_cold, the fewest
Nf2p     fo2    n2     fp2    vdd  pmos_slvt nfin=112  l=20n  $ 112 fins: twice the starving device, so it starves lightly
Nf2n     fo2    n2     fn2    vss  nmos_slvt nfin=112  l=20n  $ as Nf2p
Nf2ns    fn2    nfine  vss    vss  nmos_slvt nfin=56   l=20n  $ as Nf2ps
Nf2tn    fo2    en     n0     vss  nmos_slvt nfin=112  l=20n  $ as Nf2p, opens with en low
Nf2tp    fo2    enb    n0     vdd  pmos_slvt nfin=112  l=20n  $ as Nf2tn

* ---------------------------------------------------------------- stop state
* With en low every gate is open and n0, n1 and n2 are held at 0, vdd and 0, so
* the ring wakes with n0 rising. Each node carries one n and one p pull, the
* unused ones tied off, so the three loads stay equal.
Nk0n     n0     enb    vss    vss  nmos_rvt  nfin=1    l=20n  $ 1 fin: only holds the node against leakage
Nk0p     n0     vdd    vdd    vdd  pmos_rvt  nfin=1    l=20n  $ dummy, matches Nk1p
Nk1n     n1     vss    vss    vss  nmos_rvt  nfin=1    l=20n  $ dummy, matches Nk0n
Nk1p     n1     en     vdd    vdd  pmos_rvt  nfin=1    l=20n  $ as Nk0n
Nk2n     n2     enb    vss    vss  nmos_rvt  nfin=1    l=20n  $ as Nk0n
Nk2p     n2     vdd    vdd    vdd  pmos_rvt  nfin=1    l=20n  $ dummy, matches Nk1p

* ---------------------------------------------------------------- node load
* Capacitance on each node slows the ring so that band 255 is near 5.4 GHz at
* ss_hot. It is a metal capacitor rather than idle gates: a device with drain and
* source tied has undefined inner nodes when off and stalls the solver.
Cn0      n0     vss    {140f*cscale}
Cn1      n1     vss    {140f*cscale}
Cn2      n2     vss    {140f*cscale}

* ---------------------------------------------------------------- taps
* Every node carries the same first tap inverter. n0 feeds the divider and n1
* the output buffer. n2 drives a dummy load equal to the buffer's input.
Nt0ap    tb0    n0     vdd    vdd  pmos_rvt  nfin=3    l=20n  $ 3:2, near the balanced ratio of kit tables, section 3.2
Nt0an    tb0    n0     vss    vss  nmos_rvt  nfin=2    l=20n  $ as Nt0ap
Nt0bp    tap_div tb0    vdd    vdd  pmos_rvt  nfin=3    l=20n  $ 3:2, edges near 8 ps into 0.5 fF, no faster than the solver can follow
Nt0bn    tap_div tb0    vss    vss  nmos_rvt  nfin=2    l=20n  $ as Nt0bp
Nt1ap    tb1    n1     vdd    vdd  pmos_rvt  nfin=3    l=20n  $ 3:2, near the balanced ratio of kit tables, section 3.2
Nt1an    tb1    n1     vss    vss  nmos_rvt  nfin=2    l=20n  $ as Nt1ap
Nt1bp    tap_buf tb1    vdd    vdd  pmos_rvt  nfin=3    l=20n  $ 3:2, edges near 8 ps into 0.5 fF, no faster than the solver can follow
Nt1bn    tap_buf tb1    vss    vss  nmos_rvt  nfin=2    l=20n  $ as Nt1bp
Nt2ap    tb2    n2     vdd    vdd  pmos_rvt  nfin=3    l=20n  $ 3:2, near the balanced ratio of kit tables, section 3.2
Nt2an    tb2    n2     vss    vss  nmos_rvt  nfin=2    l=20n  $ as Nt2ap
Nt2bp    tapx    tb2    vdd    vdd  pmos_rvt  nfin=3    l=20n  $ 3:2, edges near 8 ps into 0.5 fF, no faster than the solver can follow
Nt2bn    tapx    tb2    vss    vss  nmos_rvt  nfin=2    l=20n  $ as Nt2bp
Cdummy   tapx   vss    {0.49f*cscale}

* ---------------------------------------------------------------- wire load
Cw_enb      enb      vss    {cwire}
Cw_sel0b    sel0b    vss    {cwire}
Cw_sel1b    sel1b    vss    {cwire}
Cw_sel2b    sel2b    vss    {cwire}
Cw_sel3b    sel3b    vss    {cwire}
Cw_sel4b    sel4b    vss    {cwire}
Cw_sel5b    sel5b    vss    {cwire}
Cw_sel6b    sel6b    vss    {cwire}
Cw_sel7b    sel7b    vss    {cwire}
Cw_sm0      sm0      vss    {cwire}
Cw_sm1      sm1      vss    {cwire}
Cw_sm2      sm2      vss    {cwire}
Cw_sm3      sm3      vss    {cwire}
Cw_sm4      sm4      vss    {cwire}
Cw_sm5      sm5      vss    {cwire}
Cw_sm6      sm6      vss    {cwire}
Cw_sm7      sm7      vss    {cwire}
Cw_nctl0    nctl0    vss    {cwire}
Cw_nctl1    nctl1    vss    {cwire}
Cw_nctl2    nctl2    vss    {cwire}
Cw_nctl3    nctl3    vss    {cwire}
Cw_nctl4    nctl4    vss    {cwire}
Cw_nctl5    nctl5    vss    {cwire}
Cw_nctl6    nctl6    vss    {cwire}
Cw_nctl7    nctl7    vss    {cwire}
Cw_pctl0    pctl0    vss    {cwire}
Cw_pctl1    pctl1    vss    {cwire}
Cw_pctl2    pctl2    vss    {cwire}
Cw_pctl3    pctl3    vss    {cwire}
Cw_pctl4    pctl4    vss    {cwire}
Cw_pctl5    pctl5    vss    {cwire}
Cw_pctl6    pctl6    vss    {cwire}
Cw_pctl7    pctl7    vss    {cwire}
Cw_n0       n0       vss    {cwire}
Cw_n1       n1       vss    {cwire}
Cw_n2       n2       vss    {cwire}
Cw_fp0      fp0      vss    {cwire}
Cw_fp1      fp1      vss    {cwire}
Cw_fp2      fp2      vss    {cwire}
Cw_fo0      fo0      vss    {cwire}
Cw_fo1      fo1      vss    {cwire}
Cw_fo2      fo2      vss    {cwire}
Cw_fn0      fn0      vss    {cwire}
Cw_fn1      fn1      vss    {cwire}
Cw_fn2      fn2      vss    {cwire}
Cw_tb0      tb0      vss    {cwire}
Cw_tb1      tb1      vss    {cwire}
Cw_tb2      tb2      vss    {cwire}
Cw_tapx     tapx     vss    {cwire}
.ends dco
