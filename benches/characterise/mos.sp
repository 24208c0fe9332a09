kit_mos: single-fin device curves for the kit tables
* ----------------------------------------------------------------------------
* mos.sp   per-fin currents, conductances and gate charge
* ----------------------------------------------------------------------------
* Every pmos sits with source and body at 0 and sees -vgs and -vds, so one
* sweep of vgs and one drain node serve both polarities. The gate sweeps run
* down from vdd because the operating point with every device off does not
* converge at ff_cold.

* ---------------------------------------------------------------- bias
vsup   vdd 0 {vdd}
vgs    g   0 dc {1.2*vdd} pwl(0 {1.2*vdd} 1.2n 0)
vds    ds  0 {vdd/2}
egp    gp  0 g  0 -1
edsp   dsp 0 ds 0 -1

* ---------------------------------------------------------------- nmos_rvt
vq_nrvt  g  gq_nrvt 0
vm_nrvt  ds d_nrvt  0
Nnrvt    d_nrvt gq_nrvt 0 0 nmos_rvt nfin=1 l=20n
vm2_nrvt ds d2_nrvt 0
Nnrvt2a  d2_nrvt g x2_nrvt 0 nmos_rvt nfin=1 l=20n
Nnrvt2b  x2_nrvt g 0 0 nmos_rvt nfin=1 l=20n
vm3_nrvt ds d3_nrvt 0
Nnrvt3a  d3_nrvt g x3a_nrvt 0 nmos_rvt nfin=1 l=20n
Nnrvt3b  x3a_nrvt g x3b_nrvt 0 nmos_rvt nfin=1 l=20n
Nnrvt3c  x3b_nrvt g 0 0 nmos_rvt nfin=1 l=20n

* ---------------------------------------------------------------- pmos_rvt
vq_prvt  gp gq_prvt 0
vm_prvt  dsp d_prvt 0
Nprvt    d_prvt gq_prvt 0 0 pmos_rvt nfin=1 l=20n
vm2_prvt dsp d2_prvt 0
Nprvt2a  d2_prvt gp x2_prvt 0 pmos_rvt nfin=1 l=20n
Nprvt2b  x2_prvt gp 0 0 pmos_rvt nfin=1 l=20n
vm3_prvt dsp d3_prvt 0
Nprvt3a  d3_prvt gp x3a_prvt 0 pmos_rvt nfin=1 l=20n
Nprvt3b  x3a_prvt gp x3b_prvt 0 pmos_rvt nfin=1 l=20n
Nprvt3c  x3b_prvt gp 0 0 pmos_rvt nfin=1 l=20n

* ---------------------------------------------------------------- nmos_lvt
vq_nlvt  g  gq_nlvt 0
vm_nlvt  ds d_nlvt  0
Nnlvt    d_nlvt gq_nlvt 0 0 nmos_lvt nfin=1 l=20n
vm2_nlvt ds d2_nlvt 0
Nnlvt2a  d2_nlvt g x2_nlvt 0 nmos_lvt nfin=1 l=20n
Nnlvt2b  x2_nlvt g 0 0 nmos_lvt nfin=1 l=20n
vm3_nlvt ds d3_nlvt 0
Nnlvt3a  d3_nlvt g x3a_nlvt 0 nmos_lvt nfin=1 l=20n
Nnlvt3b  x3a_nlvt g x3b_nlvt 0 nmos_lvt nfin=1 l=20n
Nnlvt3c  x3b_nlvt g 0 0 nmos_lvt nfin=1 l=20n

* ---------------------------------------------------------------- pmos_lvt
vq_plvt  gp gq_plvt 0
vm_plvt  dsp d_plvt 0
Nplvt    d_plvt gq_plvt 0 0 pmos_lvt nfin=1 l=20n
vm2_plvt dsp d2_plvt 0
Nplvt2a  d2_plvt gp x2_plvt 0 pmos_lvt nfin=1 l=20n
Nplvt2b  x2_plvt gp 0 0 pmos_lvt nfin=1 l=20n
vm3_plvt dsp d3_plvt 0
Nplvt3a  d3_plvt gp x3a_plvt 0 pmos_lvt nfin=1 l=20n
Nplvt3b  x3a_plvt gp x3b_plvt 0 pmos_lvt nfin=1 l=20n
Nplvt3c  x3b_plvt gp 0 0 pmos_lvt nfin=1 l=20n

* ---------------------------------------------------------------- nmos_slvt
vq_nslvt  g  gq_nslvt 0
vm_nslvt  ds d_nslvt  0
Nnslvt    d_nslvt gq_nslvt 0 0 nmos_slvt nfin=1 l=20n
vm2_nslvt ds d2_nslvt 0
Nnslvt2a  d2_nslvt g x2_nslvt 0 nmos_slvt nfin=1 l=20n
Nnslvt2b  x2_nslvt g 0 0 nmos_slvt nfin=1 l=20n
vm3_nslvt ds d3_nslvt 0
Nnslvt3a  d3_nslvt g x3a_nslvt 0 nmos_slvt nfin=1 l=20n
Nnslvt3b  x3a_nslvt g x3b_nslvt 0 nmos_slvt nfin=1 l=20n
Nnslvt3c  x3b_nslvt g 0 0 nmos_slvt nfin=1 l=20n

* ---------------------------------------------------------------- pmos_slvt
vq_pslvt  gp gq_pslvt 0
vm_pslvt  dsp d_pslvt 0
Npslvt    d_pslvt gq_pslvt 0 0 pmos_slvt nfin=1 l=20n
vm2_pslvt dsp d2_pslvt 0
Npslvt2a  d2_pslvt gp x2_pslvt 0 pmos_slvt nfin=1 l=20n
Npslvt2b  x2_pslvt gp 0 0 pmos_slvt nfin=1 l=20n
vm3_pslvt dsp d3_pslvt 0
Npslvt3a  d3_pslvt gp x3a_pslvt 0 pmos_slvt nfin=1 l=20n
Npslvt3b  x3a_pslvt gp x3b_pslvt 0 pmos_slvt nfin=1 l=20n
Npslvt3c  x3b_pslvt gp 0 0 pmos_slvt nfin=1 l=20n

* ---------------------------------------------------------------- fin scaling
vm_nf2  ds  d_nf2 0
Nnf2    d_nf2 g 0 0 nmos_rvt nfin=2 l=20n
vm_nf4  ds  d_nf4 0
Nnf4    d_nf4 g 0 0 nmos_rvt nfin=4 l=20n
vm_nf8  ds  d_nf8 0
Nnf8    d_nf8 g 0 0 nmos_rvt nfin=8 l=20n
vm_pf2  dsp d_pf2 0
Npf2    d_pf2 gp 0 0 pmos_rvt nfin=2 l=20n
vm_pf4  dsp d_pf4 0
Npf4    d_pf4 gp 0 0 pmos_rvt nfin=4 l=20n
vm_pf8  dsp d_pf8 0
Npf8    d_pf8 gp 0 0 pmos_rvt nfin=8 l=20n

.options method=trap

.control
* supply from the corner header
op
let vmax = v(vdd)
let vmid = v(vdd)/2
let vlow = v(vdd)/2 - 10m
let vhigh = v(vdd)/2 + 10m
set vmax = "$&vmax"
set vmid = "$&vmid"
set vlow = "$&vlow"
set vhigh = "$&vhigh"

* drain at vdd/2, then 10 mV either side for gds, then triode
alter vds dc = $vmid
dc vgs $vmax 0 -5m
set sat = $curplot
alter vds dc = $vlow
dc vgs $vmax 0 -5m
set low = $curplot
alter vds dc = $vhigh
dc vgs $vmax 0 -5m
set high = $curplot
alter vds dc = 0.1
dc vgs $vmax 0 -5m
set lin = $curplot

* raw drain currents, positive into the drain of either polarity
foreach run $sat $low $high $lin
  setplot $run
  let id_nmos_rvt   =  vm_nrvt#branch
  let id2_nmos_rvt  =  vm2_nrvt#branch
  let id3_nmos_rvt  =  vm3_nrvt#branch
  let id_pmos_rvt   = -vm_prvt#branch
  let id2_pmos_rvt  = -vm2_prvt#branch
  let id3_pmos_rvt  = -vm3_prvt#branch
  let id_nmos_lvt   =  vm_nlvt#branch
  let id2_nmos_lvt  =  vm2_nlvt#branch
  let id3_nmos_lvt  =  vm3_nlvt#branch
  let id_pmos_lvt   = -vm_plvt#branch
  let id2_pmos_lvt  = -vm2_plvt#branch
  let id3_pmos_lvt  = -vm3_plvt#branch
  let id_nmos_slvt  =  vm_nslvt#branch
  let id2_nmos_slvt =  vm2_nslvt#branch
  let id3_nmos_slvt =  vm3_nslvt#branch
  let id_pmos_slvt  = -vm_pslvt#branch
  let id2_pmos_slvt = -vm2_pslvt#branch
  let id3_pmos_slvt = -vm3_pslvt#branch
  let id_nf2        =  vm_nf2#branch
  let id_nf4        =  vm_nf4#branch
  let id_nf8        =  vm_nf8#branch
  let id_pf2        = -vm_pf2#branch
  let id_pf4        = -vm_pf4#branch
  let id_pf8        = -vm_pf8#branch
end

* raw files read by the table generator
set names = ( id_nmos_rvt id2_nmos_rvt id3_nmos_rvt id_pmos_rvt id2_pmos_rvt id3_pmos_rvt )
set names = ( $names id_nmos_lvt id2_nmos_lvt id3_nmos_lvt id_pmos_lvt id2_pmos_lvt id3_pmos_lvt )
set names = ( $names id_nmos_slvt id2_nmos_slvt id3_nmos_slvt id_pmos_slvt id2_pmos_slvt id3_pmos_slvt )
set names = ( $names id_nf2 id_nf4 id_nf8 id_pf2 id_pf4 id_pf8 )
set wr_singlescale
set wr_vecnames
setplot $sat
wrdata mos_sat.dat $names
setplot $low
wrdata mos_low.dat $names
setplot $high
wrdata mos_high.dat $names
setplot $lin
wrdata mos_lin.dat $names

* derived curves for plotting, one file a flavour. Near vgs = 0 at ff_cold
* both drain voltages give the same leakage, so gds is floored at 1 fS.
setplot $sat
foreach flavour nmos_rvt pmos_rvt nmos_lvt pmos_lvt nmos_slvt pmos_slvt
  let id = id_$flavour
  let gm = deriv(id)
  let gm_id = gm/id
  let gds = ({$high}.id_$flavour - {$low}.id_$flavour)/20m
  let gain = gm/(abs(gds) + 1f)
  wrdata {$flavour}.dat id gm gm_id gds gain
end

* constant-current threshold, 1 uA a fin at vdd/2
foreach flavour nmos_rvt pmos_rvt nmos_lvt pmos_lvt nmos_slvt pmos_slvt
  meas dc vt_$flavour find v-sweep when id_$flavour=1u
  let vt_mv_$flavour = 1000*vt_$flavour
  print vt_mv_$flavour
end

* gate charge on a slow falling ramp at vdd/2
alter vds dc = $vmid
tran 1p 1.2n 0 1p
let ig_nmos_rvt  = i(vq_nrvt)
let ig_pmos_rvt  = -i(vq_prvt)
let ig_nmos_lvt  = i(vq_nlvt)
let ig_pmos_lvt  = -i(vq_plvt)
let ig_nmos_slvt = i(vq_nslvt)
let ig_pmos_slvt = -i(vq_pslvt)
let vg = v(g)
wrdata mos_gate.dat vg ig_nmos_rvt ig_pmos_rvt ig_nmos_lvt ig_pmos_lvt ig_nmos_slvt ig_pmos_slvt
foreach flavour nmos_rvt pmos_rvt nmos_lvt pmos_lvt nmos_slvt pmos_slvt
  let cgg_$flavour = ig_$flavour/deriv(vg)
end
wrdata mos_cgg.dat cgg_nmos_rvt cgg_pmos_rvt cgg_nmos_lvt cgg_pmos_lvt cgg_nmos_slvt cgg_pmos_slvt

echo beatbench_end
.endc
.end
