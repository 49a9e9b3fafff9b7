# ctle_ac: bandwidth check that could not fail

The CTLE table measured bandwidth as the first frequency above the peak where the gain fell 3 dB under its DC value. A peaked stage with 8 to 16 dB over DC never gets there inside a 40 GHz sweep, so every one of the 64 pairs read infinite and the check passed whatever the circuit did. The bandwidth is now taken 3 dB under the peak, the sweep runs to 100 GHz, and a response that does not drop inside the sweep raises an error. `make ctle-ac` gives 28.0 to 46.4 GHz at tt and 22.8 GHz at the slow corner's highest codes.
