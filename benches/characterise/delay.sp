kit_delay: inverter, transmission-gate and nand2 delays for the kit tables
* ----------------------------------------------------------------------------
* delay.sp   gate delays, slews, input charge and energy
* ----------------------------------------------------------------------------
* Every device under test sits in a chain: an ideal pulse, a shaping
* inverter, a driver of its own size, the device, and its load, each load
* carrying one more gate. A 0 V source in front of the device's input gives
* its gate charge, and its own supply gives its energy.

* ---------------------------------------------------------------- gates
.subckt inv_rvt in out vdd vss nn=1 np=1
Nn  out in vss vss nmos_rvt nfin={nn} l=20n
Np  out in vdd vdd pmos_rvt nfin={np} l=20n
.ends

.subckt inv_lvt in out vdd vss nn=1 np=1
Nn  out in vss vss nmos_lvt nfin={nn} l=20n
Np  out in vdd vdd pmos_lvt nfin={np} l=20n
.ends

.subckt inv_slvt in out vdd vss nn=1 np=1
Nn  out in vss vss nmos_slvt nfin={nn} l=20n
Np  out in vdd vdd pmos_slvt nfin={np} l=20n
.ends

* input a drives the nmos at the output, b the one at vss
.subckt nand2_rvt a b y vdd vss nn=1 np=1
Nna  y a x   vss nmos_rvt nfin={nn} l=20n
Nnb  x b vss vss nmos_rvt nfin={nn} l=20n
Npa  y a vdd vdd pmos_rvt nfin={np} l=20n
Npb  y b vdd vdd pmos_rvt nfin={np} l=20n
Cw_x x vss {cwire}
.ends

.subckt tg_rvt a y en enb vdd vss nn=1 np=1
Nn  y en  a vss nmos_rvt nfin={nn} l=20n
Np  y enb a vdd pmos_rvt nfin={np} l=20n
.ends

* ---------------------------------------------------------------- chains
.subckt fo1_rvt src din gin out vdd vdut vss nn=1 np=1
Xshape src a    vdd  vss inv_rvt nn={nn} np={np}
Xdrive a   din  vdd  vss inv_rvt nn={nn} np={np}
Xdut   gin out  vdut vss inv_rvt nn={nn} np={np}
Xload  out l1   vdd  vss inv_rvt nn={nn} np={np}
Xend   l1  e1   vdd  vss inv_rvt nn={nn} np={np}
Cw_a   a   vss {cwire}
Cw_din din vss {cwire}
Cw_out out vss {cwire}
Cw_l1  l1  vss {cwire}
Cw_e1  e1  vss {cwire}
.ends

.subckt fo4_rvt src din gin out vdd vdut vss nn=1 np=1
Xshape src a    vdd  vss inv_rvt nn={nn} np={np}
Xdrive a   din  vdd  vss inv_rvt nn={nn} np={np}
Xside1 din s1   vdd  vss inv_rvt nn={nn} np={np}
Xside2 din s2   vdd  vss inv_rvt nn={nn} np={np}
Xside3 din s3   vdd  vss inv_rvt nn={nn} np={np}
Xdut   gin out  vdut vss inv_rvt nn={nn} np={np}
Xload1 out l1   vdd  vss inv_rvt nn={nn} np={np}
Xload2 out l2   vdd  vss inv_rvt nn={nn} np={np}
Xload3 out l3   vdd  vss inv_rvt nn={nn} np={np}
Xload4 out l4   vdd  vss inv_rvt nn={nn} np={np}
Xend1  l1  e1   vdd  vss inv_rvt nn={nn} np={np}
Xend2  l2  e2   vdd  vss inv_rvt nn={nn} np={np}
Xend3  l3  e3   vdd  vss inv_rvt nn={nn} np={np}
Xend4  l4  e4   vdd  vss inv_rvt nn={nn} np={np}
Cw_a   a   vss {cwire}
Cw_din din vss {cwire}
Cw_s1  s1  vss {cwire}
Cw_s2  s2  vss {cwire}
Cw_s3  s3  vss {cwire}
Cw_out out vss {cwire}
Cw_l1  l1  vss {cwire}
Cw_l2  l2  vss {cwire}
Cw_l3  l3  vss {cwire}
Cw_l4  l4  vss {cwire}
Cw_e1  e1  vss {cwire}
Cw_e2  e2  vss {cwire}
Cw_e3  e3  vss {cwire}
Cw_e4  e4  vss {cwire}
.ends

.subckt fo4_lvt src din gin out vdd vdut vss nn=1 np=1
Xshape src a    vdd  vss inv_lvt nn={nn} np={np}
Xdrive a   din  vdd  vss inv_lvt nn={nn} np={np}
Xside1 din s1   vdd  vss inv_lvt nn={nn} np={np}
Xside2 din s2   vdd  vss inv_lvt nn={nn} np={np}
Xside3 din s3   vdd  vss inv_lvt nn={nn} np={np}
Xdut   gin out  vdut vss inv_lvt nn={nn} np={np}
Xload1 out l1   vdd  vss inv_lvt nn={nn} np={np}
Xload2 out l2   vdd  vss inv_lvt nn={nn} np={np}
Xload3 out l3   vdd  vss inv_lvt nn={nn} np={np}
Xload4 out l4   vdd  vss inv_lvt nn={nn} np={np}
Xend1  l1  e1   vdd  vss inv_lvt nn={nn} np={np}
Xend2  l2  e2   vdd  vss inv_lvt nn={nn} np={np}
Xend3  l3  e3   vdd  vss inv_lvt nn={nn} np={np}
Xend4  l4  e4   vdd  vss inv_lvt nn={nn} np={np}
Cw_a   a   vss {cwire}
Cw_din din vss {cwire}
Cw_s1  s1  vss {cwire}
Cw_s2  s2  vss {cwire}
Cw_s3  s3  vss {cwire}
Cw_out out vss {cwire}
Cw_l1  l1  vss {cwire}
Cw_l2  l2  vss {cwire}
Cw_l3  l3  vss {cwire}
Cw_l4  l4  vss {cwire}
Cw_e1  e1  vss {cwire}
Cw_e2  e2  vss {cwire}
Cw_e3  e3  vss {cwire}
Cw_e4  e4  vss {cwire}
.ends

.subckt fo4_slvt src din gin out vdd vdut vss nn=1 np=1
Xshape src a    vdd  vss inv_slvt nn={nn} np={np}
Xdrive a   din  vdd  vss inv_slvt nn={nn} np={np}
Xside1 din s1   vdd  vss inv_slvt nn={nn} np={np}
Xside2 din s2   vdd  vss inv_slvt nn={nn} np={np}
Xside3 din s3   vdd  vss inv_slvt nn={nn} np={np}
Xdut   gin out  vdut vss inv_slvt nn={nn} np={np}
Xload1 out l1   vdd  vss inv_slvt nn={nn} np={np}
Xload2 out l2   vdd  vss inv_slvt nn={nn} np={np}
Xload3 out l3   vdd  vss inv_slvt nn={nn} np={np}
Xload4 out l4   vdd  vss inv_slvt nn={nn} np={np}
Xend1  l1  e1   vdd  vss inv_slvt nn={nn} np={np}
Xend2  l2  e2   vdd  vss inv_slvt nn={nn} np={np}
Xend3  l3  e3   vdd  vss inv_slvt nn={nn} np={np}
Xend4  l4  e4   vdd  vss inv_slvt nn={nn} np={np}
Cw_a   a   vss {cwire}
Cw_din din vss {cwire}
Cw_s1  s1  vss {cwire}
Cw_s2  s2  vss {cwire}
Cw_s3  s3  vss {cwire}
Cw_out out vss {cwire}
Cw_l1  l1  vss {cwire}
Cw_l2  l2  vss {cwire}
Cw_l3  l3  vss {cwire}
Cw_l4  l4  vss {cwire}
Cw_e1  e1  vss {cwire}
Cw_e2  e2  vss {cwire}
Cw_e3  e3  vss {cwire}
Cw_e4  e4  vss {cwire}
.ends

* the switching input is a (nearest the output) or b (nearest vss)
.subckt nanda_rvt src din gin out vdd vdut vss nn=1 np=1
Xshape src a    vdd  vss inv_rvt nn={nn} np={np}
Xdrive a   din  vdd  vss inv_rvt nn={nn} np={np}
Xdut   gin vdd  out  vdut vss nand2_rvt nn={nn} np={np}
Xload  out vdd  l1   vdd  vss nand2_rvt nn={nn} np={np}
Xend   l1  e1   vdd  vss inv_rvt nn={nn} np={np}
Cw_a   a   vss {cwire}
Cw_din din vss {cwire}
Cw_out out vss {cwire}
Cw_l1  l1  vss {cwire}
Cw_e1  e1  vss {cwire}
.ends

.subckt nandb_rvt src din gin out vdd vdut vss nn=1 np=1
Xshape src a    vdd  vss inv_rvt nn={nn} np={np}
Xdrive a   din  vdd  vss inv_rvt nn={nn} np={np}
Xdut   vdd gin  out  vdut vss nand2_rvt nn={nn} np={np}
Xload  out vdd  l1   vdd  vss nand2_rvt nn={nn} np={np}
Xend   l1  e1   vdd  vss inv_rvt nn={nn} np={np}
Cw_a   a   vss {cwire}
Cw_din din vss {cwire}
Cw_out out vss {cwire}
Cw_l1  l1  vss {cwire}
Cw_e1  e1  vss {cwire}
.ends

* inverter then transmission gate, as in one oscillator stage
.subckt tgfo1_rvt src a tin tout vdd vss nn=1 np=1
Xshape src a    vdd  vss inv_rvt nn={nn} np={np}
Xdrive a   tin  vdd  vss inv_rvt nn={nn} np={np}
Xdut   tin tout vdd  vss vdd vss tg_rvt nn={nn} np={np}
Xload  tout l1  vdd  vss inv_rvt nn={nn} np={np}
Xend   l1  e1   vdd  vss inv_rvt nn={nn} np={np}
Cw_tin  tin  vss {cwire}
Cw_tout tout vss {cwire}
Cw_l1   l1   vss {cwire}
Cw_e1   e1   vss {cwire}
.ends

* ---------------------------------------------------------------- stimulus
vsup  vdd 0 {vdd}
vsrc  src 0 pulse(0 {vdd} 20p 10p 10p 190p 400p)

* ---------------------------------------------------------------- inverter, n = p
Xi1f1  src din_i1f1 gin_i1f1 out_i1f1 vdd vdd_i1f1 0 fo1_rvt nn=1 np=1
vm_i1f1  din_i1f1 gin_i1f1 0
vdd_i1f1 vdd_i1f1 0 {vdd}
Xi2f1  src din_i2f1 gin_i2f1 out_i2f1 vdd vdd_i2f1 0 fo1_rvt nn=2 np=2
vm_i2f1  din_i2f1 gin_i2f1 0
vdd_i2f1 vdd_i2f1 0 {vdd}
Xi4f1  src din_i4f1 gin_i4f1 out_i4f1 vdd vdd_i4f1 0 fo1_rvt nn=4 np=4
vm_i4f1  din_i4f1 gin_i4f1 0
vdd_i4f1 vdd_i4f1 0 {vdd}
Xi1f4  src din_i1f4 gin_i1f4 out_i1f4 vdd vdd_i1f4 0 fo4_rvt nn=1 np=1
vm_i1f4  din_i1f4 gin_i1f4 0
vdd_i1f4 vdd_i1f4 0 {vdd}
Xi2f4  src din_i2f4 gin_i2f4 out_i2f4 vdd vdd_i2f4 0 fo4_rvt nn=2 np=2
vm_i2f4  din_i2f4 gin_i2f4 0
vdd_i2f4 vdd_i2f4 0 {vdd}
Xi4f4  src din_i4f4 gin_i4f4 out_i4f4 vdd vdd_i4f4 0 fo4_rvt nn=4 np=4
vm_i4f4  din_i4f4 gin_i4f4 0
vdd_i4f4 vdd_i4f4 0 {vdd}

* ---------------------------------------------------------------- inverter, p:n sweep at n = 4
Xp2  src din_p2 gin_p2 out_p2 vdd vdd_p2 0 fo4_rvt nn=4 np=2
vm_p2  din_p2 gin_p2 0
vdd_p2 vdd_p2 0 {vdd}
Xp3  src din_p3 gin_p3 out_p3 vdd vdd_p3 0 fo4_rvt nn=4 np=3
vm_p3  din_p3 gin_p3 0
vdd_p3 vdd_p3 0 {vdd}
Xp5  src din_p5 gin_p5 out_p5 vdd vdd_p5 0 fo4_rvt nn=4 np=5
vm_p5  din_p5 gin_p5 0
vdd_p5 vdd_p5 0 {vdd}
Xp6  src din_p6 gin_p6 out_p6 vdd vdd_p6 0 fo4_rvt nn=4 np=6
vm_p6  din_p6 gin_p6 0
vdd_p6 vdd_p6 0 {vdd}
Xp7  src din_p7 gin_p7 out_p7 vdd vdd_p7 0 fo4_rvt nn=4 np=7
vm_p7  din_p7 gin_p7 0
vdd_p7 vdd_p7 0 {vdd}

* ---------------------------------------------------------------- inverter, other flavours
Xl2f4  src din_l2f4 gin_l2f4 out_l2f4 vdd vdd_l2f4 0 fo4_lvt nn=2 np=2
vm_l2f4  din_l2f4 gin_l2f4 0
vdd_l2f4 vdd_l2f4 0 {vdd}
Xs2f4  src din_s2f4 gin_s2f4 out_s2f4 vdd vdd_s2f4 0 fo4_slvt nn=2 np=2
vm_s2f4  din_s2f4 gin_s2f4 0
vdd_s2f4 vdd_s2f4 0 {vdd}

* ---------------------------------------------------------------- nand2
Xa1  src din_a1 gin_a1 out_a1 vdd vdd_a1 0 nanda_rvt nn=1 np=1
vm_a1  din_a1 gin_a1 0
vdd_a1 vdd_a1 0 {vdd}
Xa2  src din_a2 gin_a2 out_a2 vdd vdd_a2 0 nanda_rvt nn=2 np=2
vm_a2  din_a2 gin_a2 0
vdd_a2 vdd_a2 0 {vdd}
Xb1  src din_b1 gin_b1 out_b1 vdd vdd_b1 0 nandb_rvt nn=1 np=1
vm_b1  din_b1 gin_b1 0
vdd_b1 vdd_b1 0 {vdd}
Xb2  src din_b2 gin_b2 out_b2 vdd vdd_b2 0 nandb_rvt nn=2 np=2
vm_b2  din_b2 gin_b2 0
vdd_b2 vdd_b2 0 {vdd}

* ---------------------------------------------------------------- transmission gate
Xt1  src a_t1 tin_t1 tout_t1 vdd 0 tgfo1_rvt nn=1 np=1
Xt2  src a_t2 tin_t2 tout_t2 vdd 0 tgfo1_rvt nn=2 np=2

.options method=trap

.control
op
let level20 = 0.2*v(vdd)
let level50 = 0.5*v(vdd)
let level80 = 0.8*v(vdd)
let supply = v(vdd)
set v20 = "$&level20"
set v50 = "$&level50"
set v80 = "$&level80"
set vs = "$&supply"

* the second period, 420 to 820 ps, after the chain has settled
tran 0.25p 840p
set results = delay_results.txt
echo "* kit_delay results" > $results

* inverters and nand2: delay, slew, input charge, supply energy
foreach dut i1f1 i2f1 i4f1 i1f4 i2f4 i4f4 p2 p3 p5 p6 p7 l2f4 s2f4 a1 a2 b1 b2
  meas tran tphl_$dut trig v(gin_$dut) val=$v50 rise=2 targ v(out_$dut) val=$v50 fall=2
  meas tran tplh_$dut trig v(gin_$dut) val=$v50 fall=2 targ v(out_$dut) val=$v50 rise=2
  meas tran tf_$dut trig v(out_$dut) val=$v80 fall=2 targ v(out_$dut) val=$v20 fall=2
  meas tran tr_$dut trig v(out_$dut) val=$v20 rise=2 targ v(out_$dut) val=$v80 rise=2
  meas tran qr_$dut integ i(vm_$dut) from=420p to=620p
  meas tran qf_$dut integ i(vm_$dut) from=620p to=820p
  meas tran q_$dut integ i(vdd_$dut) from=420p to=820p
  let tphl_ps_$dut   = 1e12*tphl_$dut
  let tplh_ps_$dut   = 1e12*tplh_$dut
  let tf_ps_$dut     = 1e12*tf_$dut
  let tr_ps_$dut     = 1e12*tr_$dut
  let cin_ff_$dut    = 1e15*(qr_$dut - qf_$dut)/(2*$vs)
  let energy_fj_$dut = -1e15*q_$dut*$vs/2
  print tphl_ps_$dut tplh_ps_$dut tf_ps_$dut tr_ps_$dut cin_ff_$dut energy_fj_$dut >> $results
  print tphl_ps_$dut tplh_ps_$dut
end

* transmission gate alone and with its driving inverter
foreach dut t1 t2
  meas tran tplh_$dut trig v(tin_$dut) val=$v50 rise=2 targ v(tout_$dut) val=$v50 rise=2
  meas tran tphl_$dut trig v(tin_$dut) val=$v50 fall=2 targ v(tout_$dut) val=$v50 fall=2
  meas tran stage_tphl_$dut trig v(a_$dut) val=$v50 rise=2 targ v(tout_$dut) val=$v50 fall=2
  meas tran stage_tplh_$dut trig v(a_$dut) val=$v50 fall=2 targ v(tout_$dut) val=$v50 rise=2
  meas tran tf_$dut trig v(tout_$dut) val=$v80 fall=2 targ v(tout_$dut) val=$v20 fall=2
  meas tran tr_$dut trig v(tout_$dut) val=$v20 rise=2 targ v(tout_$dut) val=$v80 rise=2
  let tplh_ps_$dut       = 1e12*tplh_$dut
  let tphl_ps_$dut       = 1e12*tphl_$dut
  let stage_tphl_ps_$dut = 1e12*stage_tphl_$dut
  let stage_tplh_ps_$dut = 1e12*stage_tplh_$dut
  let tf_ps_$dut         = 1e12*tf_$dut
  let tr_ps_$dut         = 1e12*tr_$dut
  print tplh_ps_$dut tphl_ps_$dut stage_tphl_ps_$dut stage_tplh_ps_$dut tf_ps_$dut tr_ps_$dut >> $results
  print tplh_ps_$dut tphl_ps_$dut
end

echo beatbench_end
.endc
.end
