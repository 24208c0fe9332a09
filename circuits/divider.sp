* ----------------------------------------------------------------------------
* divider.sp   TSPC 2/3-cell chain with range extension
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- flip-flops
* Positive-edge TSPC flip-flops with the data logic folded into the first
* stage, so qb = not f(inputs) after each rising edge of ck. A low rstb pulls
* qb high. That is safe only while ck is low, so the divider gates its input
* clock with rstb and every inner clock is a q1 that reset holds low. With
* these sizes the chain counts changing moduli at 10 GHz at ss_hot and 12 GHz
* at ff_cold, the highest clocks tried.

* f = a
.subckt divider_flop ck a qb rstb vdd vss
Npa     up     a      vdd    vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: the top cell runs at clk/8 or slower
Npck    x      ck     up     vdd  pmos_rvt nfin=2 l=20n  $ as Npa, in series
Nna     x      a      vss    vss  nmos_rvt nfin=2 l=20n  $ as Npa
Npy     y      ck     vdd    vdd  pmos_rvt nfin=2 l=20n  $ as Npa
Nny     y      x      ytail  vss  nmos_rvt nfin=2 l=20n  $ as Npa
Nnyck   ytail  ck     vss    vss  nmos_rvt nfin=2 l=20n  $ as Nny, in series
Npq     qb     y      vdd    vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: qb drives one 2-fin inverter
Nnq     qb     y      qtail  vss  nmos_rvt nfin=2 l=20n  $ as Npq
Nnqck   qtail  ck     vss    vss  nmos_rvt nfin=2 l=20n  $ as Nnq, in series
Nprst   qb     rstb   vdd    vdd  pmos_rvt nfin=1 l=20n  $ 1 fin: only holds qb high while ck is low
Cw_up    up     vss {cwire}
Cw_x     x      vss {cwire}
Cw_y     y      vss {cwire}
Cw_ytail ytail  vss {cwire}
Cw_qtail qtail  vss {cwire}
.ends

* f = a b
.subckt divider_flop_and2 ck a b qb rstb vdd vss
Npa     up     a      vdd    vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: x rises through two in series in half a period at 8 GHz
Npb     up     b      vdd    vdd  pmos_rvt nfin=2 l=20n  $ as Npa
Npck    x      ck     up     vdd  pmos_rvt nfin=2 l=20n  $ as Npa, in series
Nna     x      a      down   vss  nmos_rvt nfin=2 l=20n  $ 2 fins: the series pair pulls x down before the next ck edge
Nnb     down   b      vss    vss  nmos_rvt nfin=2 l=20n  $ as Nna, in series
Npy     y      ck     vdd    vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: precharges y in half a period
Nny     y      x      ytail  vss  nmos_rvt nfin=2 l=20n  $ 2 fins: y (0.3 fF) falls in a few ps after ck rises
Nnyck   ytail  ck     vss    vss  nmos_rvt nfin=2 l=20n  $ as Nny, in series
Npq     qb     y      vdd    vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: qb drives a 7-fin inverter and 4 fins of stage 1, 0.6 fF
Nnq     qb     y      qtail  vss  nmos_rvt nfin=2 l=20n  $ as Npq
Nnqck   qtail  ck     vss    vss  nmos_rvt nfin=2 l=20n  $ as Nnq, in series
Nprst   qb     rstb   vdd    vdd  pmos_rvt nfin=1 l=20n  $ 1 fin: only holds qb high while ck is low
Cw_up    up     vss {cwire}
Cw_x     x      vss {cwire}
Cw_down  down   vss {cwire}
Cw_y     y      vss {cwire}
Cw_ytail ytail  vss {cwire}
Cw_qtail qtail  vss {cwire}
.ends

* f = a b c
.subckt divider_flop_and3 ck a b c qb rstb vdd vss
Npa     up     a      vdd    vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: x rises through two in series in half a period at 8 GHz
Npb     up     b      vdd    vdd  pmos_rvt nfin=2 l=20n  $ as Npa
Npc     up     c      vdd    vdd  pmos_rvt nfin=2 l=20n  $ as Npa
Npck    x      ck     up     vdd  pmos_rvt nfin=2 l=20n  $ as Npa, in series
Nna     x      a      down   vss  nmos_rvt nfin=3 l=20n  $ 3 fins: three in series pull x down about as fast as two of 2 fins
Nnb     down   b      down2  vss  nmos_rvt nfin=3 l=20n  $ as Nna, in series
Nnc     down2  c      vss    vss  nmos_rvt nfin=3 l=20n  $ as Nna, in series
Npy     y      ck     vdd    vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: precharges y in half a period
Nny     y      x      ytail  vss  nmos_rvt nfin=2 l=20n  $ 2 fins: y (0.3 fF) falls in a few ps after ck rises
Nnyck   ytail  ck     vss    vss  nmos_rvt nfin=2 l=20n  $ as Nny, in series
Npq     qb     y      vdd    vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: qb drives 4 fins of the toggle flop's stage 1
Nnq     qb     y      qtail  vss  nmos_rvt nfin=2 l=20n  $ as Npq
Nnqck   qtail  ck     vss    vss  nmos_rvt nfin=2 l=20n  $ as Nnq, in series
Nprst   qb     rstb   vdd    vdd  pmos_rvt nfin=1 l=20n  $ 1 fin: only holds qb high while ck is low
Cw_up    up     vss {cwire}
Cw_x     x      vss {cwire}
Cw_down  down   vss {cwire}
Cw_down2 down2  vss {cwire}
Cw_y     y      vss {cwire}
Cw_ytail ytail  vss {cwire}
Cw_qtail qtail  vss {cwire}
.ends

* f = qb2 (qb1 + parkb), the toggle flop of the top cell
.subckt divider_flop_park ck qb1 qb2 parkb qb rstb vdd vss
Np2     up     qb2    vdd    vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: the top cell runs at clk/8 or slower
Np1     up1    qb1    vdd    vdd  pmos_rvt nfin=2 l=20n  $ as Np2
Nppark  up     parkb  up1    vdd  pmos_rvt nfin=2 l=20n  $ as Np2, in series
Npck    x      ck     up     vdd  pmos_rvt nfin=2 l=20n  $ as Np2, in series
Nn2     x      qb2    down   vss  nmos_rvt nfin=2 l=20n  $ as Np2
Nn1     down   qb1    vss    vss  nmos_rvt nfin=2 l=20n  $ as Np2
Nnpark  down   parkb  vss    vss  nmos_rvt nfin=2 l=20n  $ as Np2
Npy     y      ck     vdd    vdd  pmos_rvt nfin=2 l=20n  $ as Np2
Nny     y      x      ytail  vss  nmos_rvt nfin=2 l=20n  $ as Np2
Nnyck   ytail  ck     vss    vss  nmos_rvt nfin=2 l=20n  $ as Nny, in series
Npq     qb     y      vdd    vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: qb drives a 4-fin inverter and 4 fins of stage 1
Nnq     qb     y      qtail  vss  nmos_rvt nfin=2 l=20n  $ as Npq
Nnqck   qtail  ck     vss    vss  nmos_rvt nfin=2 l=20n  $ as Nnq, in series
Nprst   qb     rstb   vdd    vdd  pmos_rvt nfin=1 l=20n  $ 1 fin: only holds qb high while ck is low
Cw_up    up     vss {cwire}
Cw_up1   up1    vss {cwire}
Cw_x     x      vss {cwire}
Cw_down  down   vss {cwire}
Cw_y     y      vss {cwire}
Cw_ytail ytail  vss {cwire}
Cw_qtail qtail  vss {cwire}
.ends

* ---------------------------------------------------------------- 2/3 cells
* States (q1 q2) run 00, 10, 00 when dividing by 2 and 00, 10, 01, 00 when
* dividing by 3. The edge that leaves 10 while mod_in is high raises mod_out
* for one ck period and takes p. With p high the cell stops one extra ck
* period in 01. q1 is the clock of the next cell.
.subckt divider_cell ck p mod_in q1 mod_out rstb vdd vss
Xtoggle  ck  qb1  qb2     qb1     rstb vdd vss divider_flop_and2
Xswallow ck  q1   mod_in  p   qb2 rstb vdd vss divider_flop_and3
Xmod     ck  q1   mod_in  qbm     rstb vdd vss divider_flop_and2
Npq1    q1      qb1   vdd  vdd  pmos_rvt nfin=4 l=20n  $ 4 fins: fanout near 5 on the next cell's 33 fins, about 11 ps at tt (kit tables, section 3.1)
Nnq1    q1      qb1   vss  vss  nmos_rvt nfin=3 l=20n  $ 3 fins: 4:3 gives equal edges (kit tables, section 3.2)
Npmod   mod_out qbm   vdd  vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: mod_in below is 9 fins, settled within one ck period at 8 GHz
Nnmod   mod_out qbm   vss  vss  nmos_rvt nfin=2 l=20n  $ as Npmod
Cw_qb1 qb1 vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_qbm qbm vss {cwire}
.ends

* Top cell. With mod_in tied high its own mod_out marks each output period.
* While mod4 is low it parks in state 10 with mod_out high, so cell 2 runs as
* the top of a three-cell chain. Parking is taken on the same edge as p, which
* keeps the range switch clean when mod4 changes every period. An OR of mod4b
* into cell 2's mod_in, as usually drawn, miscounts at the switch.
.subckt divider_top_cell ck p mod4 mod4b mod_out rstb vdd vss
Xtoggle  ck  qb1  qb2   mod4b    qb1 rstb vdd vss divider_flop_park
Xswallow ck  q1   p     mod4     qb2 rstb vdd vss divider_flop_and3
Xmod     ck  q1   qbm            rstb vdd vss divider_flop
Npq1    q1      qb1   vdd  vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: only 9 fins of local gate on q1
Nnq1    q1      qb1   vss  vss  nmos_rvt nfin=2 l=20n  $ as Npq1
Npmod   mod_out qbm   vdd  vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: mod_in below is 9 fins, settled within one ck period at 8 GHz
Nnmod   mod_out qbm   vss  vss  nmos_rvt nfin=2 l=20n  $ as Npmod
Cw_q1  q1  vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_qbm qbm vss {cwire}
.ends

* ---------------------------------------------------------------- divider
* Ratio = mod (8 to 31). Each cell takes its bit on the clk rising edge that
* raises its mod_out, all within the output period before the one that the
* word sets: mod0 on the edge that raises fb, mod1 one clk period earlier,
* mod2 three, and mod3 with mod4 seven (the top cell's clock edge, parked or
* not), whatever the word. A word presented after an fb rising edge therefore
* sets the period that starts at the next fb rising edge. It must be settled
* by (N - 7) clk periods after that fb edge, N being the ratio then running
* (at tt and 4.4 GHz the limit lies within 30 ps of that time). The word may
* change as soon as fb has risen, because q1 of cell 0 has fallen by then.
.subckt divider clk mod4 mod3 mod2 mod1 mod0 rstb fb vdd vss

* clock gate
Npclk   clkb    clk   vdd    vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: the oscillator tap sees 5 fins, 0.27 fF (kit tables, section 3.1)
Nprst   clkb    rstb  vdd    vdd  pmos_rvt nfin=2 l=20n  $ as Npclk
Nnclk   clkb    clk   gate   vss  nmos_rvt nfin=3 l=20n  $ 3 fins: the series pair matches the 2-fin pull-up
Nnrst   gate    rstb  vss    vss  nmos_rvt nfin=3 l=20n  $ as Nnclk, in series
Npck    ck0     clkb  vdd    vdd  pmos_rvt nfin=4 l=20n  $ 4 fins: fanout near 5 on cell 0's 33 fins, about 11 ps at tt (kit tables, section 3.1)
Nnck    ck0     clkb  vss    vss  nmos_rvt nfin=3 l=20n  $ 3 fins: 4:3 gives equal edges (kit tables, section 3.2)

* 2/3 chain
Xcell0  ck0  mod0  mod_out1  ck1  mod_out0  rstb vdd vss divider_cell
Xcell1  ck1  mod1  mod_out2  ck2  mod_out1  rstb vdd vss divider_cell
Xcell2  ck2  mod2  mod_out3  ck3  mod_out2  rstb vdd vss divider_cell
Xcell3  ck3  mod3  mod4 mod4b mod_out3      rstb vdd vss divider_top_cell
Npmod4  mod4b   mod4  vdd    vdd  pmos_rvt nfin=1 l=20n  $ 1 fin: two 2-fin gates of the top cell at clk/8
Nnmod4  mod4b   mod4  vss    vss  nmos_rvt nfin=1 l=20n  $ as Npmod4

* output
Npbuf   fbb     mod_out0 vdd vdd  pmos_rvt nfin=2 l=20n  $ 2 fins: keeps the load on mod_out0 small
Nnbuf   fbb     mod_out0 vss vss  nmos_rvt nfin=2 l=20n  $ as Npbuf
Npfb    fb      fbb   vdd    vdd  pmos_rvt nfin=4 l=20n  $ 4 fins: the detector's 8-fin input and a logic clock pin, near fanout 4 (kit tables, section 3.1)
Nnfb    fb      fbb   vss    vss  nmos_rvt nfin=4 l=20n  $ as Npfb

Cw_clkb     clkb     vss {cwire}
Cw_gate     gate     vss {cwire}
Cw_ck0      ck0      vss {cwire}
Cw_ck1      ck1      vss {cwire}
Cw_ck2      ck2      vss {cwire}
Cw_ck3      ck3      vss {cwire}
Cw_mod_out0 mod_out0 vss {cwire}
Cw_mod_out1 mod_out1 vss {cwire}
Cw_mod_out2 mod_out2 vss {cwire}
Cw_mod_out3 mod_out3 vss {cwire}
Cw_mod4b    mod4b    vss {cwire}
Cw_fbb      fbb      vss {cwire}
.ends
