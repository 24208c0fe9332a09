* ----------------------------------------------------------------------------
* dcc.sp   duty-cycle corrector driving the buffer's vskew
* ----------------------------------------------------------------------------
* Three RC sections average out and outb, and a current-mirror amplifier
* integrates their difference on Chold, which is vskew. A high duty on out
* raises vskew, and a high vskew lowers the duty, so the loop settles where
* out and outb have equal averages.
*
* The amplifier's output reaches Chold through two small switches that open
* as soon as en falls and close about 5 ns after it rises. While en is low
* out sits low and the sense nodes run to the rails, so the switches wait
* for them to recover before the integrator sees them again. The amplifier
* and its bias stay on for the same delay after en falls and then turn off.

.subckt dcc out outb en ibias vskew vdd vss

* ---------------------------------------------------------------- duty sense
* Three sections of about 0.2 ns each, each four times the impedance of the
* one before, leave a few mV of 4 GHz ripple on sp and sn and cost about 30
* degrees at the loop's crossover. With no current into the pair's gates the
* resistors carry no mean current, so none of them sets an offset.
Rsense1p out    sp1    {10k*rscale}
Csense1p sp1    vss    {20f*cscale}
Rsense2p sp1    sp2    {40k*rscale}
Csense2p sp2    vss    {5f*cscale}
Rsense3p sp2    sp     {80k*rscale}
Csense3p sp     vss    {1f*cscale}
Rsense1n outb   sn1    {10k*rscale}
Csense1n sn1    vss    {20f*cscale}
Rsense2n sn1    sn2    {40k*rscale}
Csense2n sn2    vss    {5f*cscale}
Rsense3n sn2    sn     {80k*rscale}
Csense3n sn     vss    {1f*cscale}

* ---------------------------------------------------------------- enable timing
* late follows en by 0.69 RC of Rdelay and Cdelay. link closes the output
* switches only while en and late are both high, and active keeps the
* amplifier on while either is high.
Nenb_p   enb    en     vdd    vdd pmos_rvt  nfin=1  l=20n  $ 1 fin: one gate fin on the shared en net
Nenb_n   enb    en     vss    vss nmos_rvt  nfin=1  l=20n  $ as Nenb_p
Rdelay   enb    ramp   {140k*rscale}
Cdelay   ramp   vss    {50f*cscale}
Nlate_p  late   ramp   vdd    vdd pmos_rvt  nfin=1  l=20n  $ 1 fin keeps the crowbar current of the slow ramp under 5 uA
Nlate_n  late   ramp   vss    vss nmos_rvt  nfin=1  l=20n  $ as Nlate_p
Nlateb_p lateb  late   vdd    vdd pmos_rvt  nfin=1  l=20n  $ 1 fin: two gate inputs
Nlateb_n lateb  late   vss    vss nmos_rvt  nfin=1  l=20n  $ as Nlateb_p

Nlink_a  link1  enb    vdd    vdd pmos_rvt  nfin=2  l=20n  $ nor2, 2 fins in series act as 1
Nlink_b  link   lateb  link1  vdd pmos_rvt  nfin=2  l=20n  $ as Nlink_a
Nlink_c  link   enb    vss    vss nmos_rvt  nfin=1  l=20n  $ 1 fin: opens the switches within two gate delays of en falling
Nlink_d  link   lateb  vss    vss nmos_rvt  nfin=1  l=20n  $ as Nlink_c
Nlinkb_p linkb  link   vdd    vdd pmos_rvt  nfin=1  l=20n  $ 1 fin: drives one 2-fin switch gate
Nlinkb_n linkb  link   vss    vss nmos_rvt  nfin=1  l=20n  $ as Nlinkb_p

Nact_a   active enb    vdd    vdd pmos_rvt  nfin=1  l=20n  $ nand2, 1 fin: static control
Nact_b   active lateb  vdd    vdd pmos_rvt  nfin=1  l=20n  $ as Nact_a
Nact_c   active enb    act1   vss nmos_rvt  nfin=2  l=20n  $ 2 fins in series act as 1
Nact_d   act1   lateb  vss    vss nmos_rvt  nfin=2  l=20n  $ as Nact_c
Nidle_p  idle   active vdd    vdd pmos_rvt  nfin=1  l=20n  $ 1 fin: static control
Nidle_n  idle   active vss    vss nmos_rvt  nfin=1  l=20n  $ as Nidle_p

* ---------------------------------------------------------------- bias
* ibias sinks 5 uA from the bias block. While idle the pass gate opens, the
* bias block's leg runs out of headroom, and pbias is pulled to vdd.
Npass_n  pbias  active ibias  vss nmos_rvt  nfin=2  l=20n  $ 2 fins: under 10 mV at 5 uA
Npass_p  pbias  idle   ibias  vdd pmos_rvt  nfin=2  l=20n  $ as Npass_n
Npoff    pbias  active vdd    vdd pmos_rvt  nfin=1  l=20n  $ 1 fin: holds the tail off while idle
Ndiode   pbias  pbias  vdd    vdd pmos_rvt  nfin=5  l=20n  $ 5 fins: 1 uA a fin, the tail's density
Ntail    tail   pbias  vdd    vdd pmos_rvt  nfin=40 l=20n  $ 8 times Ndiode: 40 uA, 20 uA a side

* ---------------------------------------------------------------- input pair
* slvt over lvt loads keeps tail 0.16 V or more below vdd and the pair's
* drains 0.19 V or more below tail at every corner, with the gates at vdd/2.
Ninp     xp     sp     tail   vdd pmos_slvt nfin=64 l=20n  $ 64 fins: 2.7 mV sigma for the pair, DR10
Ninn     xn     sn     tail   vdd pmos_slvt nfin=64 l=20n  $ as Ninp

* ---------------------------------------------------------------- mirrors
* Each mirror device is two 40-fin devices in series, for output resistance,
* and has 80 mV on its source resistor, which cuts the part of its threshold
* mismatch seen at the input to about a third. The output devices are
* switched at their sources, so that with the switches open their own source
* nodes rise and cut their leakage into vskew. The diode sides carry
* always-on copies of the switches to match their drop. Switched copies there
* let their sources float while idle, and the jump as they closed pushed pm
* 0.2 V above vdd.
Nloadp1  xp     xp     lp1    vss nmos_lvt  nfin=40 l=20n  $ 40 fins twice in series: 0.8 mV sigma at the input with Nsink
Nloadp2  lp1    xp     kp     vss nmos_lvt  nfin=40 l=20n  $ as Nloadp1
Nkeepp   kp     vdd    lp     vss nmos_rvt  nfin=8  l=20n  $ always-on copy of Nswdn
Rloadp   lp     vss    {4k*rscale}
Nsink1   vskew  xp     sk1    vss nmos_lvt  nfin=40 l=20n  $ matches Nloadp1
Nsink2   sk1    xp     down   vss nmos_lvt  nfin=40 l=20n  $ matches Nloadp2
Nswdn    down   link   sk     vss nmos_rvt  nfin=8  l=20n  $ 8 fins: 15 mV at 20 uA, part of the degeneration
Rsink    sk     vss    {4k*rscale}
Nloadn1  xn     xn     ln1    vss nmos_lvt  nfin=40 l=20n  $ as Nloadp1
Nloadn2  ln1    xn     ln     vss nmos_lvt  nfin=40 l=20n  $ as Nloadp1
Rloadn   ln     vss    {4k*rscale}
Nturn1   pm     xn     tn1    vss nmos_lvt  nfin=40 l=20n  $ matches Nloadn1
Nturn2   tn1    xn     tn     vss nmos_lvt  nfin=40 l=20n  $ matches Nloadn2
Rturn    tn     vss    {4k*rscale}
Nmirror1 pm     pm     mp1    vdd pmos_rvt  nfin=40 l=20n  $ 40 fins twice in series: 0.8 mV sigma at the input with Nsource
Nmirror2 mp1    pm     km     vdd pmos_rvt  nfin=40 l=20n  $ as Nmirror1
Nkeepm   km     vss    mp     vdd pmos_rvt  nfin=8  l=20n  $ always-on copy of Nswup
Rmirror  vdd    mp     {4k*rscale}
Nsource1 vskew  pm     sc1    vdd pmos_rvt  nfin=40 l=20n  $ matches Nmirror1
Nsource2 sc1    pm     up     vdd pmos_rvt  nfin=40 l=20n  $ matches Nmirror2
Nswup    up     linkb  sc     vdd pmos_rvt  nfin=8  l=20n  $ as Nswdn
Rsource  vdd    sc     {4k*rscale}

Nxpoff   xp     idle   vss    vss nmos_rvt  nfin=1  l=20n  $ 1 fin: holds the nmos mirrors off while idle
Nxnoff   xn     idle   vss    vss nmos_rvt  nfin=1  l=20n  $ as Nxpoff
Npmoff   pm     active vdd    vdd pmos_rvt  nfin=1  l=20n  $ 1 fin: holds the pmos mirror off while idle

* ---------------------------------------------------------------- hold
* 1 pF puts the crossover near 100 MHz at ff_cold, with 50 degrees of phase
* margin where the buffer's skew is steepest, and leaves the buffer's own
* kick on vskew at 0.2 to 0.6 mV peak to peak.
Chold    vskew  vss    {1p*cscale}

* ---------------------------------------------------------------- wire load
Cw_sp1    sp1    vss {cwire}
Cw_sp2    sp2    vss {cwire}
Cw_sp     sp     vss {cwire}
Cw_sn1    sn1    vss {cwire}
Cw_sn2    sn2    vss {cwire}
Cw_sn     sn     vss {cwire}
Cw_enb    enb    vss {cwire}
Cw_ramp   ramp   vss {cwire}
Cw_late   late   vss {cwire}
Cw_lateb  lateb  vss {cwire}
Cw_link1  link1  vss {cwire}
Cw_link   link   vss {cwire}
Cw_linkb  linkb  vss {cwire}
Cw_active active vss {cwire}
Cw_act1   act1   vss {cwire}
Cw_idle   idle   vss {cwire}
Cw_pbias  pbias  vss {cwire}
Cw_tail   tail   vss {cwire}
Cw_xp     xp     vss {cwire}
Cw_xn     xn     vss {cwire}
Cw_lp1    lp1    vss {cwire}
Cw_kp     kp     vss {cwire}
Cw_lp     lp     vss {cwire}
Cw_ln1    ln1    vss {cwire}
Cw_ln     ln     vss {cwire}
Cw_sk1    sk1    vss {cwire}
Cw_tn1    tn1    vss {cwire}
Cw_mp1    mp1    vss {cwire}
Cw_sc1    sc1    vss {cwire}
Cw_sk     sk     vss {cwire}
Cw_tn     tn     vss {cwire}
Cw_pm     pm     vss {cwire}
Cw_km     km     vss {cwire}
Cw_mp     mp     vss {cwire}
Cw_sc     sc     vss {cwire}
Cw_up     up     vss {cwire}
Cw_down   down   vss {cwire}
.ends dcc
