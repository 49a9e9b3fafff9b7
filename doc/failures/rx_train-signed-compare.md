# rx_train: background CTLE and watchdog compared signed codes as unsigned

In MISSION the background CTLE rule compared the signed h1 code with
`7'(CTLE_BAND)`, and the first signal watchdog compared dLev with `7'(DLEV_FLOOR)`.
Both constants were unsigned, so SystemVerilog compared unsigned. A tap code of -2
reads as 126 and passes "h1 above +24", so CTLE2 would climb every 4096 cycles
while h1 is negative, and a dLev of -1 never counts as low. Lint was clean.

It was found while looking into the failed model case `timeout_mission`
(`python3 bench/logic.py`, seed 1, transmitter idle once MISSION is reached),
where the link stayed in MISSION. The comparisons now use `$signed()` constants.
That alone did not fix the case, and the watchdog was replaced as well
(doc/failures/rx_train-idle-watchdog.md).
