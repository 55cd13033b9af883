# Bias: electrode-off output falls at slow_hot

With the replica at W = 3 um, the system testbench at slow_hot gave 4 wrong FLAG samples, every one with the electrode off. The electrode-off DEMOD settled at VCM + 0.36 V there, against VCM + 0.56 V on the previous bias, and VTH is VCM + 0.35 V.

The electrode-off case works because v1 = 400 mV drives the product past what M5 and M6 can return, so VO rails. Their largest differential current is set by VC1 - VCM - Vt and VC2 - VC1, and the replica's overdrive rises by about a quarter from -10 C to 70 C. The new ladder put M5's overdrive at 0.34 V at slow_hot (0.28 V before), so the loop held on longer and VO peaked 0.19 V lower. Moving VC up or down the ladder changed the electrode-off level by less than 25 mV.

We widened the replica to W = 3.3 um. The electrode-off DEMOD at slow_hot rose to about VCM + 0.41 V and the headroom at slow_cold fell from 94 to 72.6 mV, so the cold headroom and the hot electrode-off level now trade against each other through this one width. The samples at 400 and 440 us now pass.

The wake-up with the electrode off still fails at slow_hot, at 708 and 728 us. DEMOD starts near VCM after the short power-down and rises with the 41.5 us low-pass, so within the mask it reaches VCM + 0.26 V and VCM + 0.32 V. Passing at 708 us would need an electrode-off level of about VCM + 0.57 V. The previous bias, at VCM + 0.55 V, also failed the 708 us sample.
