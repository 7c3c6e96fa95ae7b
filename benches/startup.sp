* specring benches: time points every 0.5 us through the supply ramp (0-20 us)
* and every 1 us for 80 us after en rises at 0.1 ms, through the bias block's
* start-up. Bench-only (sources on their own nodes): with steps of 5-20 us,
* Newton stalled there in some corners and mismatch samples ("timestep too
* small" on ibias, at 7 us in the ramp and at 0.13 ms); with these steps it
* runs. tsu: the start-up train's start (a run that starts active moves it
* past its end).
.param tsu=0.1m
vramp nramp 0 pulse(0 1 0 0.25u 0.25u 0 0.5u 40)
rramp nramp 0 1meg
vstartup nstartup 0 pulse(0 1 {tsu} 0.5u 0.5u 0 1u 80)
rstartup nstartup 0 1meg
