* ----------------------------------------------------------------------------
* buffer.sp   output clock buffer with output gate and duty skew
* ----------------------------------------------------------------------------
.subckt buffer in en vskew out outb vdd vss

* ---------------------------------------------------------------- clock phases
* a and b follow in by one and two stages and d by three. The latches close on
* the early phases (in, a) and open on the late ones (b, d), so that a latch
* output never moves while b, the clock into the gate, is high.
Nin_p  a     in    vdd  vdd pmos_rvt  nfin=3  l=20n  $ 3:2 plus 6 fins of latch clocks puts 11 fins on the tap
Nin_n  a     in    vss  vss nmos_rvt  nfin=2  l=20n  $ drives 15 fins at fanout 3, kit tables, section 3.1
Nb_p   b     a     vdd  vdd pmos_rvt  nfin=5  l=20n  $ 5:4 balanced, kit tables, section 3.2
Nb_n   b     a     vss  vss nmos_rvt  nfin=4  l=20n  $ drives 17 fins (gate 13, d 2, latches 2), fanout 2
Nd_p   d     b     vdd  vdd pmos_rvt  nfin=1  l=20n  $ 1 fin: two latch gates only
Nd_n   d     b     vss  vss nmos_rvt  nfin=1  l=20n  $ as Nd_p, its delay only widens the opening margin

* ---------------------------------------------------------------- sync latch
* en is asynchronous, so it is first caught by a latch that closes on the fall
* of in. A metastable sync has the whole low half period to resolve before the
* gate latch closes, and the gate latch never sees its input move near its own
* closing edge. slvt keeps the metastable point 0.15 V above threshold, which
* gives a resolution time constant near 4 ps at ss_hot.
Nsi_p1 s1    a     vdd  vdd pmos_slvt nfin=1  l=20n  $ 1 fin writes sync in 29 ps of an 80 ps window at ss_hot
Nsi_p2 s2    d     s1   vdd pmos_slvt nfin=1  l=20n  $ as Nsi_p1, opens after b rises
Nsi_p3 syncb en    s2   vdd pmos_slvt nfin=1  l=20n  $ as Nsi_p1, 1 fin keeps the load on syncb small
Nsi_n3 syncb en    s3   vss nmos_slvt nfin=1  l=20n  $ as Nsi_p3
Nsi_n2 s3    b     s4   vss nmos_slvt nfin=1  l=20n  $ as Nsi_p3, opens after b rises
Nsi_n1 s4    in    vss  vss nmos_slvt nfin=1  l=20n  $ as Nsi_p3, closes on the fall of in
Nsq_p  sync  syncb vdd  vdd pmos_slvt nfin=4  l=20n  $ 4 fins: tau 3.9 ps at ss_hot with doubled wire, 4.8 at 3
Nsq_n  sync  syncb vss  vss nmos_slvt nfin=4  l=20n  $ as Nsq_p, equal fins set the trip near vdd/2
Nsk_p1 s5    sync  vdd  vdd pmos_slvt nfin=4  l=20n  $ feedback as strong as Nsq_p for a symmetric loop
Nsk_p2 syncb in    s5   vdd pmos_slvt nfin=3  l=20n  $ 3 fins: at 1 fin tau grows by 40 %, more loads the tap
Nsk_n2 syncb a     s6   vss nmos_slvt nfin=3  l=20n  $ as Nsk_p2, on with the fall of in
Nsk_n1 s6    sync  vss  vss nmos_slvt nfin=4  l=20n  $ as Nsk_p1

* ---------------------------------------------------------------- gate latch
Ngi_p1 g1    in    vdd  vdd pmos_slvt nfin=1  l=20n  $ 1 fin: closes on the rise of in, ahead of b
Ngi_p2 g2    b     g1   vdd pmos_slvt nfin=1  l=20n  $ as Ngi_p1, opens after b falls
Ngi_p3 gateb sync  g2   vdd pmos_slvt nfin=1  l=20n  $ as Ngi_p1, gate follows 31 ps after b falls at ss_hot
Ngi_n3 gateb sync  g3   vss nmos_slvt nfin=1  l=20n  $ as Ngi_p3
Ngi_n2 g3    a     g4   vss nmos_slvt nfin=1  l=20n  $ as Ngi_p3, closes on the fall of a
Ngi_n1 g4    d     vss  vss nmos_slvt nfin=1  l=20n  $ as Ngi_p3, opens after b falls
Ngq_p  gate  gateb vdd  vdd pmos_slvt nfin=3  l=20n  $ 3 fins drive the 9-fin gate input in 8 ps at ss_hot
Ngq_n  gate  gateb vss  vss nmos_slvt nfin=3  l=20n  $ as Ngq_p
Ngk_p1 g5    gate  vdd  vdd pmos_slvt nfin=1  l=20n  $ 1 fin: the input is settled when this latch closes
Ngk_p2 gateb a     g5   vdd pmos_slvt nfin=1  l=20n  $ as Ngk_p1
Ngk_n2 gateb in    g6   vss nmos_slvt nfin=1  l=20n  $ as Ngk_p1
Ngk_n1 g6    gate  vss  vss nmos_slvt nfin=1  l=20n  $ as Ngk_p1

* ---------------------------------------------------------------- clock gate
* b sits next to the output so that the clock edge, not the latch, sets the
* delay. gate settles early in the low half period, long before b rises.
Nga_pb gated b     vdd  vdd pmos_rvt  nfin=5  l=20n  $ 5 fins, a 5:4 inverter's pull-up, into the 24-fin skew stage
Nga_pg gated gate  vdd  vdd pmos_rvt  nfin=1  l=20n  $ 1 fin holds gated high while b is high and en is low
Nga_nb gated b     n1   vss nmos_rvt  nfin=8  l=20n  $ 8 in series with 8 acts as 4, kit tables, section 3.4
Nga_ng n1    gate  vss  vss nmos_rvt  nfin=8  l=20n  $ as Nga_nb

* ---------------------------------------------------------------- skew stage
* The fixed pair is one fin, so the vskew branches carry most of the drive. A high
* vskew speeds the fall of y and slows its rise, which lowers the duty of out. At
* vskew = vdd/2 both branches are equally on and the duty is near 50 %.
Nfix_p y     gated vdd  vdd pmos_rvt  nfin=1  l=20n  $ 1 fin keeps y toggling with vskew at a rail
Nfix_n y     gated vss  vss nmos_rvt  nfin=1  l=20n  $ 1 fin keeps y toggling with vskew at a rail
Nup_a  y     gated up   vdd pmos_rvt  nfin=12 l=20n  $ 12 in series with 12: duty spans +-6 % at ff_cold
Nup_c  up    vskew vdd  vdd pmos_rvt  nfin=12 l=20n  $ control, matches Nup_a
Ndn_a  y     gated dn   vss nmos_rvt  nfin=10 l=20n  $ 12:10 as the inverters, so the span is even
Ndn_c  dn    vskew vss  vss nmos_rvt  nfin=10 l=20n  $ control, matches Ndn_a

* ---------------------------------------------------------------- drivers
Nmid_p c     y     vdd  vdd pmos_rvt  nfin=8  l=20n  $ 15 fins load y, which sets the skew range
Nmid_n c     y     vss  vss nmos_rvt  nfin=7  l=20n  $ 8:7 puts duty at vdd/2 within 0.5 % of 50 %
Nout_p out   c     vdd  vdd pmos_rvt  nfin=26 l=20n  $ 2.5 fF in, fanout 8 into 20 fF: 15 ps edges at tt
Nout_n out   c     vss  vss nmos_rvt  nfin=20 l=20n  $ 26:20 for equal out edges, kit tables, section 3.2
Nbar_p outb  out   vdd  vdd pmos_rvt  nfin=5  l=20n  $ smallest balanced inverter, 0.5 fF on out
Nbar_n outb  out   vss  vss nmos_rvt  nfin=4  l=20n  $ 5:4 keeps outb within 0.6 % of 100 - duty

* ---------------------------------------------------------------- wire load
Cw_a     a     vss {cwire}
Cw_b     b     vss {cwire}
Cw_d     d     vss {cwire}
Cw_s1    s1    vss {cwire}
Cw_s2    s2    vss {cwire}
Cw_s3    s3    vss {cwire}
Cw_s4    s4    vss {cwire}
Cw_s5    s5    vss {cwire}
Cw_s6    s6    vss {cwire}
Cw_syncb syncb vss {cwire}
Cw_sync  sync  vss {cwire}
Cw_g1    g1    vss {cwire}
Cw_g2    g2    vss {cwire}
Cw_g3    g3    vss {cwire}
Cw_g4    g4    vss {cwire}
Cw_g5    g5    vss {cwire}
Cw_g6    g6    vss {cwire}
Cw_gateb gateb vss {cwire}
Cw_gate  gate  vss {cwire}
Cw_gated gated vss {cwire}
Cw_n1    n1    vss {cwire}
Cw_y     y     vss {cwire}
Cw_up    up    vss {cwire}
Cw_dn    dn    vss {cwire}
Cw_c     c     vss {cwire}
.ends buffer
