* ----------------------------------------------------------------------------
* vcomp.sp   clocked comparator of c1 against vset, inputs swappable
* ----------------------------------------------------------------------------
* A StrongARM stage with a pmos input pair, since both inputs sit between
* 0.20 and 0.45 V. It resets while clk is low and decides on the rising edge,
* and a nand latch behind it holds above until the next rising edge. above is
* high when the gate of Nic (ina) is above that of Nis (inb), plus the offset.
*
* Four transmission gates put vctrl on ina and vset on inb while swap is low,
* and the other way round while swap is high. The logic inverts above when
* swap is high, so the pair's offset changes sign between the two searches
* and their average cancels it.
*
* The gates are closed only while clk is low. With them closed through the
* decision, the pair's channel charge moved vset (behind Cout) ten times
* more than c1 (behind C1), which gave 2.3 mV of offset that the swap could
* not cancel. Open, the charge lands on ina and inb alone, which are equal.

.subckt vcomp clk swap vctrl vset above vdd vss

* ---------------------------------------------------------------- input switches
* take0 closes the straight gates and take1 the crossed ones, while clk is low
Nsw1    swapb  swap   vdd    vdd pmos_rvt  nfin=2   l=20n  $ 2 fins: static select, kit tables 3.1
Nsw2    swapb  swap   vss    vss nmos_rvt  nfin=2   l=20n  $ as Nsw1

Nt0a    t0mid  clk    vdd    vdd pmos_rvt  nfin=4   l=20n  $ 4 fins in series with Nt0b: nor into 16 gate fins in about 10 ps, kit tables 3.4
Nt0b    take0  swap   t0mid  vdd pmos_rvt  nfin=4   l=20n  $ as Nt0a
Nt0c    take0  clk    vss    vss nmos_rvt  nfin=2   l=20n  $ 2 fins: opens the switches first on clk rising
Nt0d    take0  swap   vss    vss nmos_rvt  nfin=2   l=20n  $ as Nt0c
Nt1a    t1mid  clk    vdd    vdd pmos_rvt  nfin=4   l=20n  $ as Nt0a
Nt1b    take1  swapb  t1mid  vdd pmos_rvt  nfin=4   l=20n  $ as Nt0a
Nt1c    take1  clk    vss    vss nmos_rvt  nfin=2   l=20n  $ as Nt0c
Nt1d    take1  swapb  vss    vss nmos_rvt  nfin=2   l=20n  $ as Nt0c
Nt0e    take0b take0  vdd    vdd pmos_rvt  nfin=2   l=20n  $ 2 fins: 32 pmos gate fins, kit tables 3.1
Nt0f    take0b take0  vss    vss nmos_rvt  nfin=2   l=20n  $ as Nt0e
Nt1e    take1b take1  vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Nt0e
Nt1f    take1b take1  vss    vss nmos_rvt  nfin=2   l=20n  $ as Nt0e

* The nmos halves are rvt, because with the vset block off (vset at vss) an
* off nmos sees VGS = 0, and an slvt one leaked 15 nA into the filter. The
* pmos halves see their gate at vdd and carry the top of the window.
Nta1    vctrl  take0  ina    vss nmos_rvt  nfin=8   l=20n  $ 8 fins: carries the bottom of the window
Nta2    vctrl  take0b ina    vdd pmos_slvt nfin=16  l=20n  $ 16 fins: about 1 kohm at mid-window, ss_hot, 0.34 ns into the 340 fF of ina
Ntb1    vset   take0  inb    vss nmos_rvt  nfin=8   l=20n  $ as Nta1
Ntb2    vset   take0b inb    vdd pmos_slvt nfin=16  l=20n  $ as Nta2
Nsa1    vset   take1  ina    vss nmos_rvt  nfin=8   l=20n  $ as Nta1
Nsa2    vset   take1b ina    vdd pmos_slvt nfin=16  l=20n  $ as Nta2
Nsb1    vctrl  take1  inb    vss nmos_rvt  nfin=8   l=20n  $ as Nta1
Nsb2    vctrl  take1b inb    vdd pmos_slvt nfin=16  l=20n  $ as Nta2

* While the switches are open the pair's source swings by 0.6 V and its
* gate capacitance would drag ina and inb with it, far enough to turn the
* pair off. Cla and Clb hold the swing near 20 mV, the same on both sides.
Cla     ina    vss    {300f*cscale}
Clb     inb    vss    {300f*cscale}

* ---------------------------------------------------------------- clock
* The tail waits for clk and for both pmos switch gates to be high, then for
* two more gates, so the pair never draws on vctrl or vset. A change of swap
* opens both switch sets for a moment but cannot fire the stage.
Nfa     armb   clk    vdd    vdd pmos_rvt  nfin=2   l=20n  $ 2 fins: nand3 into one inverter, kit tables 3.4
Nfb     armb   take0b vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Nfa
Nfc     armb   take1b vdd    vdd pmos_rvt  nfin=2   l=20n  $ as Nfa
Nfd     armb   clk    arm1   vss nmos_rvt  nfin=3   l=20n  $ 3 fins: three in series
Nfe     arm1   take0b arm2   vss nmos_rvt  nfin=3   l=20n  $ as Nfd
Nff     arm2   take1b vss    vss nmos_rvt  nfin=3   l=20n  $ as Nfd
Ndl1    arm    armb   vdd    vdd pmos_rvt  nfin=2   l=20n  $ 2 fins: delay, kit tables 3.1
Ndl2    arm    armb   vss    vss nmos_rvt  nfin=2   l=20n  $ as Ndl1
Nck1    clkb   arm    vdd    vdd pmos_lvt  nfin=8   l=20n  $ 8 fins: 24 fins of tail and reset gates, 2 fF, in about 10 ps
Nck2    clkb   arm    vss    vss nmos_lvt  nfin=4   l=20n  $ half of Nck1

* ---------------------------------------------------------------- input stage
Ntail   tail   clkb   vdd    vdd pmos_rvt  nfin=8   l=20n  $ 8 fins: at most 200 uA, 0.26 uA a fin in the pair, gm/ID above 20, kit tables 2.2
Nic     xc     ina    tail   vdd pmos_rvt  nfin=384 l=20n  $ 384 fins: 0.77 mV sigma each, 1.08 mV for the pair; rvt keeps the overdrive low at 0.20 V
Nis     xs     inb    tail   vdd pmos_rvt  nfin=384 l=20n  $ as Nic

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
Cw_swapb  swapb  vss {cwire}
Cw_take0  take0  vss {cwire}
Cw_take1  take1  vss {cwire}
Cw_take0b take0b vss {cwire}
Cw_take1b take1b vss {cwire}
Cw_t0mid  t0mid  vss {cwire}
Cw_t1mid  t1mid  vss {cwire}
Cw_armb   armb   vss {cwire}
Cw_arm1   arm1   vss {cwire}
Cw_arm2   arm2   vss {cwire}
Cw_arm    arm    vss {cwire}
Cw_ina   ina   vss {cwire}
Cw_inb   inb   vss {cwire}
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
