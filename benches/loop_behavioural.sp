behavioural loop, a design aid for the loop parameters
.param fref=500e6 kv=300e6 icp=300e-6 vmid=1.65 voff=0.12
.param f0={32*fref - kv*voff}
.options method=trap
vref ref 0 pulse(0 1.2 {0.5/fref-100p} 20p 20p {0.5/fref-20p} {1/fref})
* oscillator phase in radians on a 1 F integrator
gph 0 ph value={2*3.141592653589793*(f0+kv*(v(vtune)-vmid))}
cph ph 0 1
* divide by 32, fb edge at 0 phase
bfb fb 0 v=0.6-0.6*tanh(50*sin(v(ph)/32))
aad [ref fb] [refd fbd] adc1
.model adc1 adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
apu hi pu
.model pu d_pullup
apd lo pd
.model pd d_pulldown
a1 hi refd lo rst up upb ff
a2 hi fbd lo rst dn dnb ff
.model ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
a3 [up dn] rst0 and1
.model and1 d_and(rise_delay=10p fall_delay=10p)
a4 rst0 rst dl
.model dl d_buffer(rise_delay=100p fall_delay=10p)
a5 [up dn] [upa dna] da
.model da dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
bcp 0 vtune i={icp*(v(upa)-v(dna))}
r1 vtune z 9k
c1 z 0 17.7p
c2 vtune 0 1.1p
.ic v(vtune)={vmid+voff+0.02} v(z)={vmid+voff+0.02} v(ph)=0
.tran 1p 600n 0 1p uic
.control
run
wrdata build/run/loop_behavioural/loop.dat v(ref) v(fb) v(vtune)
.endc
.end
