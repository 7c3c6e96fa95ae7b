* specring benches: time points every 1 us for 80 us after en rises at 0.1 ms,
* through the bias block's start-up. Bench-only (a source on its own node): with
* steps of 5-20 us, Newton stalled there in some corners and mismatch samples
* ("timestep too small" on ibias, 0.13 ms); with steps of 1 us it runs. tsu: the
* start (a run that starts active moves it past its end).
.param tsu=0.1m
vstartup nstartup 0 pulse(0 1 {tsu} 0.5u 0.5u 0 1u 80)
rstartup nstartup 0 1meg
