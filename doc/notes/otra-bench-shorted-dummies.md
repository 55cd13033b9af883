# OTRA testbench stopped by the core's end dummies

Once the core was simulated from its layout, the otra testbench failed at typical and at one more corner with "Timestep too small" about 0.1 ps into its transient. The AC runs before it were unaffected, and the schematic core passed.

The drawn core has four end dummies whose source, drain, gate and body are all on VCM. In the otra testbench that pin sat directly on the quiet reference, an ideal controlled source, and removing the four dummies from the extracted netlist made the transient run. ngspice could not take its first step with the shorted devices on an ideal source node.

We feed the core's body pin through 10 ohm from the reference, which stands for the p-well's tap resistance. The figures at typical are unchanged (rin_ohm 170.7 ohm, iq_ua 237.9 uA, vg_err_mv 0.60 mV, as with the dummies removed). In the macro the body pin is driven by the bias block's VCM follower, and no macro testbench showed the fault.
