* behavioural loop: polarity and dynamics before transistors
* Every block is behavioural here (bench only): a tri-state detector of two flops and a
* delayed AND, twin ideal pumps, the twin filters tied by r_tie, and a phase integrator for
* the oscillator and divider. The reference leads the first divider edge by terr.
.param vdd=0.7 icp=50u n=16 f0=4e9 ka=1.15e9 kb=1.15e9 v0=0.35
.param r1=5.7k c1=25p c2=0.85p rtie=10k
.param tref=4n terr=100p
.option reltol=1e-4

* reference
Vref ref 0 pulse(0 {vdd} {tref/4-terr} 20p 20p {tref/2} {tref})

* oscillator and divider: divided phase from the control deviations
Bphase 0 xph i={(ka*(v(va)-v0)+kb*(v(vb)-v0))/n}
Cphase xph 0 1
Rphase xph 0 1e12
Bdiv div 0 v={vdd/2*(1+tanh(20*sin(2*pi*(f0/n*time+v(xph)-0.25))))}

* detector: flops reset through a 40 ps AND
Aadc [ref div] [refd divd] adcm
.model adcm adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
Aone one pullup
.model pullup d_pullup(load=0)
Azero zero pulldown
.model pulldown d_pulldown(load=0)
Aup one refd zero rst up upb ffm
Adn one divd zero rst dn dnb ffm
.model ffm d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
Aand [up dn] rst andm
.model andm d_and(rise_delay=40p fall_delay=1p)
Adac [up dn] [upa dna] dacm
.model dacm dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)

* twin pumps and filters
Bpump_a 0 va i={icp}*(v(upa)-v(dna))
Bpump_b 0 vb i={icp}*(v(upa)-v(dna))
R1a va c1a {r1}
C1a c1a 0 {c1}
C2a va 0 {c2}
R1b vb c1b {r1}
C1b c1b 0 {c1}
C2b vb 0 {c2}
Rtie c1a c1b {rtie}

.ic v(va)={v0} v(vb)={v0} v(c1a)={v0} v(c1b)={v0} v(xph)=0
.tran 2p 600n 0 10p uic
.control
run
meas tran tref_last when v(ref)=0.35 rise=150
meas tran tdiv_last when v(div)=0.35 rise=150
let error_ps = (tdiv_last - tref_last)*1e12
print error_ps
.endc
.end
