* ----------------------------------------------------------------------------
* pfd.sp   nine-NAND phase-frequency detector with reset delay
* ----------------------------------------------------------------------------
* Every gate is slvt because its delay spreads least over the corners (FO4
* 6.2 to 9.7 ps, against 8.1 to 14.4 ps for rvt, kit tables, section 3.1),
* and the reset pulse must stay within 40 to 80 ps. The reset path has 3
* and 4 fins a device so that gate charge, not wire, sets its delay.

* ---------------------------------------------------------------- gates
.subckt pfd_inv a y vdd vss
Nn  y a vss vss nmos_slvt nfin=4 l=20n  $ 4 fins: about 0.5 fF of gate against 0.15 fF of wire, kit tables, section 3.1
Np  y a vdd vdd pmos_slvt nfin=4 l=20n  $ as Nn, equal fins since up and dn see the same edges
.ends

.subckt pfd_nand2 a b y vdd vss
Nna  y a s   vss nmos_slvt nfin=4 l=20n  $ 4 fins: as pfd_inv, latch settles well inside the reset pulse
Nnb  s b vss vss nmos_slvt nfin=4 l=20n  $ as Nna
Npa  y a vdd vdd pmos_slvt nfin=4 l=20n  $ as Nna
Npb  y b vdd vdd pmos_slvt nfin=4 l=20n  $ as Nna
Cw_s s vss {cwire}
.ends

.subckt pfd_nand3 a b c y vdd vss
Nna  y  a s1  vss nmos_slvt nfin=4 l=20n  $ 4 fins: as pfd_nand2
Nnb  s1 b s2  vss nmos_slvt nfin=4 l=20n  $ as Nna
Nnc  s2 c vss vss nmos_slvt nfin=4 l=20n  $ as Nna
Npa  y  a vdd vdd pmos_slvt nfin=4 l=20n  $ as Nna
Npb  y  b vdd vdd pmos_slvt nfin=4 l=20n  $ as Nna
Npc  y  c vdd vdd pmos_slvt nfin=4 l=20n  $ as Nna
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
.ends

.subckt pfd_nand4 a b c d y vdd vss
Nna  y  a s1  vss nmos_slvt nfin=4 l=20n  $ 4 fins: as pfd_nand2, its delay is part of the reset pulse
Nnb  s1 b s2  vss nmos_slvt nfin=4 l=20n  $ as Nna
Nnc  s2 c s3  vss nmos_slvt nfin=4 l=20n  $ as Nna
Nnd  s3 d vss vss nmos_slvt nfin=4 l=20n  $ as Nna
Npa  y  a vdd vdd pmos_slvt nfin=4 l=20n  $ as Nna
Npb  y  b vdd vdd pmos_slvt nfin=4 l=20n  $ as Nna
Npc  y  c vdd vdd pmos_slvt nfin=4 l=20n  $ as Nna
Npd  y  d vdd vdd pmos_slvt nfin=4 l=20n  $ as Nna
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
.ends

* Devices in series act as one longer channel, so a stage is slow for its
* device count. Its delay hardly depends on its width, since it drives a
* stage much like itself.
.subckt pfd_delay3 a y vdd vss
Nn1  y   a sn1 vss nmos_slvt nfin=4 l=20n  $ 3 in series, 4 fins: about 18 ps at tt
Nn2  sn1 a sn2 vss nmos_slvt nfin=4 l=20n  $ as Nn1
Nn3  sn2 a vss vss nmos_slvt nfin=4 l=20n  $ as Nn1
Np1  y   a sp1 vdd pmos_slvt nfin=4 l=20n  $ as Nn1
Np2  sp1 a sp2 vdd pmos_slvt nfin=4 l=20n  $ as Nn1
Np3  sp2 a vdd vdd pmos_slvt nfin=4 l=20n  $ as Nn1
Cw_sn1 sn1 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sp2 sp2 vss {cwire}
.ends

.subckt pfd_delay4 a y vdd vss
Nn1  y   a sn1 vss nmos_slvt nfin=3 l=20n  $ 4 in series, 3 fins: 15 ps, sets the reset pulse to 54 ps at tt
Nn2  sn1 a sn2 vss nmos_slvt nfin=3 l=20n  $ as Nn1
Nn3  sn2 a sn3 vss nmos_slvt nfin=3 l=20n  $ as Nn1
Nn4  sn3 a vss vss nmos_slvt nfin=3 l=20n  $ as Nn1
Np1  y   a sp1 vdd pmos_slvt nfin=3 l=20n  $ as Nn1
Np2  sp1 a sp2 vdd pmos_slvt nfin=3 l=20n  $ as Nn1
Np3  sp2 a sp3 vdd pmos_slvt nfin=3 l=20n  $ as Nn1
Np4  sp3 a vdd vdd pmos_slvt nfin=3 l=20n  $ as Nn1
Cw_sn1 sn1 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_sn3 sn3 vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sp2 sp2 vss {cwire}
Cw_sp3 sp3 vss {cwire}
.ends

.subckt pfd_driver a y vdd vss
Nn  y a vss vss nmos_slvt nfin=6 l=20n  $ 6 fins: upb within 1 ps of up into the 8-fin pump switches
Np  y a vdd vdd pmos_slvt nfin=6 l=20n  $ as Nn
.ends

* An always-on pass gate gives the true output the delay of the inverter
* that makes its complement.
.subckt pfd_pass a y vdd vss
Nn  y vdd a vss nmos_slvt nfin=1 l=20n  $ 1 fin: any wider and up leads upb, kit tables, section 3.3
Np  y vss a vdd pmos_slvt nfin=1 l=20n  $ as Nn
.ends

* ---------------------------------------------------------------- detector
.subckt pfd ref fb en up upb dn dnb vdd vss

* inputs, so the core acts on rising edges
Xrefin  ref  r    vdd vss pfd_inv
Xfbin   fb   v    vdd vss pfd_inv

* ref side: input gate, latch, output gate
Xua     r  uo        ua   vdd vss pfd_nand2
Xub     ua uc        ub   vdd vss pfd_nand2
Xuc     ub rst       uc   vdd vss pfd_nand2
Xuo     ua ub rst    uo   vdd vss pfd_nand3

* fb side
Xda     v  do        da   vdd vss pfd_nand2
Xdb     da dc        db   vdd vss pfd_nand2
Xdc     db rst       dc   vdd vss pfd_nand2
Xdo     da db rst    do   vdd vss pfd_nand3

* reset, delayed and gated by en
Xrn     ua ub da db  rstn vdd vss pfd_nand4
Xdl1    rstn   delay1 vdd vss pfd_delay3
Xdl2    delay1 delay2 vdd vss pfd_delay4
Xen     delay2 en    rsten vdd vss pfd_nand2
Xrst    rsten  rst   vdd vss pfd_inv

* outputs
Xuh     uo  uh   vdd vss pfd_inv
Xupb    uh  upb  vdd vss pfd_driver
Xup     uh  up   vdd vss pfd_pass
Xdh     do  dh   vdd vss pfd_inv
Xdnb    dh  dnb  vdd vss pfd_driver
Xdn     dh  dn   vdd vss pfd_pass

* ---------------------------------------------------------------- wire loads
Cw_r      r      vss {cwire}
Cw_v      v      vss {cwire}
Cw_ua     ua     vss {cwire}
Cw_ub     ub     vss {cwire}
Cw_uc     uc     vss {cwire}
Cw_uo     uo     vss {cwire}
Cw_da     da     vss {cwire}
Cw_db     db     vss {cwire}
Cw_dc     dc     vss {cwire}
Cw_do     do     vss {cwire}
Cw_rstn   rstn   vss {cwire}
Cw_delay1 delay1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_rsten  rsten  vss {cwire}
Cw_rst    rst    vss {cwire}
Cw_uh     uh     vss {cwire}
Cw_dh     dh     vss {cwire}
.ends pfd
