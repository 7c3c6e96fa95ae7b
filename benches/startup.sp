* specring benches: time points through the supply ramp (0-20 us) and for 80 us
* after en rises at 0.1 ms, through the bias block's start-up
* Bench-only (sources on their own nodes): a breakpoint every 0.5 us in the ramp
* and every 2 us in the start-up. With steps of 5-20 us Newton stalled there in
* some corners and mismatch samples ("timestep too small" on ibias, at 7 us in
* the ramp and at 0.13 ms); with these it runs (1 us in the ramp stopped mc
* sample 31 at 6.8 us). Denser trains (0.25 us in the ramp, 0.5 us after en)
* cost a third of an mc sample and moved no figure by more than 0.1 %. tsu and
* tsr: the trains' starts (a run that starts active at full supply moves both
* past its end).
.param tsu=0.1m tsr=0
vramp nramp 0 pulse(0 1 {tsr} 0.5u 0.5u 0 1u 20)
rramp nramp 0 1meg
vstartup nstartup 0 pulse(0 1 {tsu} 2u 2u 0 4u 20)
rstartup nstartup 0 1meg
