aborted transient: a runaway diode-like current after 5 ns
*-------------------------------------------------------------------------------
* aborted_transient.sp             Transient that gives up with a short step
*-------------------------------------------------------------------------------
* The current grows as exp(40 V) once ctl rises, and delmin forbids the steps
* it would need, so tran stops near 5 ns with "Timestep too small".
vctl  ctl  0   pulse(0 1 5n 10p 10p 100n 200n)
bpull 0    n1  i = 1e-12*exp(v(ctl)*40)*exp(v(n1)*40)
c1    n1   0   1p
r1    n1   0   1meg
.options delmin=1e-11
.end
