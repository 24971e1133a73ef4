* ilona-spread loop with behavioural detector, pump, oscillator and divider

.param vdd=0.7 rscale=1 cscale=1 wire_ring=1 wire_div=1
.param fref=250e6 ratio=25 kvco=3.6e9 v0=0.35 late=20p
.param icp=40u

vdd vdd 0 {vdd}

* reference, 20 ps late
vref refsrc 0 pulse(0 {vdd} {late} 25p 25p {0.5/fref-25p} {1/fref})
rref refsrc ref_in 50

* detector
.model todig adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
.model toana dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.model flop d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p
.model both d_and rise_delay=40p fall_delay=5p
.model high d_pullup
abridge [ref_in div] [refd divd] todig
aone one high
aup one refd zero rst up upn flop
adn one divd zero rst dn dnn flop
azero zero low
.model low d_pulldown
aand [up dn] rst both
aout [up dn] [upa dna] toana

* pump
bcp 0 vcp i={icp*(v(upa)-v(dna))/vdd}

* filter
r1 vcp c1top {5.5k*rscale}
c1 c1top 0 {30p*cscale}
c2 vcp 0 {1p*cscale}
r3 vcp vctrl {4k*rscale}
c3 vctrl 0 {0.2p*cscale}

* oscillator and divider as divided phase in cycles
bphase 0 phase i={(ratio*fref + kvco*(v(vctrl)-v0))/ratio - fref}
cphase phase 0 1
bdiv div 0 v={vdd/2*(1+tanh(40*sin(2*pi*(fref*time + v(phase)))))}

.ic v(vcp)={v0} v(c1top)={v0} v(vctrl)={v0} v(phase)=0
.tran 5p 3u uic
.control
set num_threads=1
run
meas tran vend avg v(vctrl) from=2.9u to=3u
let err = 0
wrdata loop_behavioural.data v(ref_in) v(div) v(vctrl)
.endc
.end
