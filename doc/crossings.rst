Crossings
=========

Written by scripts/crossings.py (`make crossings`) from what each `signoff sim` command printed, on the
schematics unless a cell's layout is given in signoff/empiq.toml. Rows restricted to other corners still
print at a crossing and are information there. Failures are kept as printed.

``signoff sim crossings/crossings.toml otra --corner ff_1v7_hot -j 5`` (6 s)

::

    otra ff_1v7_hot: rinp=143.05, rinn=242.5, tp2m=11.141, tn2m=8.9422, fup=1.0967e+07, fun=1.0441e+07, php=-124.37, phn=-117.09, iq=-0.00023559, ipd=-2.1754e-08, voutpd=0.00047094, vgp=0.40404, vgn=0.40403, vcmpin=0.40275, rin_ohm=242.5, inner_pm_deg=55.633, inner_ugf_mhz=10.441, inner_gain_2mhz=8.9422, iq_ua=235.59, ipd_na=21.754, vout_pd_mv=0.47094, vg_err_mv=1.2932
    row otra_rin, met on the schematic: 242.4978 ohm (at most 300) at ff_1v7_hot
    row otra_inner_stability, met on the schematic: 55.6332 deg (at least 45) at ff_1v7_hot

``signoff sim crossings/crossings.toml bias --corner ff_1v7_hot -j 5`` (3 s)

::

    bias ff_1v7_hot: vcm_v=0.40275, vc_v=1.3011, vc1_v=1.1706, vc2_v=1.3885, vcarcm_v=0.42456, vth_v=0.67336, dvc_mv=217.89, vth_vcm_mv=270.61, vt_rep=0.38578, vc1_ov_mv=382.06, vdd_v=1.7, feed_vdsat=0.10204, feed_margin_mv=209.48, vth_feed_vdsat=0.10255, vth_feed_margin_mv=924.09, ceiling_mv=111.52, iq=0.00013669, ipd=1.7272e-08, ibo=1.0174e-05, iba=1.0174e-05, ibc=1.0174e-05, iq_ua=136.69, ipd_na=17.272, ib_otra_ua=10.174, ib_adder_ua=10.174, ib_comp_ua=10.174, t_vcm=2.476e-06, t_vc=2.4187e-06, t_vc1=2.4254e-06, t_vc2=2.4145e-06 and 19 more
    row vcm_driver_stability, met on the schematic: 103.852 deg (at least 45) at ff_1v7_hot

``signoff sim crossings/crossings.toml adder --corner ff_1v7_hot -j 5`` (5 s)

::

    adder ff_1v7_hot: iadd=-5.0037e-05, iaddpd=-1.6963e-08, iq_ua=50.037, ipd_na=16.963, gp_lo=1.2022, gp_hi=1.4001, gn_lo=1.4001, gn_hi=1.2022, gp_mid=1.3012, gn_mid=1.3012, vc_v=1.3011, vcarcm_v=0.42456, gain_p=0.98923, gain_n=0.98923, gain=0.98923, gp_err_mv=0.112, src_margin_mv=196.29, vt_follower=0.90317, carp_v=0.42456, follower_ov_mv=-26.531, h0=0.98937, bw=9.2412e+07, bw_mhz=92.412

``signoff sim crossings/crossings.toml lpf --corner ff_1v7_hot -j 5`` (1 s)

::

    lpf ff_1v7_hot: t_tau=3.5034e-05, tau_us=25.024

``signoff sim crossings/crossings.toml comparator --corner ff_1v7_hot -j 5`` (40 s)

::

    comparator ff_1v7_hot: inp_up=0.68543, inn_up=0.67339, inp_dn=0.66124, inn_dn=0.6733, hyst_mv=24.194, trip_up_mv=12.036, trip_dn_mv=-12.06
    comparator ff_1v7_hot mismatch: inp_up=0.6399..0.72694(sigma 0.0192), inn_up=0.62995..0.71214(sigma 0.0191), inp_dn=0.61535..0.70339(sigma 0.0195), inn_dn=0.62985..0.71207(sigma 0.0191), hyst_mv=20.919..27.855(sigma 1.74), trip_up_mv=8.2249..15.901(sigma 2.08), trip_dn_mv=-16.245..-7.719(sigma 2.3)
    row hysteresis, met on the schematic: 24.1935 mV (at least 15, at most 35) at ff_1v7_hot
    row hysteresis_mismatch, met on the schematic: 20.9192 mV (at least 15, at most 35) at ff_1v7_hot sample 1; 30 values from 20.919 to 27.855

``signoff sim crossings/crossings.toml dc_v1 --corner ff_1v7_hot -j 5`` (9 s)

::

    dc_v1 ff_1v7_hot: feed_margin_mv=209.48, source_margin_mv=196.29, vcarcm_mv=424.56, nonlin_pct=1.6561, gain_err_pct=6.9926, headroom_mv=213.85
    row linearity, met on the schematic: 1.65614 % (at most 3) at ff_1v7_hot
    row headroom, met on the schematic: 213.853 mV (at least 50) at ff_1v7_hot

``signoff sim crossings/crossings.toml loop --corner ff_1v7_hot -j 5`` (4 s)

::

    loop ff_1v7_hot: f_unity=9.1026e+06, phase_unity=-108.96, loop_dc=216.52, pm_deg=71.042, ugf_mhz=9.1026, loop_dc_db=46.71
    row stability, met on the schematic: 71.042 deg (at least 45) at ff_1v7_hot

``signoff sim crossings/crossings.toml bw --corner ff_1v7_hot -j 5`` (3 s)

::

    bw ff_1v7_hot: gain_lf=1.6909, f3db=7.1821e+06, bw_mhz=7.1821, gain_lf_db=4.5625
    row bandwidth, met on the schematic: 7.182086 MHz (at least 4) at ff_1v7_hot
    row bandwidth_stretch, missed on the schematic: 7.182086 MHz (at least 8) at ff_1v7_hot

``signoff sim crossings/crossings.toml otra --corner ff_1v7_cold_lowrc -j 5`` (8 s)

::

    otra ff_1v7_cold_lowrc: rinp=95.885, rinn=158.28, tp2m=13.712, tn2m=11.354, fup=1.4188e+07, fun=1.3504e+07, php=-121.21, phn=-115.77, iq=-0.00022976, ipd=-1.8313e-09, voutpd=0.00025676, vgp=0.3822, vgn=0.3822, vcmpin=0.38127, rin_ohm=158.28, inner_pm_deg=58.794, inner_ugf_mhz=13.504, inner_gain_2mhz=11.354, iq_ua=229.76, ipd_na=1.8313, vout_pd_mv=0.25676, vg_err_mv=0.9315
    row otra_rin, met on the schematic: 158.2782 ohm (at most 300) at ff_1v7_cold_lowrc
    row otra_inner_stability, met on the schematic: 58.7935 deg (at least 45) at ff_1v7_cold_lowrc

``signoff sim crossings/crossings.toml bias --corner ff_1v7_cold_lowrc -j 5`` (3 s)

::

    bias ff_1v7_cold_lowrc: the measure ugf_vcm_bare, phase_vcm_bare found nothing, and other figures rest on it; see build/signoff/crossings.sim.bias/spec/bias/ff_1v7_cold_lowrc/run.log
    row vcm_driver_stability, not measured: 1 of 1 runs gave no value: at ff_1v7_cold_lowrc, the measure ugf_vcm_bare, phase_vcm_bare found nothing, and other figures rest on it; see build/signoff/crossings.sim.bias/spec/bias/ff_1v7_cold_lowrc/run.log
    exit 1: 

``signoff sim crossings/crossings.toml adder --corner ff_1v7_cold_lowrc -j 5`` (5 s)

::

    adder ff_1v7_cold_lowrc: iadd=-4.8796e-05, iaddpd=-2.8036e-10, iq_ua=48.796, ipd_na=0.28036, gp_lo=1.1301, gp_hi=1.3283, gn_lo=1.3283, gn_hi=1.1301, gp_mid=1.2292, gn_mid=1.2292, vc_v=1.2262, vcarcm_v=0.19919, gain_p=0.99096, gain_n=0.99096, gain=0.99096, gp_err_mv=2.981, src_margin_mv=285.48, vt_follower=1.038, carp_v=0.19919, follower_ov_mv=-8.0134, h0=0.991, bw=1.1309e+08, bw_mhz=113.09

``signoff sim crossings/crossings.toml lpf --corner ff_1v7_cold_lowrc -j 5`` (2 s)

::

    lpf ff_1v7_cold_lowrc: t_tau=3.4038e-05, tau_us=24.028

``signoff sim crossings/crossings.toml comparator --corner ff_1v7_cold_lowrc -j 5`` (37 s)

::

    comparator ff_1v7_cold_lowrc: inp_up=0.65076, inn_up=0.63902, inp_dn=0.62699, inn_dn=0.63892, hyst_mv=23.767, trip_up_mv=11.737, trip_dn_mv=-11.929
    comparator ff_1v7_cold_lowrc mismatch: inp_up=0.60081..0.69762(sigma 0.0215), inn_up=0.59098..0.68301(sigma 0.0214), inp_dn=0.57651..0.67434(sigma 0.0218), inn_dn=0.59085..0.68294(sigma 0.0214), hyst_mv=20.44..27.909(sigma 1.9), trip_up_mv=7.8027..15.928(sigma 2.1), trip_dn_mv=-16.207..-7.684(sigma 2.31)
    row hysteresis, met on the schematic: 23.7665 mV (at least 15, at most 35) at ff_1v7_cold_lowrc
    row hysteresis_mismatch, met on the schematic: 20.4399 mV (at least 15, at most 35) at ff_1v7_cold_lowrc sample 1; 30 values from 20.44 to 27.909

``signoff sim crossings/crossings.toml dc_v1 --corner ff_1v7_cold_lowrc -j 5`` (14 s)

::

    dc_v1 ff_1v7_cold_lowrc: feed_margin_mv=305.25, source_margin_mv=285.48, vcarcm_mv=199.19, nonlin_pct=1.3029, gain_err_pct=14.201, headroom_mv=82.904
    row linearity, met on the schematic: 1.30285 % (at most 3) at ff_1v7_cold_lowrc
    row headroom, met on the schematic: 82.9038 mV (at least 50) at ff_1v7_cold_lowrc

``signoff sim crossings/crossings.toml loop --corner ff_1v7_cold_lowrc -j 5`` (3 s)

::

    loop ff_1v7_cold_lowrc: f_unity=1.396e+07, phase_unity=-122.86, loop_dc=405.19, pm_deg=57.142, ugf_mhz=13.96, loop_dc_db=52.153
    row stability, met on the schematic: 57.1422 deg (at least 45) at ff_1v7_cold_lowrc

``signoff sim crossings/crossings.toml bw --corner ff_1v7_cold_lowrc -j 5`` (3 s)

::

    bw ff_1v7_cold_lowrc: gain_lf=1.7857, f3db=1.3191e+07, bw_mhz=13.191, gain_lf_db=5.0363
    row bandwidth, met on the schematic: 13.19147 MHz (at least 4) at ff_1v7_cold_lowrc
    row bandwidth_stretch, met on the schematic: 13.19147 MHz (at least 8) at ff_1v7_cold_lowrc

``signoff sim crossings/crossings.toml otra --corner ff_1v9_cold_lowrc -j 5`` (5 s)

::

    otra ff_1v9_cold_lowrc: rinp=88.085, rinn=144.05, tp2m=14.526, tn2m=12.113, fup=1.4899e+07, fun=1.42e+07, php=-120.15, phn=-115.1, iq=-0.00023751, ipd=-1.7048e-09, voutpd=0.00024043, vgp=0.3899, vgn=0.38989, vcmpin=0.3891, rin_ohm=144.05, inner_pm_deg=59.85, inner_ugf_mhz=14.2, inner_gain_2mhz=12.113, iq_ua=237.51, ipd_na=1.7048, vout_pd_mv=0.24043, vg_err_mv=0.7971
    row otra_rin, met on the schematic: 144.0548 ohm (at most 300) at ff_1v9_cold_lowrc
    row otra_inner_stability, met on the schematic: 59.8499 deg (at least 45) at ff_1v9_cold_lowrc

``signoff sim crossings/crossings.toml bias --corner ff_1v9_cold_lowrc -j 5`` (3 s)

::

    bias ff_1v9_cold_lowrc: the measure ugf_vcm_bare, phase_vcm_bare found nothing, and other figures rest on it; see build/signoff/crossings.sim.bias/spec/bias/ff_1v9_cold_lowrc/run.log
    row vcm_driver_stability, not measured: 1 of 1 runs gave no value: at ff_1v9_cold_lowrc, the measure ugf_vcm_bare, phase_vcm_bare found nothing, and other figures rest on it; see build/signoff/crossings.sim.bias/spec/bias/ff_1v9_cold_lowrc/run.log
    exit 1: 

``signoff sim crossings/crossings.toml adder --corner ff_1v9_cold_lowrc -j 5`` (5 s)

::

    adder ff_1v9_cold_lowrc: iadd=-5.0607e-05, iaddpd=-4.6821e-10, iq_ua=50.607, ipd_na=0.46821, gp_lo=1.1457, gp_hi=1.344, gn_lo=1.344, gn_hi=1.1457, gp_mid=1.2449, gn_mid=1.2449, vc_v=1.2413, vcarcm_v=0.21287, gain_p=0.99165, gain_n=0.99165, gain=0.99165, gp_err_mv=3.603, src_margin_mv=468.82, vt_follower=1.038, carp_v=0.21287, follower_ov_mv=-5.9895, h0=0.99167, bw=1.1792e+08, bw_mhz=117.92

``signoff sim crossings/crossings.toml lpf --corner ff_1v9_cold_lowrc -j 5`` (1 s)

::

    lpf ff_1v9_cold_lowrc: t_tau=3.4037e-05, tau_us=24.027

``signoff sim crossings/crossings.toml comparator --corner ff_1v9_cold_lowrc -j 5`` (33 s)

::

    comparator ff_1v9_cold_lowrc: inp_up=0.66276, inn_up=0.65077, inp_dn=0.6386, inn_dn=0.65059, hyst_mv=24.168, trip_up_mv=11.994, trip_dn_mv=-11.992
    comparator ff_1v9_cold_lowrc mismatch: inp_up=0.61176..0.71035(sigma 0.0219), inn_up=0.60189..0.69546(sigma 0.0218), inp_dn=0.58745..0.68666(sigma 0.0221), inn_dn=0.60177..0.69534(sigma 0.0218), hyst_mv=20.716..28.272(sigma 1.87), trip_up_mv=7.9281..15.987(sigma 2.1), trip_dn_mv=-16.27..-7.6918(sigma 2.29)
    row hysteresis, met on the schematic: 24.1675 mV (at least 15, at most 35) at ff_1v9_cold_lowrc
    row hysteresis_mismatch, met on the schematic: 20.7164 mV (at least 15, at most 35) at ff_1v9_cold_lowrc sample 1; 30 values from 20.716 to 28.272

``signoff sim crossings/crossings.toml dc_v1 --corner ff_1v9_cold_lowrc -j 5`` (10 s)

::

    dc_v1 ff_1v9_cold_lowrc: feed_margin_mv=489.9, source_margin_mv=468.82, vcarcm_mv=212.87, nonlin_pct=1.1072, gain_err_pct=13.894, headroom_mv=90.778
    row linearity, met on the schematic: 1.10719 % (at most 3) at ff_1v9_cold_lowrc
    row headroom, met on the schematic: 90.7778 mV (at least 50) at ff_1v9_cold_lowrc

``signoff sim crossings/crossings.toml loop --corner ff_1v9_cold_lowrc -j 5`` (4 s)

::

    loop ff_1v9_cold_lowrc: f_unity=1.3816e+07, phase_unity=-119.85, loop_dc=399.52, pm_deg=60.146, ugf_mhz=13.816, loop_dc_db=52.031
    row stability, met on the schematic: 60.1463 deg (at least 45) at ff_1v9_cold_lowrc

``signoff sim crossings/crossings.toml bw --corner ff_1v9_cold_lowrc -j 5`` (4 s)

::

    bw ff_1v9_cold_lowrc: gain_lf=1.7818, f3db=1.2567e+07, bw_mhz=12.567, gain_lf_db=5.017
    row bandwidth, met on the schematic: 12.56715 MHz (at least 4) at ff_1v9_cold_lowrc
    row bandwidth_stretch, met on the schematic: 12.56715 MHz (at least 8) at ff_1v9_cold_lowrc

``signoff sim crossings/crossings.toml otra --corner ss_1v9_cold -j 5`` (6 s)

::

    otra ss_1v9_cold: rinp=128.68, rinn=143.41, tp2m=11.865, tn2m=10.728, fup=1.4891e+07, fun=1.4014e+07, php=-109.58, phn=-107.16, iq=-0.00023963, ipd=-4.7332e-09, voutpd=0.00015212, vgp=0.50214, vgn=0.50214, vcmpin=0.50145, rin_ohm=143.41, inner_pm_deg=70.421, inner_ugf_mhz=14.014, inner_gain_2mhz=10.728, iq_ua=239.63, ipd_na=4.7332, vout_pd_mv=0.15212, vg_err_mv=0.6925
    row otra_rin, met on the schematic: 143.4101 ohm (at most 300) at ss_1v9_cold
    row otra_inner_stability, met on the schematic: 70.4211 deg (at least 45) at ss_1v9_cold

``signoff sim crossings/crossings.toml bias --corner ss_1v9_cold -j 5`` (2 s)

::

    bias ss_1v9_cold: vcm_v=0.50145, vc_v=1.3762, vc1_v=1.2121, vc2_v=1.4858, vcarcm_v=0.31268, vth_v=0.84114, dvc_mv=273.79, vth_vcm_mv=339.69, vt_rep=0.49234, vc1_ov_mv=218.28, vdd_v=1.9, feed_vdsat=0.086254, feed_margin_mv=327.9, vth_feed_vdsat=0.086756, vth_feed_margin_mv=972.1, ceiling_mv=214.15, iq=0.000141, ipd=2.9614e-11, ibo=1.0201e-05, iba=1.0201e-05, ibc=1.0201e-05, iq_ua=141, ipd_na=0.029614, ib_otra_ua=10.201, ib_adder_ua=10.201, ib_comp_ua=10.201, t_vcm=2.6738e-06, t_vc=2.5923e-06, t_vc1=2.6025e-06, t_vc2=2.587e-06 and 19 more
    row vcm_driver_stability, met on the schematic: 103.211 deg (at least 45) at ss_1v9_cold

``signoff sim crossings/crossings.toml adder --corner ss_1v9_cold -j 5`` (3 s)

::

    adder ss_1v9_cold: iadd=-5.027e-05, iaddpd=-3.4743e-11, iq_ua=50.27, ipd_na=0.034743, gp_lo=1.2777, gp_hi=1.476, gn_lo=1.476, gn_hi=1.2777, gp_mid=1.3769, gn_mid=1.3769, vc_v=1.3762, vcarcm_v=0.31268, gain_p=0.99137, gain_n=0.99137, gain=0.99137, gp_err_mv=0.67, src_margin_mv=336.23, vt_follower=1.0678, carp_v=0.31268, follower_ov_mv=-3.5929, h0=0.99141, bw=1.1504e+08, bw_mhz=115.04

``signoff sim crossings/crossings.toml lpf --corner ss_1v9_cold -j 5`` (1 s)

::

    lpf ss_1v9_cold: t_tau=4.9426e-05, tau_us=39.416

``signoff sim crossings/crossings.toml comparator --corner ss_1v9_cold -j 5`` (28 s)

::

    comparator ss_1v9_cold: inp_up=0.85378, inn_up=0.84131, inp_dn=0.8287, inn_dn=0.84111, hyst_mv=25.084, trip_up_mv=12.475, trip_dn_mv=-12.416
    comparator ss_1v9_cold mismatch: inp_up=0.78876..0.9145(sigma 0.028), inn_up=0.77847..0.89925(sigma 0.028), inp_dn=0.76353..0.89015(sigma 0.0283), inn_dn=0.77837..0.89905(sigma 0.028), hyst_mv=21.41..29.677(sigma 2.06), trip_up_mv=8.259..16.723(sigma 2.19), trip_dn_mv=-16.966..-8.0564(sigma 2.41)
    row hysteresis, met on the schematic: 25.0844 mV (at least 15, at most 35) at ss_1v9_cold
    row hysteresis_mismatch, met on the schematic: 29.6768 mV (at least 15, at most 35) at ss_1v9_cold sample 7; 30 values from 21.41 to 29.677

``signoff sim crossings/crossings.toml dc_v1 --corner ss_1v9_cold -j 5`` (10 s)

::

    dc_v1 ss_1v9_cold: feed_margin_mv=327.9, source_margin_mv=336.23, vcarcm_mv=312.68, nonlin_pct=0.42531, gain_err_pct=-12.258, headroom_mv=76.386
    row linearity, met on the schematic: 0.425308 % (at most 3) at ss_1v9_cold
    row headroom, met on the schematic: 76.3862 mV (at least 50) at ss_1v9_cold

``signoff sim crossings/crossings.toml loop --corner ss_1v9_cold -j 5`` (3 s)

::

    loop ss_1v9_cold: f_unity=1.2906e+07, phase_unity=-113.44, loop_dc=514.66, pm_deg=66.556, ugf_mhz=12.906, loop_dc_db=54.23
    row stability, met on the schematic: 66.556 deg (at least 45) at ss_1v9_cold

``signoff sim crossings/crossings.toml bw --corner ss_1v9_cold -j 5`` (3 s)

::

    bw ss_1v9_cold: gain_lf=1.3719, f3db=1.6631e+07, bw_mhz=16.631, gain_lf_db=2.7462
    row bandwidth, met on the schematic: 16.6307 MHz (at least 4) at ss_1v9_cold
    row bandwidth_stretch, met on the schematic: 16.6307 MHz (at least 8) at ss_1v9_cold

``signoff sim crossings/crossings.toml otra --corner sf_1v7_cold -j 5`` (5 s)

::

    otra sf_1v7_cold: rinp=124.54, rinn=156.93, tp2m=11.747, tn2m=10.374, fup=1.4211e+07, fun=1.3491e+07, php=-114.16, phn=-110.62, iq=-0.00022975, ipd=-5.1405e-09, voutpd=0.00017602, vgp=0.44035, vgn=0.44034, vcmpin=0.43911, rin_ohm=156.93, inner_pm_deg=65.837, inner_ugf_mhz=13.491, inner_gain_2mhz=10.374, iq_ua=229.75, ipd_na=5.1405, vout_pd_mv=0.17602, vg_err_mv=1.2447
    row otra_rin, met on the schematic: 156.9319 ohm (at most 300) at sf_1v7_cold
    row otra_inner_stability, met on the schematic: 65.8371 deg (at least 45) at sf_1v7_cold

``signoff sim crossings/crossings.toml bias --corner sf_1v7_cold -j 5`` (2 s)

::

    bias sf_1v7_cold: the measure ugf_vcm_bare, phase_vcm_bare found nothing, and other figures rest on it; see build/signoff/crossings.sim.bias/spec/bias/sf_1v7_cold/run.log
    row vcm_driver_stability, not measured: 1 of 1 runs gave no value: at sf_1v7_cold, the measure ugf_vcm_bare, phase_vcm_bare found nothing, and other figures rest on it; see build/signoff/crossings.sim.bias/spec/bias/sf_1v7_cold/run.log
    exit 1: 

``signoff sim crossings/crossings.toml adder --corner sf_1v7_cold -j 5`` (5 s)

::

    adder sf_1v7_cold: iadd=-4.8469e-05, iaddpd=-2.9315e-11, iq_ua=48.469, ipd_na=0.029315, gp_lo=1.1709, gp_hi=1.3691, gn_lo=1.3691, gn_hi=1.1709, gp_mid=1.27, gn_mid=1.27, vc_v=1.2659, vcarcm_v=0.17432, gain_p=0.99108, gain_n=0.99108, gain=0.99108, gp_err_mv=4.103, src_margin_mv=244.53, vt_follower=1.1016, carp_v=0.17432, follower_ov_mv=-5.9074, h0=0.99115, bw=1.1013e+08, bw_mhz=110.13

``signoff sim crossings/crossings.toml lpf --corner sf_1v7_cold -j 5`` (1 s)

::

    lpf sf_1v7_cold: t_tau=4.1366e-05, tau_us=31.356

``signoff sim crossings/crossings.toml comparator --corner sf_1v7_cold -j 5`` (31 s)

::

    comparator sf_1v7_cold: inp_up=0.74807, inn_up=0.73623, inp_dn=0.72401, inn_dn=0.73613, hyst_mv=24.059, trip_up_mv=11.837, trip_dn_mv=-12.119
    comparator sf_1v7_cold mismatch: inp_up=0.69126..0.80174(sigma 0.0246), inn_up=0.68125..0.78684(sigma 0.0245), inp_dn=0.66643..0.77788(sigma 0.0248), inn_dn=0.68115..0.78664(sigma 0.0245), hyst_mv=20.929..28.857(sigma 1.99), trip_up_mv=8.1461..16.108(sigma 2.16), trip_dn_mv=-16.82..-7.8624(sigma 2.39)
    row hysteresis, met on the schematic: 24.0595 mV (at least 15, at most 35) at sf_1v7_cold
    row hysteresis_mismatch, met on the schematic: 20.9288 mV (at least 15, at most 35) at sf_1v7_cold sample 1; 30 values from 20.929 to 28.857

``signoff sim crossings/crossings.toml dc_v1 --corner sf_1v7_cold -j 5`` (11 s)

::

    dc_v1 sf_1v7_cold: feed_margin_mv=251.52, source_margin_mv=244.53, vcarcm_mv=174.32, nonlin_pct=0.92689, gain_err_pct=-1.0111, headroom_mv=76.286
    row linearity, met on the schematic: 0.926889 % (at most 3) at sf_1v7_cold
    row headroom, met on the schematic: 76.2856 mV (at least 50) at sf_1v7_cold

``signoff sim crossings/crossings.toml loop --corner sf_1v7_cold -j 5`` (4 s)

::

    loop sf_1v7_cold: f_unity=1.3471e+07, phase_unity=-118.79, loop_dc=459.74, pm_deg=61.209, ugf_mhz=13.471, loop_dc_db=53.25
    row stability, met on the schematic: 61.2092 deg (at least 45) at sf_1v7_cold

``signoff sim crossings/crossings.toml bw --corner sf_1v7_cold -j 5`` (3 s)

::

    bw sf_1v7_cold: gain_lf=1.5478, f3db=1.849e+07, bw_mhz=18.49, gain_lf_db=3.794
    row bandwidth, met on the schematic: 18.49021 MHz (at least 4) at sf_1v7_cold
    row bandwidth_stretch, met on the schematic: 18.49021 MHz (at least 8) at sf_1v7_cold

``signoff sim crossings/crossings.toml otra --corner fs_1v7_cold -j 5`` (6 s)

::

    otra fs_1v7_cold: rinp=129.12, rinn=166.71, tp2m=11.265, tn2m=9.8164, fup=1.2669e+07, fun=1.194e+07, php=-116.66, phn=-113.44, iq=-0.00023183, ipd=-6.419e-09, voutpd=0.00023955, vgp=0.43891, vgn=0.43891, vcmpin=0.4381, rin_ohm=166.71, inner_pm_deg=63.339, inner_ugf_mhz=11.94, inner_gain_2mhz=9.8164, iq_ua=231.83, ipd_na=6.419, vout_pd_mv=0.23955, vg_err_mv=0.8191
    row otra_rin, met on the schematic: 166.7094 ohm (at most 300) at fs_1v7_cold
    row otra_inner_stability, met on the schematic: 63.3385 deg (at least 45) at fs_1v7_cold

``signoff sim crossings/crossings.toml bias --corner fs_1v7_cold -j 5`` (2 s)

::

    bias fs_1v7_cold: vcm_v=0.4381, vc_v=1.3213, vc1_v=1.1763, vc2_v=1.4184, vcarcm_v=0.32456, vth_v=0.73649, dvc_mv=242.1, vth_vcm_mv=298.4, vt_rep=0.50047, vc1_ov_mv=237.76, vdd_v=1.7, feed_vdsat=0.085332, feed_margin_mv=196.24, vth_feed_vdsat=0.08594, vth_feed_margin_mv=877.57, ceiling_mv=81.573, iq=0.00013844, ipd=1.6275e-10, ibo=9.9342e-06, iba=9.9342e-06, ibc=9.9342e-06, iq_ua=138.44, ipd_na=0.16275, ib_otra_ua=9.9342, ib_adder_ua=9.9342, ib_comp_ua=9.9342, t_vcm=2.5907e-06, t_vc=2.5177e-06, t_vc1=2.5255e-06, t_vc2=2.5139e-06 and 19 more
    row vcm_driver_stability, met on the schematic: 103.497 deg (at least 45) at fs_1v7_cold

``signoff sim crossings/crossings.toml adder --corner fs_1v7_cold -j 5`` (5 s)

::

    adder fs_1v7_cold: iadd=-4.8688e-05, iaddpd=-1.704e-10, iq_ua=48.688, ipd_na=0.1704, gp_lo=1.2222, gp_hi=1.4203, gn_lo=1.4203, gn_hi=1.2222, gp_mid=1.3213, gn_mid=1.3213, vc_v=1.3213, vcarcm_v=0.32456, gain_p=0.99072, gain_n=0.99072, gain=0.99072, gp_err_mv=0.042, src_margin_mv=192.97, vt_follower=1.0044, carp_v=0.32456, follower_ov_mv=-7.6615, h0=0.99085, bw=1.1279e+08, bw_mhz=112.79

``signoff sim crossings/crossings.toml lpf --corner fs_1v7_cold -j 5`` (1 s)

::

    lpf fs_1v7_cold: t_tau=4.1369e-05, tau_us=31.359

``signoff sim crossings/crossings.toml comparator --corner fs_1v7_cold -j 5`` (30 s)

::

    comparator fs_1v7_cold: inp_up=0.74842, inn_up=0.73654, inp_dn=0.7246, inn_dn=0.73645, hyst_mv=23.819, trip_up_mv=11.877, trip_dn_mv=-11.851
    comparator fs_1v7_cold mismatch: inp_up=0.69108..0.8017(sigma 0.0247), inn_up=0.68148..0.78733(sigma 0.0246), inp_dn=0.66744..0.77877(sigma 0.0249), inn_dn=0.68136..0.78726(sigma 0.0246), hyst_mv=20.602..27.687(sigma 1.79), trip_up_mv=7.9208..15.539(sigma 2.03), trip_dn_mv=-16.037..-7.4157(sigma 2.31)
    row hysteresis, met on the schematic: 23.8188 mV (at least 15, at most 35) at fs_1v7_cold
    row hysteresis_mismatch, met on the schematic: 20.6015 mV (at least 15, at most 35) at fs_1v7_cold sample 1; 30 values from 20.602 to 27.687

``signoff sim crossings/crossings.toml dc_v1 --corner fs_1v7_cold -j 5`` (12 s)

::

    dc_v1 fs_1v7_cold: feed_margin_mv=196.24, source_margin_mv=192.97, vcarcm_mv=324.56, nonlin_pct=0.66685, gain_err_pct=-1.2445, headroom_mv=78.46
    row linearity, met on the schematic: 0.666855 % (at most 3) at fs_1v7_cold
    row headroom, met on the schematic: 78.4595 mV (at least 50) at fs_1v7_cold

``signoff sim crossings/crossings.toml loop --corner fs_1v7_cold -j 5`` (3 s)

::

    loop fs_1v7_cold: f_unity=1.3286e+07, phase_unity=-120.74, loop_dc=435.38, pm_deg=59.256, ugf_mhz=13.286, loop_dc_db=52.777
    row stability, met on the schematic: 59.2559 deg (at least 45) at fs_1v7_cold

``signoff sim crossings/crossings.toml bw --corner fs_1v7_cold -j 5`` (2 s)

::

    bw fs_1v7_cold: gain_lf=1.5435, f3db=1.8934e+07, bw_mhz=18.934, gain_lf_db=3.7699
    row bandwidth, met on the schematic: 18.93435 MHz (at least 4) at fs_1v7_cold
    row bandwidth_stretch, met on the schematic: 18.93435 MHz (at least 8) at fs_1v7_cold

``signoff sim crossings/crossings.toml system --corner fast_hot --at fcar=1e4 -j 5`` (64 s)

::

    system fast_hot fcar=10000.0: demod_off_max=1.3758, vcm_off=0.41026, demod_off_mv=965.58, demod_mv=83.71, flag_errors=0, vcm_ripple_mv=0.005593
    system fast_hot fcar=10000.0 square=1: demod_off_max=1.8154, vcm_off=0.41024, demod_off_mv=1405.1, demod_mv=164.22, flag_errors=0, vcm_ripple_mv=2.79e-06
    row function_typical, met on the schematic: 83.7098 mV (at least 72, at most 88) at fast_hot fcar=10000.0
    row function, met on the schematic: 83.7098 mV (at least 60, at most 100) at fast_hot fcar=10000.0
    row flag, met on the schematic: 0 (at most 0) at fast_hot fcar=10000.0
    row flag_square, met on the schematic: 0 (at most 0) at fast_hot fcar=10000.0 square=1
    row vcm_ripple, not measured: vcm_ripple_mv is 0.005593 against at most 1 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["vcm_ripple_mv"]
    exit 1: 

``signoff sim crossings/crossings.toml system --corner fast_hot --samples 8 -j 5`` (261 s)

::

    system fast_hot: demod_off_max=1.1952, vcm_off=0.41027, demod_off_mv=784.95, demod_mv=81.575, flag_errors=0, vcm_ripple_mv=0.56483
    system fast_hot square=1: demod_off_max=1.8275, vcm_off=0.41024, demod_off_mv=1417.3, demod_mv=162.46, flag_errors=0, vcm_ripple_mv=2.5077
    system fast_hot mismatch: demod_off_max=1.1233..1.2492(sigma 0.0413), vcm_off=0.40011..0.41878(sigma 0.00719), demod_off_mv=709.57..838.92(sigma 44), demod_mv=71..93.748(sigma 7.54), flag_errors=0, vcm_ripple_mv=0.51571..0.57442(sigma 0.0242)
    row function_typical, met on the schematic: 81.575 mV (at least 72, at most 88) at fast_hot
    row function, met on the schematic: 81.575 mV (at least 60, at most 100) at fast_hot
    row flag, met on the schematic: 0 (at most 0) at fast_hot
    row flag_square, met on the schematic: 0 (at most 0) at fast_hot square=1
    row vcm_ripple, met on the schematic: 0.564826 mV (at most 1) at fast_hot

``signoff sim crossings/crossings.toml system --corner slow_hot --samples 8 -j 5`` (227 s)

::

    system slow_hot: demod_off_max=0.94385, vcm_off=0.51941, demod_off_mv=424.45, demod_mv=64.534, flag_errors=0, vcm_ripple_mv=0.30933
    system slow_hot square=1: demod_off_max=1.5484, vcm_off=0.51939, demod_off_mv=1029, demod_mv=126.25, flag_errors=0, vcm_ripple_mv=1.5501
    system slow_hot mismatch: demod_off_max=0.89616..0.98493(sigma 0.0278), vcm_off=0.5065..0.5294(sigma 0.0089), demod_off_mv=372.96..461.51(sigma 29.5), demod_mv=56.909..73.072(sigma 5.35), flag_errors=0..3(sigma 1.13), vcm_ripple_mv=0.24663..0.3536(sigma 0.038)
    row function_typical, missed on the schematic: 64.5341 mV (at least 72, at most 88) at slow_hot
    row function, met on the schematic: 64.5341 mV (at least 60, at most 100) at slow_hot
    row flag, met on the schematic: 0 (at most 0) at slow_hot
    row flag_square, met on the schematic: 0 (at most 0) at slow_hot square=1
    row vcm_ripple, met on the schematic: 0.309334 mV (at most 1) at slow_hot
    exit 1: 

``signoff sim crossings/crossings.toml system --corner slow_cold_lowrc --samples 8 -j 5`` (303 s)

::

    system slow_cold_lowrc: demod_off_max=1.3589, vcm_off=0.36924, demod_off_mv=989.68, demod_mv=92.478, flag_errors=0, vcm_ripple_mv=0.47678
    system slow_cold_lowrc square=1: demod_off_max=1.6186, vcm_off=0.36923, demod_off_mv=1249.4, demod_mv=182.19, flag_errors=0, vcm_ripple_mv=3.2181
    system slow_cold_lowrc mismatch: demod_off_max=1.3297..1.3909(sigma 0.0218), vcm_off=0.35777..0.37793(sigma 0.00758), demod_off_mv=957.69..1031.3(sigma 25.8), demod_mv=83.001..102.55(sigma 6.27), flag_errors=0, vcm_ripple_mv=0.42938..0.48726(sigma 0.0233)
    row function_typical, missed on the schematic: 92.4779 mV (at least 72, at most 88) at slow_cold_lowrc
    row function, met on the schematic: 92.4779 mV (at least 60, at most 100) at slow_cold_lowrc
    row flag, met on the schematic: 0 (at most 0) at slow_cold_lowrc
    row flag_square, met on the schematic: 0 (at most 0) at slow_cold_lowrc square=1
    row vcm_ripple, met on the schematic: 0.47678 mV (at most 1) at slow_cold_lowrc
    exit 1: 

``signoff sim crossings/crossings.toml offset --corner typical --samples 200 -j 5`` (37 s)

::

    offset typical mismatch: vos_mv=-13.05..9.5107(sigma 4.24)
    row offset, met on the schematic: -13.95204 mV (at least -20, at most 20) at typical, 3sigma of 200 samples; 2 values from -13.952 to 11.46
