* ----------------------------------------------------------------------------
* vcomp.sp   clocked comparator of vctrl against vset
* ----------------------------------------------------------------------------
* A StrongARM stage with a pmos input pair, since both inputs sit between
* 0.20 and 0.45 V. It resets while clk is low and decides on the rising edge,
* and a nand latch behind it holds above until the next rising edge.
*
* The input pair is large for matching, and its channel charge would step
* vctrl by millivolts at each clock edge. Dummy gates on clkb take the same
* charge back, which leaves a short spike and a step of under 2 mV. Both are
* common mode, because vset carries a capacitor equal to C2 in the vset block.

.subckt vcomp clk vctrl vset above vdd vss

* ---------------------------------------------------------------- clock
Nck1    clkb   clk    vdd    vdd pmos_lvt  nfin=32  l=20n  $ 32 fins: clkb carries 580 dummy fins, 28 fF, falls in about 20 ps
Nck2    clkb   clk    vss    vss nmos_lvt  nfin=16  l=20n  $ half of Nck1, clkb rises at reset more slowly than it falls

* ---------------------------------------------------------------- input stage
Ntail   tail   clkb   vdd    vdd pmos_rvt  nfin=8   l=20n  $ 8 fins: at most 200 uA, 0.26 uA a fin in the pair, gm/ID above 20, kit tables 2.2
Nic     xc     vctrl  tail   vdd pmos_rvt  nfin=384 l=20n  $ 384 fins: 0.77 mV sigma each, 1.08 mV for the pair; rvt keeps the overdrive low at 0.20 V
Nis     xs     vset   tail   vdd pmos_rvt  nfin=384 l=20n  $ as Nic

* Each dummy holds an inverted channel while clkb is high and loses it as
* the input channel forms. 280 fins balance the step at mid-window.
Nkc     clkb   vctrl  clkb   vdd pmos_rvt  nfin=280 l=20n  $ 280 fins: cancels the input step to within 1 mV over 0.20 to 0.45 V
Nks     clkb   vset   clkb   vdd pmos_rvt  nfin=280 l=20n  $ as Nkc

* ---------------------------------------------------------------- latch
Nlpc    oc     os     xc     vdd pmos_slvt nfin=24  l=20n  $ 24 fins: 0.2 of its threshold reaches the input at ss_hot, 0.6 mV sigma
Nlps    os     oc     xs     vdd pmos_slvt nfin=24  l=20n  $ as Nlpc
Nlnc    oc     os     vss    vss nmos_lvt  nfin=16  l=20n  $ 16 fins: 0.15 of its threshold reaches the input, 0.5 mV sigma
Nlns    os     oc     vss    vss nmos_lvt  nfin=16  l=20n  $ as Nlnc

Nrxc    xc     clkb   vss    vss nmos_lvt  nfin=4   l=20n  $ 4 fins: clears xc within the low phase, 1.4 kohm, kit tables 2.1
Nrxs    xs     clkb   vss    vss nmos_lvt  nfin=4   l=20n  $ as Nrxc
Nroc    oc     clkb   vss    vss nmos_lvt  nfin=4   l=20n  $ as Nrxc
Nros    os     clkb   vss    vss nmos_lvt  nfin=4   l=20n  $ as Nrxc

* ---------------------------------------------------------------- hold
* Equal inverters load oc and os, so the latch sees the same capacitance on
* both sides whatever the previous decision was.
Nocp    ocb    oc     vdd    vdd pmos_rvt  nfin=2   l=20n  $ 2 fins: 0.1 fF on oc, kit tables 3.1
Nocn    ocb    oc     vss    vss nmos_rvt  nfin=2   l=20n  $ as Nocp
Nosp    osb    os     vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Nocp
Nosn    osb    os     vss    vss nmos_rvt  nfin=2   l=20n  $ as Nocp

Nq1     q      osb    vdd    vdd pmos_rvt  nfin=2   l=20n  $ 2 fins: nand latch at FO1 delay, kit tables 3.4
Nq2     q      qb     vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Nq1
Nq3     q      osb    qmid   vss nmos_rvt  nfin=2   l=20n  $ as Nq1
Nq4     qmid   qb     vss    vss nmos_rvt  nfin=2   l=20n  $ as Nq1
Nb1     qb     ocb    vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Nq1
Nb2     qb     q      vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Nq1
Nb3     qb     ocb    qbmid  vss nmos_rvt  nfin=2   l=20n  $ as Nq1
Nb4     qbmid  q      vss    vss nmos_rvt  nfin=2   l=20n  $ as Nq1

Nout1   above  qb     vdd    vdd pmos_rvt  nfin=4   l=20n  $ 4 fins: drives a logic input and its wire, kit tables 3.1
Nout2   above  qb     vss    vss nmos_rvt  nfin=2   l=20n  $ 2 fins, half of Nout1

* ---------------------------------------------------------------- wires
Cw_clkb  clkb  vss {cwire}
Cw_tail  tail  vss {cwire}
Cw_xc    xc    vss {cwire}
Cw_xs    xs    vss {cwire}
Cw_oc    oc    vss {cwire}
Cw_os    os    vss {cwire}
Cw_ocb   ocb   vss {cwire}
Cw_osb   osb   vss {cwire}
Cw_q     q     vss {cwire}
Cw_qb    qb    vss {cwire}
Cw_qmid  qmid  vss {cwire}
Cw_qbmid qbmid vss {cwire}

.ends vcomp
