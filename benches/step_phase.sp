kombuf step_phase: one 100 mV step about 0.6 V from the operating point
* ---------------------------------------------------------------
* step_phase.sp  One step edge at a chosen dither phase
* ---------------------------------------------------------------
.include $ROOT/spice/kombuf.spice

* ---------------------------------------------------------------
* Stimulus and load
* ---------------------------------------------------------------
* The run starts at the operating point with the source at its first
* level, and the dither it starts from is the same in every run, so
* the edge time alone sets the phase that the edge meets. The bench
* writes edge, size, stop and keep for each run.
.param first = 0.55 size = 0.1 edge = 30e-6 stop = 70e-6 keep = 20e-6

vdd   vdd 0   {vdd}
vsrc  src 0   pwl(0 {first} {edge} {first} {edge + 1e-6} {first + size})
rsrc  src in  100k
xdut  in  out vdd 0 kombuf
cload out 0   50p

.save v(out) v(src) v(xdut.DP) v(xdut.DN)
.tran 10n {stop} {keep}

.control
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) v(src) v(xdut.DP) v(xdut.DN)
.endc

.end
