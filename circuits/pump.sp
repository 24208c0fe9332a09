* ----------------------------------------------------------------------------
* pump.sp   cascoded charge pump with replica-servoed down current
* ----------------------------------------------------------------------------
* The down current is servoed, not mirrored. A full-size replica of the
* output runs with its middle node q compared against vctrl, and the
* amplifier sets the nmos gates (vbn) until the replica's down current equals
* its up current at the present vctrl. Mirrored cascodes alone run out of
* headroom at both ends of the window at ss_hot.
*
* The match under random mismatch is set by the four current stacks (up,
* down and their replicas), which run in weak inversion because the window
* leaves them about 60 mV. Their threshold error passes to the current at
* up to 3.2 %/mV (nmos, ff_cold), so only area lowers it. Each stack is four
* devices of 192 fins in series, 0.54 mV sigma, for 2 to 3 % sigma of
* up/down mismatch.
*
* Bias, replica and follower stay on while en is low and only the output
* cascode gates are switched, so no node floats in standby and the currents
* are settled at wake.

.subckt pump up upb dn dnb en icp3 icp2 icp1 icp0 ibias vctrl vdd vss

* ---------------------------------------------------------------- bias input
* Rin sets the bottom device's drop to I*R = 60 mV, which holds over corners
* because ibias tracks 1/R. Rnref and Rpref do the same at code 8.
Nin1    inmid  vbin   vdd    vdd pmos_rvt  nfin=12 l=20n  $ 12 fins: 0.375 uA a fin, gm/ID above 20, kit tables 2.2
Nin2    vbin   ibias  inmid  vdd pmos_rvt  nfin=12 l=20n  $ as Nin1, cascode at equal density
Rin     vbin   ibias  {13.3k*rscale}

* ---------------------------------------------------------------- code
* One unit of 3 fins copies a quarter of ibias, so the code current into the
* nmos reference is a quarter of the output (9 uA at code 8).
Ncode31 code3  vbin   vdd    vdd pmos_rvt  nfin=24 l=20n  $ 8 units
Ncode32 vcn    gate3  code3  vdd pmos_rvt  nfin=24 l=20n  $ as Ncode31
Ncode21 code2  vbin   vdd    vdd pmos_rvt  nfin=12 l=20n  $ 4 units
Ncode22 vcn    gate2  code2  vdd pmos_rvt  nfin=12 l=20n  $ as Ncode21
Ncode11 code1  vbin   vdd    vdd pmos_rvt  nfin=6  l=20n  $ 2 units
Ncode12 vcn    gate1  code1  vdd pmos_rvt  nfin=6  l=20n  $ as Ncode11
Ncode01 code0  vbin   vdd    vdd pmos_rvt  nfin=3  l=20n  $ 1 unit, a quarter of Nin1
Ncode02 vcn    gate0  code0  vdd pmos_rvt  nfin=3  l=20n  $ as Ncode01

Npass3  gate3  icp3   ibias  vss nmos_lvt  nfin=1  l=20n  $ static switch, 1 fin
Nhold3  gate3  icp3   vdd    vdd pmos_rvt  nfin=1  l=20n  $ static switch, 1 fin
Npass2  gate2  icp2   ibias  vss nmos_lvt  nfin=1  l=20n  $ static switch, 1 fin
Nhold2  gate2  icp2   vdd    vdd pmos_rvt  nfin=1  l=20n  $ static switch, 1 fin
Npass1  gate1  icp1   ibias  vss nmos_lvt  nfin=1  l=20n  $ static switch, 1 fin
Nhold1  gate1  icp1   vdd    vdd pmos_rvt  nfin=1  l=20n  $ static switch, 1 fin
Npass0  gate0  icp0   ibias  vss nmos_lvt  nfin=1  l=20n  $ static switch, 1 fin
Nhold0  gate0  icp0   vdd    vdd pmos_rvt  nfin=1  l=20n  $ static switch, 1 fin

* ---------------------------------------------------------------- nmos reference
* Nnref and Ncopy set Icp but not the match. Four in series x 24 fins
* take their share of the Icp spread from 10 % to 2.5 % sigma each.
Rnref   vcn    vbr    {6.65k*rscale}
Nnref2  vbr    vcn    nrefmid vss nmos_lvt nfin=24 l=20n  $ a quarter of Ndn2
Nnref1a nrefs1 vbr    vss    vss nmos_lvt  nfin=24 l=20n  $ 4 in series x 24 fins: 1.5 mV sigma, lvt as Ndn1a
Nnref1b nrefs2 vbr    nrefs1 vss nmos_lvt  nfin=24 l=20n  $ as Nnref1a
Nnref1c nrefs3 vbr    nrefs2 vss nmos_lvt  nfin=24 l=20n  $ as Nnref1a
Nnref1d nrefmid vbr   nrefs3 vss nmos_lvt  nfin=24 l=20n  $ as Nnref1a
Ncopy1a copys1 vbr    vss    vss nmos_lvt  nfin=24 l=20n  $ as Nnref1a
Ncopy1b copys2 vbr    copys1 vss nmos_lvt  nfin=24 l=20n  $ as Nnref1a
Ncopy1c copys3 vbr    copys2 vss nmos_lvt  nfin=24 l=20n  $ as Nnref1a
Ncopy1d copymid vbr   copys3 vss nmos_lvt  nfin=24 l=20n  $ as Nnref1a
Ncopy2  vcp    vcn    copymid vss nmos_lvt nfin=24 l=20n  $ as Nnref2

* ---------------------------------------------------------------- pmos reference
* Rbleed gives the reference chain a defined state at code 0, where no current
* flows and ngspice finds no operating point at ff_cold. It draws 0.3 nA.
Rpref   vbp    vcp    {6.65k*rscale}
Rbleed  vcp    vss    {1G*rscale}
Npref1a prefs1 vbp    vdd    vdd pmos_rvt  nfin=48 l=20n  $ a quarter of Nup1, in the same stack of 4
Npref1b prefs2 vbp    prefs1 vdd pmos_rvt  nfin=48 l=20n  $ as Npref1a
Npref1c prefs3 vbp    prefs2 vdd pmos_rvt  nfin=48 l=20n  $ as Npref1a
Npref1d prefmid vbp   prefs3 vdd pmos_rvt  nfin=48 l=20n  $ as Npref1a
Npref2  vbp    vcp    prefmid vdd pmos_rvt nfin=24 l=20n  $ a quarter of Nup2

* ---------------------------------------------------------------- outputs
Nup1a   ups1   vbp    vdd    vdd pmos_rvt  nfin=192 l=20n $ 4 in series x 192 fins: 0.54 mV sigma, 36 uA at code 8
Nup1b   ups2   vbp    ups1   vdd pmos_rvt  nfin=192 l=20n $ as Nup1a
Nup1c   ups3   vbp    ups2   vdd pmos_rvt  nfin=192 l=20n $ as Nup1a
Nup1d   upmid  vbp    ups3   vdd pmos_rvt  nfin=192 l=20n $ as Nup1a
Nup2    upnode gup    upmid  vdd pmos_rvt  nfin=96 l=20n  $ 96 fins: 0.2 % of match a sigma, and a low Vsg that leaves Nup1 its drop
Ndn1a   dns1   vbn    vss    vss nmos_lvt  nfin=192 l=20n $ 4 in series x 192 fins: 0.54 mV sigma, 36 uA at code 8
Ndn1b   dns2   vbn    dns1   vss nmos_lvt  nfin=192 l=20n $ as Ndn1a
Ndn1c   dns3   vbn    dns2   vss nmos_lvt  nfin=192 l=20n $ as Ndn1a
Ndn1d   dnmid  vbn    dns3   vss nmos_lvt  nfin=192 l=20n $ as Ndn1a
Ndn2    dnnode gdn    dnmid  vss nmos_lvt  nfin=96 l=20n  $ as Nup2

* Main and dummy switches are equal, and the n and p gate charge that dn and
* upb couple into vctrl cancels to first order.
Nsup    vctrl  upb    upnode vdd pmos_lvt  nfin=8  l=20n  $ 8 fins: 1 kohm, 35 mV at 36 uA, kit tables 2.1
Nsupd   dummy  up     upnode vdd pmos_lvt  nfin=8  l=20n  $ as Nsup
Nsdn    vctrl  dn     dnnode vss nmos_lvt  nfin=8  l=20n  $ 8 fins: 0.7 kohm, 26 mV at 36 uA, kit tables 2.1
Nsdnd   dummy  dnb    dnnode vss nmos_lvt  nfin=8  l=20n  $ as Nsdn

* ---------------------------------------------------------------- replica
* Equal to the output: a smaller replica with equal area would match worse,
* and the extra 36 uA is small beside the loop's power.
Nrup1a  rups1  vbp    vdd    vdd pmos_rvt  nfin=192 l=20n $ as Nup1a
Nrup1b  rups2  vbp    rups1  vdd pmos_rvt  nfin=192 l=20n $ as Nup1a
Nrup1c  rups3  vbp    rups2  vdd pmos_rvt  nfin=192 l=20n $ as Nup1a
Nrup1d  rupmid vbp    rups3  vdd pmos_rvt  nfin=192 l=20n $ as Nup1a
Nrup2   rupsw  vcp    rupmid vdd pmos_rvt  nfin=96 l=20n  $ as Nup2
Nrsup   q      vss    rupsw  vdd pmos_lvt  nfin=8  l=20n  $ as Nsup, always on
Nrsdn   q      vdd    rdnsw  vss nmos_lvt  nfin=8  l=20n  $ as Nsdn, always on
Nrdn2   rdnsw  vcn    rdnmid vss nmos_lvt  nfin=96 l=20n  $ as Ndn2
Nrdn1a  rdns1  vbn    vss    vss nmos_lvt  nfin=192 l=20n $ as Ndn1a
Nrdn1b  rdns2  vbn    rdns1  vss nmos_lvt  nfin=192 l=20n $ as Ndn1a
Nrdn1c  rdns3  vbn    rdns2  vss nmos_lvt  nfin=192 l=20n $ as Ndn1a
Nrdn1d  rdnmid vbn    rdns3  vss nmos_lvt  nfin=192 l=20n $ as Ndn1a

* q drives the diode side, so vbn rises when q rises above vctrl
Natail  atail  vbin   vdd    vdd pmos_rvt  nfin=8  l=20n  $ 8 fins off the input line: 3 uA
Nain1   aload  q      atail  vdd pmos_slvt nfin=4  l=20n  $ slvt, VT 0.16 V at ss_hot: the tail keeps 60 mV at vctrl 0.45 V, kit tables 2.1
Nain2   vbn    vctrl  atail  vdd pmos_slvt nfin=4  l=20n  $ as Nain1
Naload  aload  aload  vss    vss nmos_slvt nfin=2  l=20n  $ slvt: Vgs near 0.18 V leaves the pair 0.15 V at vctrl 0.2 V
Naout   vbn    aload  vss    vss nmos_slvt nfin=2  l=20n  $ as Naload

* Miller compensation across the replica nmos. Rzero lies above 1/gm of the
* Nrdn1 stack (1.1 kohm at 36 uA), which puts the zero in the left half-plane.
Cmiller vbn    zero   {100f*cscale}
Rzero   zero   q      {13.3k*rscale}

* ---------------------------------------------------------------- dummy follower
Nftail  ftail  vbin   vdd    vdd pmos_rvt  nfin=8  l=20n  $ as Natail
Nfin1   fload  vctrl  ftail  vdd pmos_slvt nfin=4  l=20n  $ as Nain1
Nfin2   dummy  dummy  ftail  vdd pmos_slvt nfin=4  l=20n  $ as Nain1
Nfload  fload  fload  vss    vss nmos_slvt nfin=2  l=20n  $ as Naload
Nfout   dummy  fload  vss    vss nmos_slvt nfin=2  l=20n  $ as Naload
Cdummy  dummy  vss    {100f*cscale}

* ---------------------------------------------------------------- enable
Nenn    enb    en     vss    vss nmos_rvt  nfin=1  l=20n  $ logic inverter, 1 fin
Nenp    enb    en     vdd    vdd pmos_rvt  nfin=1  l=20n  $ logic inverter, 1 fin
Nupon   gup    en     vcp    vss nmos_lvt  nfin=1  l=20n  $ static switch, 1 fin
Nupoff  gup    en     vdd    vdd pmos_rvt  nfin=1  l=20n  $ static switch, 1 fin
Ndnon   gdn    enb    vcn    vdd pmos_lvt  nfin=1  l=20n  $ static switch, 1 fin
Ndnoff  gdn    enb    vss    vss nmos_rvt  nfin=1  l=20n  $ static switch, 1 fin

* ---------------------------------------------------------------- wire loads
Cw_inmid   inmid   vss {cwire}
Cw_vbin    vbin    vss {cwire}
Cw_code3   code3   vss {cwire}
Cw_code2   code2   vss {cwire}
Cw_code1   code1   vss {cwire}
Cw_code0   code0   vss {cwire}
Cw_gate3   gate3   vss {cwire}
Cw_gate2   gate2   vss {cwire}
Cw_gate1   gate1   vss {cwire}
Cw_gate0   gate0   vss {cwire}
Cw_vcn     vcn     vss {cwire}
Cw_vbr     vbr     vss {cwire}
Cw_nrefmid nrefmid vss {cwire}
Cw_copymid copymid vss {cwire}
Cw_vcp     vcp     vss {cwire}
Cw_vbp     vbp     vss {cwire}
Cw_prefmid prefmid vss {cwire}
Cw_upmid   upmid   vss {cwire}
Cw_upnode  upnode  vss {cwire}
Cw_gup     gup     vss {cwire}
Cw_dnmid   dnmid   vss {cwire}
Cw_dnnode  dnnode  vss {cwire}
Cw_gdn     gdn     vss {cwire}
Cw_dummy   dummy   vss {cwire}
Cw_rupmid  rupmid  vss {cwire}
Cw_rupsw   rupsw   vss {cwire}
Cw_q       q       vss {cwire}
Cw_rdnsw   rdnsw   vss {cwire}
Cw_rdnmid  rdnmid  vss {cwire}
Cw_nrefs1  nrefs1  vss {cwire}
Cw_nrefs2  nrefs2  vss {cwire}
Cw_nrefs3  nrefs3  vss {cwire}
Cw_copys1  copys1  vss {cwire}
Cw_copys2  copys2  vss {cwire}
Cw_copys3  copys3  vss {cwire}
Cw_prefs1  prefs1  vss {cwire}
Cw_prefs2  prefs2  vss {cwire}
Cw_prefs3  prefs3  vss {cwire}
Cw_ups1    ups1    vss {cwire}
Cw_ups2    ups2    vss {cwire}
Cw_ups3    ups3    vss {cwire}
Cw_dns1    dns1    vss {cwire}
Cw_dns2    dns2    vss {cwire}
Cw_dns3    dns3    vss {cwire}
Cw_rups1   rups1   vss {cwire}
Cw_rups2   rups2   vss {cwire}
Cw_rups3   rups3   vss {cwire}
Cw_rdns1   rdns1   vss {cwire}
Cw_rdns2   rdns2   vss {cwire}
Cw_rdns3   rdns3   vss {cwire}
Cw_vbn     vbn     vss {cwire}
Cw_atail   atail   vss {cwire}
Cw_aload   aload   vss {cwire}
Cw_zero    zero    vss {cwire}
Cw_ftail   ftail   vss {cwire}
Cw_fload   fload   vss {cwire}
Cw_enb     enb     vss {cwire}
.ends pump
