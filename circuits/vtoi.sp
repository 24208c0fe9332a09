* ----------------------------------------------------------------------------
* vtoi.sp   vctrl to starving biases of the fine ring
* ----------------------------------------------------------------------------
.subckt vtoi vctrl en ibias pfine nfine vdd vss

* ---------------------------------------------------------------- enable
Nenp    enb    en     vdd    vdd  pmos_rvt  nfin=1   l=20n  $ 1 fin: static
Nenn    enb    en     vss    vss  nmos_rvt  nfin=1   l=20n  $ as Nenp
Nsy     y      en     vdd    vdd  pmos_rvt  nfin=1   l=20n  $ 1 fin: turns Nfb and Nout off with en low
Nsp     pfine  en     vdd    vdd  pmos_rvt  nfin=2   l=20n  $ 2 fins: turns the fine ring's p starving devices off
Nsn     nfine  enb    vss    vss  nmos_rvt  nfin=2   l=20n  $ as Nsp, for the n starving devices

* ---------------------------------------------------------------- reference current
Nbias   ibias  ibias  vdd    vdd  pmos_rvt  nfin=4   l=20n  $ diode for ibias_vtoi, 10 uA, 4 fins
Nref    y      ibias  vdd    vdd  pmos_rvt  nfin=1   l=20n  $ 1 fin to 4: 2.5 uA into the follower

* ---------------------------------------------------------------- transconductor
* Nfol runs at a fixed 2.5 uA, so its gate-source voltage is constant and x
* follows vctrl less about 0.1 V. Nfb closes the loop around Nfol and supplies
* whatever Rv draws beyond that, so the output current is (vctrl - vgs)/Rv less
* 2.5 uA, linear over the whole window and still positive at 0.20 V at every corner.
Nfol    y      vctrl  x      vss  nmos_slvt nfin=40   l=20n  $ 40 fins: 60 nA a fin, vgs near 0.1 V, x above 60 mV at 0.20 V (kit tables, section 2.1)
Rv      x      vss    {10k*rscale}
Nfb     x      y      vdd    vdd  pmos_slvt nfin=16   l=20n  $ 16 fins: y stays 70 mV or more above x up to vctrl 0.45 V at every corner
Nout    nfine  y      vdd    vdd  pmos_slvt nfin=16   l=20n  $ copies Nfb 1:1

* ---------------------------------------------------------------- bias diodes
* The fine ring's starving devices mirror these diodes 14:1. The capacitors
* hold the biases against the ring's kick. They set the first pole from vctrl
* to pfine at 165 MHz at ss_hot, far above the loop's crossover.
Nnd     nfine  nfine  vss    vss  nmos_slvt nfin=4    l=20n  $ 4 fins: 14:1 to the 56-fin starving devices
Nmir    pfine  nfine  vss    vss  nmos_slvt nfin=4    l=20n  $ copies Nnd 1:1
Npd     pfine  pfine  vdd    vdd  pmos_slvt nfin=4    l=20n  $ 4 fins: 14:1 to the 56-fin starving devices
Cnf     nfine  vss    {100f*cscale}
Cpf     pfine  vdd    {100f*cscale}

* ---------------------------------------------------------------- wire load
Cw_enb   enb   vss    {cwire}
Cw_y     y     vss    {cwire}
Cw_x     x     vss    {cwire}
.ends vtoi
