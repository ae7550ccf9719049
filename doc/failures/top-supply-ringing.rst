Supply ringing at the word clock rate
=====================================

The first top level had 43 pF of undamped MIM decoupling on DVDD. With the
0.5 nH feed it rings near 1.1 GHz, at the word clock rate, and in the
sub-DAC bench the cell currents moved by 0.75 LSB after each edge. Every
decoupling square on DVDD and AVDD now sits behind 24 ohm of rppd. Sixteen
branches on DVDD give 86 pF behind 1.5 ohm, which holds the feed's Q near 1.
