# Return loss read short of the band edge

The first return_loss deck swept from 5 MHz to 10 GHz at 20 points a decade. ngspice spaces such a sweep to end exactly at its stop frequency, so there was no point at 5 GHz, and the worst point in the band was taken at 4.47 GHz. That read 16.2 dB at typical and 12.3 dB at slow, against 15.2 dB and 11.7 dB at 5 GHz.

Both AC decks now sweep 5 MHz to 50 GHz, four whole decades, so 5 GHz is a sweep point. The return-loss measurement refuses a sweep without a point at the band edge.
