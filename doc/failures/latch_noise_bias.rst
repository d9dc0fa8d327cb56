Sense-latch noise at a free metastable point
============================================

The first noise run of the model bench biased the sense latch with SAE high, both data lines
at VDD and the operating point left to find the balanced state of the regenerative pair. The
gain from DL to the pair was 0.0044 at 1 MHz at tt_027C_1v80, so the input-referred noise read
26 uV/sqrt(Hz) and the noise band had no 3 dB point.

Cause. With SAE held high the operating point is the end of the decision, where XA and XB have
fallen to near 0 V and the input pair sits in its linear region with almost no gain. The strong
positive feedback of the balanced pair also divides the differential gain by the loop gain.

Fix. The noise run holds the regenerative pair at the level where a free copy of the latch
balances, and holds XA and XB at VDD/2 through 1 H, which fixes their operating point as in
mid-integration and leaves them free above a few hertz. The input pair then integrates onto XA
and XB with a gain of 6.4 and a band of 5.6 GHz at tt_027C_1v80, and the input noise comes to
0.74 mV rms over that band. The figure is an estimate, since ngspice has no periodic noise
analysis.
