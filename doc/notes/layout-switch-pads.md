# Adder switch gate pads

The first adder failed DRC with met1 minimum area (met1.6) on the gate pads of the 0.15 um switches that are not wired, and on one wired pad. The kit's generator draws these pads 0.29 x 0.23 um (0.067 um²), under the 0.083 um² minimum.

The script lengthens every pad of the five switches by 0.08 um outwards.
