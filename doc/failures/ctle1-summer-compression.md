# ctle1: summer driven into compression

Every CTLE code pair kept the cascade's DC gain at -2.3 dB, so a run of ones reached about 300 mV at the summer input, and the budget's search, which had no limit on level and no noise term, chose codes 5 and 7 with h0 at 312 mV and a largest PRBS7 level of 346 mV. The DC sweep of the summer (`make summer-range`) puts its 10% compression level at 252 mV at tt, 282 mV at slow and 222 mV at fast, and at h0 its output was 0.72 of linear at fast. The transistor eye would then sit well below a linear model of the same codes.

We raised ctle1's degeneration from 2 x 100 to 2 x 180 ohm, which puts its DC gain at -5.6 dB and the cascade's at -6.4 dB. The search now rejects pairs whose PRBS7 level leaves the summer's linear range or whose residual is over 20%, and scores each pair with its noise at 1e-12. `make frontend-levels` shows the chosen codes at 0.84, 0.77 and 0.97 of the 10% level at tt, slow and fast.
