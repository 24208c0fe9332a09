* ----------------------------------------------------------------------------
* phase_element.sp   behavioural oscillator and divider for the settling run
* ----------------------------------------------------------------------------
* The deck must define the co-simulation card with the same word and run in
* the folder that holds mash_cosim.vvp. element.py in beatbench writes both.
* .model phase_element_mash d_cosim simulation="ivlng" delay=1p
* + sim_args=["mash_cosim.vvp" "+n_int=16" "+fraction=0" "+latency=1" "+ref_period=4000"]

.subckt phase_element pfine nfine fb vdd vss
+ fref=250e6 n_int=16 fraction=0
+ v0=0.325 fit0=4e9 fit1=840e6 fit2=0 fit3=0
+ tdiv=60p trise=20p rout=1.5k
+ cpfine=2f cnfine=2f

.param n0 = {n_int + fraction/16777216}

* ---------------------------------------------------------------- fine ring gates
Cpfine pfine vdd {cpfine}
Cnfine nfine vss {cnfine}

* ---------------------------------------------------------------- cycles beyond N0 fref
* The capacitor holds the oscillator cycles gained over N0 fref, 1 V a cycle,
* integrated by the trapezoidal rule. Its source is off in the operating
* point, where the capacitor is open, and the resistor only gives the node a
* DC path. The powers are written as products because ngspice takes x^y of a
* negative x as |x|^y.
Bexcess vss excess I = (time > 0)*1e-9*({fit0 - n0*fref}
+ + (v(nfine,vss)-{v0})*({fit1} + (v(nfine,vss)-{v0})*({fit2} + {fit3}*(v(nfine,vss)-{v0}))))
Cexcess excess vss 1n
Rexcess excess vss 1e12

* ---------------------------------------------------------------- E from the MASH
Aedge [wave] [edge] phase_element_edge
Amash [edge] [live e15 e14 e13 e12 e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0 m4 m3 m2 m1 m0]
+ phase_element_mash
Acount [e15 e14 e13 e12 e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] phase_element_count
Bcount count vss V = -8*v(c15) + 4*v(c14) + 2*v(c13) + v(c12)
+ + 0.5*v(c11) + 0.25*v(c10) + 0.125*v(c9) + 0.0625*v(c8)
+ + 0.03125*v(c7) + 0.015625*v(c6) + 0.0078125*v(c5) + 0.00390625*v(c4)
+ + 0.001953125*v(c3) + 0.0009765625*v(c2) + 0.00048828125*v(c1) + 0.000244140625*v(c0)
.model phase_element_edge adc_bridge in_low=0.99 in_high=0.99 rise_delay=1e-15 fall_delay=1e-15
.model phase_element_count dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
* mash_cosim.sv checks its timing against this 1 ns ramp.

* ---------------------------------------------------------------- theta
* theta = fref t + (excess - E)/N0 counts fb periods. d_dt gives the mean
* slope of (excess - E) over each time step (GHz), so the step-end rectangle
* rule of the square oscillator sums to theta exactly at every time point,
* wherever the bridge ramps fall. square sets a breakpoint on every edge it
* predicts, so the step can grow between edges. Its wave rises where theta
* crosses a half, and the edge reaches the MASH 2 ps later.
Aslope %vd(excess count) slope phase_element_slope
Atheta slope wave phase_element_theta
.model phase_element_slope d_dt gain=1e-9 out_lower_limit=-1e3 out_upper_limit=1e3 limit_range=1e-9
.model phase_element_theta square cntl_array=[0 1] freq_array=[{fref} {fref+1e9/n0}]
+ out_low=0 out_high=1 duty_cycle=0.5 rise_time=1p fall_time=1p

* ---------------------------------------------------------------- fb
* fb stays low until the co-simulation has started and after any fault it
* reports, so a run without a working MASH cannot lock.
Adelay edge delayed phase_element_delay
Aout [delayed live] [ramp ready] phase_element_ramp
Bfb drive vss V = v(vdd,vss)*v(ramp)*v(ready)
Rfb drive fb {rout}
.model phase_element_delay d_buffer rise_delay={tdiv-2p-trise/2} fall_delay={tdiv-2p-trise/2}
.model phase_element_ramp dac_bridge out_low=0 out_high=1 t_rise={trise} t_fall={trise}

.ends phase_element
