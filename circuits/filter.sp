* ----------------------------------------------------------------------------
* filter.sp   loop filter with preset switches to vset
* ----------------------------------------------------------------------------
* While preset is high, two transmission gates tie vctrl and the C1 node to
* vset. The nmos halves are rvt, because with preset low and the vset block
* off (vset at vss) an nmos sees VGS = 0 and sets the leakage into the loop.
* The pmos halves see their gate at vdd and both terminals below 0.45 V, so
* they can be slvt and carry the top of the window at low resistance.
*
* The C1 node is a port (c1) for the comparator. In lock it sits at the mean
* of vctrl and carries a small fraction of the modulator's ripple.

.subckt filter vctrl c1 vset preset vdd vss

* ---------------------------------------------------------------- filter
R1      vctrl  c1     {9.4k*rscale}
C1      c1     vss    {24.2p*cscale}
C2      vctrl  vss    {1.51p*cscale}

* ---------------------------------------------------------------- preset drive
* presetn follows presetb by one gate, so the nmos opens about 10 ps after
* the pmos and their channel charge mostly cancels.
Npb1    presetb preset  vdd  vdd pmos_rvt  nfin=4  l=20n  $ 4 fins: 36 pmos gate fins, 2.2 fF, in about 10 ps, kit tables 3.1
Npb2    presetb preset  vss  vss nmos_rvt  nfin=4  l=20n  $ as Npb1
Npn1    presetn presetb vdd  vdd pmos_rvt  nfin=4  l=20n  $ as Npb1, for the 36 nmos gate fins
Npn2    presetn presetb vss  vss nmos_rvt  nfin=4  l=20n  $ as Npb1

* ---------------------------------------------------------------- switches
Nsc1    c1     presetn vset  vss nmos_rvt  nfin=32 l=20n  $ 32 fins with Nsc2: 410 ohm at mid-window, ss_hot; C1 reaches vset within 1 mV in 250 ns from a rail
Nsc2    c1     presetb vset  vdd pmos_slvt nfin=32 l=20n  $ as Nsc1; 0.35 nA a fin pair leaks at ss_hot with vset at vss
Nsv1    vctrl  presetn vset  vss nmos_rvt  nfin=4  l=20n  $ 4 fins with Nsv2: 3.3 kohm onto C2 alone, 6 ns, R1 does the rest
Nsv2    vctrl  presetb vset  vdd pmos_slvt nfin=4  l=20n  $ as Nsv1

* ---------------------------------------------------------------- wires
Cw_c1      c1      vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_presetn presetn vss {cwire}

.ends filter
