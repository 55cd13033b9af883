# OTRA layout: first DRC run

The first run of layout/otra.tcl gave 22 errors in Magic's full rules, in three rules:

- capm.11 (MIM to unrelated met3 under 1.34 um). The via stacks that bring the capacitor plates up to the track band sat 0.6 um above the MIM bodies, and the stacks of the other nets came as close.
- met3.6 (met3 minimum area, 0.24 um²). A via2 stacked under a via3 leaves a met3 piece of about 0.14 um².
- diff/tap.10 (n-well overlap of n-tap under 0.18 um). The VDD n-well ended 0.3 um below the centre of the last n-tap strip, which does not cover its n+ implant by 0.18 um.

The capacitors now hang 2.0 um below the band, every stack gets a 0.7 x 0.4 um met3 pad, and the n-well ends 0.45 um below the last tap strip. Magic and KLayout then found no violation.
