* ----------------------------------------------------------------------------
* bias.sp   resistor-referenced bias currents with start-up
* ----------------------------------------------------------------------------
.subckt bias en ibias_cp ibias_vtoi ibias_dcc vdd vss

* ---------------------------------------------------------------- enable
* When off, vref falls to vss and ota_d rises to vdd, so the amplifier carries no
* current and nbias can be held at vss by a single fin.
Nenp     enb        en     vdd        vdd pmos_rvt  nfin=1  l=20n  $ inverter for enb, 1 fin
Nenn     enb        en     vss        vss nmos_rvt  nfin=1  l=20n  $ inverter for enb, 1 fin
Nnoff    nbias      enb    vss        vss nmos_rvt  nfin=1  l=20n  $ holds the output gates at vss when off, 1 fin
Npoff    ota_d      en     vdd        vdd pmos_rvt  nfin=1  l=20n  $ holds the amplifier loads off, 1 fin

* ---------------------------------------------------------------- reference
* The amplifier holds xref at vref = 2 vdd/3, so Rref carries vdd/(3 Rref). The
* current tracks 1/rscale and moves with the supply by +-5 %. Rref sits 1 % over
* vdd/(3 x 5 uA) to take out the systematic offset of the loop at tt.
Npdiv    divhi      enb    vdd        vdd pmos_lvt  nfin=4  l=20n  $ 4 fins: under 2 kohm, 1.4 % of Rtop, kit tables 2.1
Rtop     divhi      vref   {140k*rscale}
Rbot     vref       vss    {280k*rscale}
Rref     vdd        xref   {47.1k*rscale}
Nnref1   xref       nbias  nref1      vss nmos_rvt  nfin=20 l=20n  $ 6 in series x 20 fins: 5 uA, 60 mV on Rnref, kit tables 2.3
Nnref2   nref1      nbias  nref2      vss nmos_rvt  nfin=20 l=20n  $ as Nnref1
Nnref3   nref2      nbias  nref3      vss nmos_rvt  nfin=20 l=20n  $ as Nnref1
Nnref4   nref3      nbias  nref4      vss nmos_rvt  nfin=20 l=20n  $ as Nnref1
Nnref5   nref4      nbias  nref5      vss nmos_rvt  nfin=20 l=20n  $ as Nnref1
Nnref6   nref5      nbias  nrefs      vss nmos_rvt  nfin=20 l=20n  $ as Nnref1
Rnref    nrefs      vss    {12k*rscale}

* ---------------------------------------------------------------- amplifier
* A falling xref means too much current, so xref drives the input on the diode
* side and pulls nbias down. Ccomp sets the dominant pole at nbias, which gives
* 28 to 126 MHz of loop bandwidth and 83 degrees or more of phase margin.
Nntail1  tail       nbias  ntail1     vss nmos_rvt  nfin=4  l=20n  $ 6 in series x 4 fins: 1 uA, a fifth of Nnref
Nntail2  ntail1     nbias  ntail2     vss nmos_rvt  nfin=4  l=20n  $ as Nntail1
Nntail3  ntail2     nbias  ntail3     vss nmos_rvt  nfin=4  l=20n  $ as Nntail1
Nntail4  ntail3     nbias  ntail4     vss nmos_rvt  nfin=4  l=20n  $ as Nntail1
Nntail5  ntail4     nbias  ntail5     vss nmos_rvt  nfin=4  l=20n  $ as Nntail1
Nntail6  ntail5     nbias  ntails     vss nmos_rvt  nfin=4  l=20n  $ as Nntail1
Rntail   ntails     tfoot  {60k*rscale}
Ntfoot   tfoot      en     vss        vss nmos_rvt  nfin=2  l=20n  $ 2 fins: 3 mV at 1 uA, cuts the tail when off

Nina1    ota_d      xref   ina1       vss nmos_lvt  nfin=16 l=20n  $ lvt, 4 in series x 16 fins: 2.7 mV sigma of offset, tail above 0.25 V
Nina2    ina1       xref   ina2       vss nmos_lvt  nfin=16 l=20n  $ as Nina1
Nina3    ina2       xref   ina3       vss nmos_lvt  nfin=16 l=20n  $ as Nina1
Nina4    ina3       xref   tail       vss nmos_lvt  nfin=16 l=20n  $ as Nina1

Ninb1    nbias      vref   inb1       vss nmos_lvt  nfin=16 l=20n  $ matches Nina
Ninb2    inb1       vref   inb2       vss nmos_lvt  nfin=16 l=20n  $ as Ninb1
Ninb3    inb2       vref   inb3       vss nmos_lvt  nfin=16 l=20n  $ as Ninb1
Ninb4    inb3       vref   tail       vss nmos_lvt  nfin=16 l=20n  $ as Ninb1

Nlda1    ota_d      ota_d  lda1       vdd pmos_lvt  nfin=8  l=20n  $ lvt, 4 in series x 8 fins: Vsg 0.15 to 0.26 V at 0.5 uA, kit tables 2.3
Nlda2    lda1       ota_d  lda2       vdd pmos_lvt  nfin=8  l=20n  $ as Nlda1
Nlda3    lda2       ota_d  lda3       vdd pmos_lvt  nfin=8  l=20n  $ as Nlda1
Nlda4    lda3       ota_d  vdd        vdd pmos_lvt  nfin=8  l=20n  $ as Nlda1

Nldb1    nbias      ota_d  ldb1       vdd pmos_lvt  nfin=8  l=20n  $ matches Nlda
Nldb2    ldb1       ota_d  ldb2       vdd pmos_lvt  nfin=8  l=20n  $ as Nldb1
Nldb3    ldb2       ota_d  ldb3       vdd pmos_lvt  nfin=8  l=20n  $ as Nldb1
Nldb4    ldb3       ota_d  vdd        vdd pmos_lvt  nfin=8  l=20n  $ as Nldb1

Ccomp    nbias      vss    {100f*cscale}

* ---------------------------------------------------------------- outputs
* Each leg copies Nnref at equal fin density with 60 mV on its source resistor,
* which more than halves the effect of threshold mismatch. The stacks hold their
* current within 2 % down to 0.2 V on the drain, which is what a receiver's pmos
* diode leaves at 0.665 V.
Nncp1    ibias_cp   nbias  ncp1       vss nmos_rvt  nfin=18 l=20n  $ 18 fins to 20 of Nnref: 4.5 uA
Nncp2    ncp1       nbias  ncp2       vss nmos_rvt  nfin=18 l=20n  $ as Nncp1
Nncp3    ncp2       nbias  ncp3       vss nmos_rvt  nfin=18 l=20n  $ as Nncp1
Nncp4    ncp3       nbias  ncp4       vss nmos_rvt  nfin=18 l=20n  $ as Nncp1
Nncp5    ncp4       nbias  ncp5       vss nmos_rvt  nfin=18 l=20n  $ as Nncp1
Nncp6    ncp5       nbias  ncps       vss nmos_rvt  nfin=18 l=20n  $ as Nncp1
Rncp     ncps       vss    {13.33k*rscale}

Nnvtoi1  ibias_vtoi nbias  nvtoi1     vss nmos_rvt  nfin=40 l=20n  $ 40 fins to 20 of Nnref: 10 uA
Nnvtoi2  nvtoi1     nbias  nvtoi2     vss nmos_rvt  nfin=40 l=20n  $ as Nnvtoi1
Nnvtoi3  nvtoi2     nbias  nvtoi3     vss nmos_rvt  nfin=40 l=20n  $ as Nnvtoi1
Nnvtoi4  nvtoi3     nbias  nvtoi4     vss nmos_rvt  nfin=40 l=20n  $ as Nnvtoi1
Nnvtoi5  nvtoi4     nbias  nvtoi5     vss nmos_rvt  nfin=40 l=20n  $ as Nnvtoi1
Nnvtoi6  nvtoi5     nbias  nvtois     vss nmos_rvt  nfin=40 l=20n  $ as Nnvtoi1
Rnvtoi   nvtois     vss    {6k*rscale}

Nndcc1   ibias_dcc  nbias  ndcc1      vss nmos_rvt  nfin=20 l=20n  $ 20 fins to 20 of Nnref: 5 uA
Nndcc2   ndcc1      nbias  ndcc2      vss nmos_rvt  nfin=20 l=20n  $ as Nndcc1
Nndcc3   ndcc2      nbias  ndcc3      vss nmos_rvt  nfin=20 l=20n  $ as Nndcc1
Nndcc4   ndcc3      nbias  ndcc4      vss nmos_rvt  nfin=20 l=20n  $ as Nndcc1
Nndcc5   ndcc4      nbias  ndcc5      vss nmos_rvt  nfin=20 l=20n  $ as Nndcc1
Nndcc6   ndcc5      nbias  ndccs      vss nmos_rvt  nfin=20 l=20n  $ as Nndcc1
Rndcc    ndccs      vss    {12k*rscale}

* ---------------------------------------------------------------- start-up
* With no current the sense leg is off, Rsu pulls sense up and Nsu lifts nbias.
* Rsu and the leg both scale as vdd/R, so the start-up lets go at about a third
* of the final current at every corner rather than at a fixed nbias.
Npsu     supr       enb    vdd        vdd pmos_rvt  nfin=1  l=20n  $ switch only, 1 fin
Rsu      supr       sense  {4Meg*rscale}
Nnsen1   sense      nbias  nsen1      vss nmos_rvt  nfin=2  l=20n  $ 2 fins to 20 of Nnref: 0.5 uA against 0.175 uA in Rsu
Nnsen2   nsen1      nbias  nsen2      vss nmos_rvt  nfin=2  l=20n  $ as Nnsen1
Nnsen3   nsen2      nbias  nsen3      vss nmos_rvt  nfin=2  l=20n  $ as Nnsen1
Nnsen4   nsen3      nbias  nsen4      vss nmos_rvt  nfin=2  l=20n  $ as Nnsen1
Nnsen5   nsen4      nbias  nsen5      vss nmos_rvt  nfin=2  l=20n  $ as Nnsen1
Nnsen6   nsen5      nbias  nsens      vss nmos_rvt  nfin=2  l=20n  $ as Nnsen1
Rnsen    nsens      vss    {120k*rscale}
Nsuoff   sense      enb    vss        vss nmos_rvt  nfin=1  l=20n  $ holds the start-up off, 1 fin
Nsu1     vdd        sense  su1        vss nmos_slvt nfin=1  l=20n  $ slvt, so it lifts nbias far enough at ss and -40 C
Nsu2     su1        sense  nbias      vss nmos_slvt nfin=1  l=20n  $ as Nsu1

* ---------------------------------------------------------------- wire load
Cw_enb      enb        vss    {cwire}
Cw_divhi    divhi      vss    {cwire}
Cw_vref     vref       vss    {cwire}
Cw_xref     xref       vss    {cwire}
Cw_nbias    nbias      vss    {cwire}
Cw_tail     tail       vss    {cwire}
Cw_tfoot    tfoot      vss    {cwire}
Cw_ota_d    ota_d      vss    {cwire}
Cw_supr     supr       vss    {cwire}
Cw_sense    sense      vss    {cwire}
Cw_nrefs    nrefs      vss    {cwire}
Cw_nref1    nref1      vss    {cwire}
Cw_nref2    nref2      vss    {cwire}
Cw_nref3    nref3      vss    {cwire}
Cw_nref4    nref4      vss    {cwire}
Cw_nref5    nref5      vss    {cwire}
Cw_ntails   ntails     vss    {cwire}
Cw_ntail1   ntail1     vss    {cwire}
Cw_ntail2   ntail2     vss    {cwire}
Cw_ntail3   ntail3     vss    {cwire}
Cw_ntail4   ntail4     vss    {cwire}
Cw_ntail5   ntail5     vss    {cwire}
Cw_ina1     ina1       vss    {cwire}
Cw_ina2     ina2       vss    {cwire}
Cw_ina3     ina3       vss    {cwire}
Cw_inb1     inb1       vss    {cwire}
Cw_inb2     inb2       vss    {cwire}
Cw_inb3     inb3       vss    {cwire}
Cw_lda1     lda1       vss    {cwire}
Cw_lda2     lda2       vss    {cwire}
Cw_lda3     lda3       vss    {cwire}
Cw_ldb1     ldb1       vss    {cwire}
Cw_ldb2     ldb2       vss    {cwire}
Cw_ldb3     ldb3       vss    {cwire}
Cw_ncps     ncps       vss    {cwire}
Cw_ncp1     ncp1       vss    {cwire}
Cw_ncp2     ncp2       vss    {cwire}
Cw_ncp3     ncp3       vss    {cwire}
Cw_ncp4     ncp4       vss    {cwire}
Cw_ncp5     ncp5       vss    {cwire}
Cw_nvtois   nvtois     vss    {cwire}
Cw_nvtoi1   nvtoi1     vss    {cwire}
Cw_nvtoi2   nvtoi2     vss    {cwire}
Cw_nvtoi3   nvtoi3     vss    {cwire}
Cw_nvtoi4   nvtoi4     vss    {cwire}
Cw_nvtoi5   nvtoi5     vss    {cwire}
Cw_ndccs    ndccs      vss    {cwire}
Cw_ndcc1    ndcc1      vss    {cwire}
Cw_ndcc2    ndcc2      vss    {cwire}
Cw_ndcc3    ndcc3      vss    {cwire}
Cw_ndcc4    ndcc4      vss    {cwire}
Cw_ndcc5    ndcc5      vss    {cwire}
Cw_nsens    nsens      vss    {cwire}
Cw_nsen1    nsen1      vss    {cwire}
Cw_nsen2    nsen2      vss    {cwire}
Cw_nsen3    nsen3      vss    {cwire}
Cw_nsen4    nsen4      vss    {cwire}
Cw_nsen5    nsen5      vss    {cwire}
Cw_su1      su1        vss    {cwire}
.ends bias
