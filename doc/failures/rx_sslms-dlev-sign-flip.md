# rx_sslms: dLev locked onto the negative level

A start request during OFFSET_CAL retrained the lane into FROZEN with status 8
(dLev out of range) instead of MISSION. The code trace of that run (`python3
bench/logic.py`, case `start_1`, then the same model run with `+trace=FILE`) showed
dLev falling from its start code 0 to -33 within the first microsecond of
DFE_ADAPT and staying there.

DFE_ADAPT loads dLev with its start code 0 while the error samples still in the
gearbox and the loop pipeline were taken at the CTLE search's threshold (about
250 mV). Those stale samples voted down, dLev went to -1, and the data filter then
took the zeros (a negative threshold takes samples whose decision is negative).
On the zeros the loop converges on the mirror level, -h0, which is a stable
solution of sign-sign LMS. Whether it happened depended on the noise and the
pipeline contents, so the first runs passed by luck.

Fix: dLev never steps below code 0 (its range in the plan is 0 to 350 mV), and
DFE_ADAPT waits the settling time of 8 clk125 cycles after the load before the
loops adapt. The bench case `start_1` and the seeds of the R7 case pass since.
