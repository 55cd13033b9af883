Crossings
=========

Written by scripts/crossings.py (`make crossings`) from what each `signoff sim` command printed, on the
schematics unless a cell's layout is given in signoff/empiq.toml. Rows restricted to other corners still
print at a crossing and are information there. Failures are kept as printed.

``signoff sim crossings/crossings.toml otra --corner ff_1v7_hot -j 8`` (10 s)

::

    otra ff_1v7_hot: rinp=169.08, rinn=273.92, tp2m=9.6437, tn2m=7.845, fup=1.0004e+07, fun=9.6255e+06, php=234.46, phn=-116.43, iq=-0.00023659, ipd=-2.4188e-08, voutpd=0.00038562, vgp=0.40408, vgn=0.40406, vcmpin=0.40277, rin_ohm=273.92, inner_pm_deg=63.573, inner_ugf_mhz=9.6255, inner_gain_2mhz=7.845, iq_ua=236.59, ipd_na=24.188, vout_pd_mv=0.38562, vg_err_mv=1.3069
    row otra_rin, met on the schematic: 273.9216 ohm (at most 300) at ff_1v7_hot
    row otra_inner_stability, met on the schematic: 63.5727 deg (at least 45) at ff_1v7_hot

``signoff sim crossings/crossings.toml bias --corner ff_1v7_hot -j 8`` (2 s)

::

    bias ff_1v7_hot: vcm_v=0.40277, vc_v=1.2982, vc1_v=1.1677, vc2_v=1.3856, vcarcm_v=0.42171, vth_v=0.66485, dvc_mv=217.88, vth_vcm_mv=262.09, vt_rep=0.38578, vc1_ov_mv=379.16, vdd_v=1.7, feed_vdsat=0.10202, feed_margin_mv=212.38, ceiling_mv=114.41, iq=0.00012841, ipd=1.7268e-08, ibo=1.0174e-05, iba=1.0174e-05, ibc=1.0174e-05, iq_ua=128.41, ipd_na=17.268, ib_otra_ua=10.174, ib_adder_ua=10.174, ib_comp_ua=10.174, t_vcm=2.4659e-06, t_vc=2.4098e-06, t_vc1=2.4167e-06, t_vc2=2.4056e-06, t_vcarcm=2.6972e-06, t_vth=2.4512e-06 and 15 more
    row vcm_driver_stability, met on the schematic: 104.221 deg (at least 45) at ff_1v7_hot

``signoff sim crossings/crossings.toml adder --corner ff_1v7_hot -j 8`` (3 s)

::

    adder ff_1v7_hot: iadd=-5.0045e-05, iaddpd=-1.6963e-08, iq_ua=50.045, ipd_na=16.963, gp_lo=1.1994, gp_hi=1.3973, gn_lo=1.3973, gn_hi=1.1994, gp_mid=1.2984, gn_mid=1.2984, vc_v=1.2982, vcarcm_v=0.42171, gain_p=0.98925, gain_n=0.98925, gain=0.98925, gp_err_mv=0.17, src_margin_mv=199.11, vt_follower=0.90318, carp_v=0.42171, follower_ov_mv=-26.512, h0=0.98939, bw=9.2458e+07, bw_mhz=92.458

``signoff sim crossings/crossings.toml lpf --corner ff_1v7_hot -j 8`` (1 s)

::

    lpf ff_1v7_hot: t_tau=3.5034e-05, tau_us=25.024

``signoff sim crossings/crossings.toml comparator --corner ff_1v7_hot -j 8`` (31 s)

::

    comparator ff_1v7_hot: inp_up=0.67693, inn_up=0.66496, inp_dn=0.65294, inn_dn=0.66478, hyst_mv=23.998, trip_up_mv=11.972, trip_dn_mv=-11.847
    comparator ff_1v7_hot mismatch: inp_up=0.65141..0.71074(sigma 0.014), inn_up=0.64116..0.696(sigma 0.0133), inp_dn=0.62835..0.68425(sigma 0.0134), inn_dn=0.64094..0.69581(sigma 0.0132), hyst_mv=20.773..26.733(sigma 1.56), trip_up_mv=6.6452..17.973(sigma 2.43), trip_dn_mv=-15.448..-7.258(sigma 2.02)
    row hysteresis, met on the schematic: 23.9979 mV (at least 15, at most 35) at ff_1v7_hot
    row hysteresis_mismatch, met on the schematic: 20.7729 mV (at least 15, at most 35) at ff_1v7_hot sample 22; 30 values from 20.773 to 26.733

``signoff sim crossings/crossings.toml dc_v1 --corner ff_1v7_hot -j 8`` (15 s)

::

    dc_v1 ff_1v7_hot: feed_margin_mv=212.38, source_margin_mv=199.11, vcarcm_mv=421.71, nonlin_pct=1.7185, gain_err_pct=7.0131, headroom_mv=210.61
    row linearity, met on the schematic: 1.71846 % (at most 3) at ff_1v7_hot
    row headroom, met on the schematic: 210.608 mV (at least 50) at ff_1v7_hot

``signoff sim crossings/crossings.toml loop --corner ff_1v7_hot -j 8`` (6 s)

::

    loop ff_1v7_hot: f_unity=8.7638e+06, phase_unity=-109.61, loop_dc=220.5, pm_deg=70.386, ugf_mhz=8.7638, loop_dc_db=46.868
    row stability, met on the schematic: 70.3865 deg (at least 45) at ff_1v7_hot

``signoff sim crossings/crossings.toml bw --corner ff_1v7_hot -j 8`` (5 s)

::

    bw ff_1v7_hot: gain_lf=1.6911, f3db=6.5736e+06, bw_mhz=6.5736, gain_lf_db=4.5635
    row bandwidth, met on the schematic: 6.57355 MHz (at least 4) at ff_1v7_hot
    row bandwidth_stretch, missed on the schematic: 6.57355 MHz (at least 8) at ff_1v7_hot

``signoff sim crossings/crossings.toml otra --corner ff_1v7_cold_lowrc -j 8`` (10 s)

::

    otra ff_1v7_cold_lowrc: rinp=110.62, rinn=172.93, tp2m=12.153, tn2m=10.358, fup=1.3195e+07, fun=1.2759e+07, php=236.32, phn=-116.66, iq=-0.00023086, ipd=-3.3884e-09, voutpd=0.00020345, vgp=0.38225, vgn=0.38224, vcmpin=0.38132, rin_ohm=172.93, inner_pm_deg=63.341, inner_ugf_mhz=12.759, inner_gain_2mhz=10.358, iq_ua=230.86, ipd_na=3.3884, vout_pd_mv=0.20345, vg_err_mv=0.9317
    row otra_rin, met on the schematic: 172.9308 ohm (at most 300) at ff_1v7_cold_lowrc
    row otra_inner_stability, met on the schematic: 63.341 deg (at least 45) at ff_1v7_cold_lowrc

``signoff sim crossings/crossings.toml bias --corner ff_1v7_cold_lowrc -j 8`` (2 s)

::

    bias ff_1v7_cold_lowrc: vcm_v=0.38132, vc_v=1.2241, vc1_v=1.099, vc2_v=1.3076, vcarcm_v=0.19719, vth_v=0.62832, dvc_mv=208.56, vth_vcm_mv=247.01, vt_rep=0.45315, vc1_ov_mv=264.56, vdd_v=1.7, feed_vdsat=0.085021, feed_margin_mv=307.38, ceiling_mv=192.41, iq=0.00012749, ipd=2.7201e-10, ibo=9.9193e-06, iba=9.9193e-06, ibc=9.9193e-06, iq_ua=127.49, ipd_na=0.27201, ib_otra_ua=9.9193, ib_adder_ua=9.9193, ib_comp_ua=9.9193, t_vcm=2.4847e-06, t_vc=2.4315e-06, t_vc1=2.4377e-06, t_vc2=2.4274e-06, t_vcarcm=2.6659e-06, t_vth=2.4694e-06 and 15 more
    row vcm_driver_stability, met on the schematic: 104.409 deg (at least 45) at ff_1v7_cold_lowrc

``signoff sim crossings/crossings.toml adder --corner ff_1v7_cold_lowrc -j 8`` (3 s)

::

    adder ff_1v7_cold_lowrc: iadd=-4.88e-05, iaddpd=-2.8036e-10, iq_ua=48.8, ipd_na=0.28036, gp_lo=1.1281, gp_hi=1.3263, gn_lo=1.3263, gn_hi=1.1281, gp_mid=1.2272, gn_mid=1.2272, vc_v=1.2241, vcarcm_v=0.19719, gain_p=0.99096, gain_n=0.99096, gain=0.99096, gp_err_mv=3.101, src_margin_mv=287.46, vt_follower=1.038, carp_v=0.19719, follower_ov_mv=-8.0026, h0=0.99101, bw=1.1313e+08, bw_mhz=113.13

``signoff sim crossings/crossings.toml lpf --corner ff_1v7_cold_lowrc -j 8`` (1 s)

::

    lpf ff_1v7_cold_lowrc: t_tau=3.4038e-05, tau_us=24.028

``signoff sim crossings/crossings.toml comparator --corner ff_1v7_cold_lowrc -j 8`` (29 s)

::

    comparator ff_1v7_cold_lowrc: inp_up=0.63997, inn_up=0.62848, inp_dn=0.61637, inn_dn=0.62826, hyst_mv=23.596, trip_up_mv=11.482, trip_dn_mv=-11.884
    comparator ff_1v7_cold_lowrc mismatch: inp_up=0.61171..0.67793(sigma 0.0153), inn_up=0.6017..0.66348(sigma 0.0146), inp_dn=0.589..0.65127(sigma 0.0147), inn_dn=0.60146..0.66295(sigma 0.0146), hyst_mv=20.276..26.678(sigma 1.74), trip_up_mv=6.4234..17.462(sigma 2.41), trip_dn_mv=-15.399..-6.8151(sigma 2.01)
    row hysteresis, met on the schematic: 23.5955 mV (at least 15, at most 35) at ff_1v7_cold_lowrc
    row hysteresis_mismatch, met on the schematic: 20.2763 mV (at least 15, at most 35) at ff_1v7_cold_lowrc sample 22; 30 values from 20.276 to 26.678

``signoff sim crossings/crossings.toml dc_v1 --corner ff_1v7_cold_lowrc -j 8`` (20 s)

::

    dc_v1 ff_1v7_cold_lowrc: feed_margin_mv=307.38, source_margin_mv=287.46, vcarcm_mv=197.19, nonlin_pct=1.3644, gain_err_pct=14.255, headroom_mv=80.413
    row linearity, met on the schematic: 1.36442 % (at most 3) at ff_1v7_cold_lowrc
    row headroom, met on the schematic: 80.4127 mV (at least 50) at ff_1v7_cold_lowrc

``signoff sim crossings/crossings.toml loop --corner ff_1v7_cold_lowrc -j 8`` (6 s)

::

    loop ff_1v7_cold_lowrc: f_unity=1.3609e+07, phase_unity=-125.21, loop_dc=411.58, pm_deg=54.788, ugf_mhz=13.609, loop_dc_db=52.289
    row stability, met on the schematic: 54.7877 deg (at least 45) at ff_1v7_cold_lowrc

``signoff sim crossings/crossings.toml bw --corner ff_1v7_cold_lowrc -j 8`` (6 s)

::

    bw ff_1v7_cold_lowrc: gain_lf=1.7862, f3db=1.1755e+07, bw_mhz=11.755, gain_lf_db=5.0385
    row bandwidth, met on the schematic: 11.75522 MHz (at least 4) at ff_1v7_cold_lowrc
    row bandwidth_stretch, met on the schematic: 11.75522 MHz (at least 8) at ff_1v7_cold_lowrc

``signoff sim crossings/crossings.toml otra --corner ff_1v9_cold_lowrc -j 8`` (14 s)

::

    otra ff_1v9_cold_lowrc: rinp=101.66, rinn=157.52, tp2m=12.866, tn2m=11.051, fup=1.3852e+07, fun=1.3412e+07, php=237.19, phn=-116.15, iq=-0.00023863, ipd=-2.6416e-09, voutpd=0.00018587, vgp=0.38995, vgn=0.38995, vcmpin=0.38916, rin_ohm=157.52, inner_pm_deg=63.846, inner_ugf_mhz=13.412, inner_gain_2mhz=11.051, iq_ua=238.63, ipd_na=2.6416, vout_pd_mv=0.18587, vg_err_mv=0.793
    row otra_rin, met on the schematic: 157.5207 ohm (at most 300) at ff_1v9_cold_lowrc
    row otra_inner_stability, met on the schematic: 63.8461 deg (at least 45) at ff_1v9_cold_lowrc

``signoff sim crossings/crossings.toml bias --corner ff_1v9_cold_lowrc -j 8`` (3 s)

::

    bias ff_1v9_cold_lowrc: vcm_v=0.38916, vc_v=1.2394, vc1_v=1.114, vc2_v=1.3229, vcarcm_v=0.21111, vth_v=0.63817, dvc_mv=208.95, vth_vcm_mv=249.01, vt_rep=0.45316, vc1_ov_mv=271.67, vdd_v=1.9, feed_vdsat=0.085313, feed_margin_mv=491.75, ceiling_mv=377.06, iq=0.00012925, ipd=4.6188e-10, ibo=1.0218e-05, iba=1.0218e-05, ibc=1.0218e-05, iq_ua=129.25, ipd_na=0.46188, ib_otra_ua=10.218, ib_adder_ua=10.218, ib_comp_ua=10.218, t_vcm=2.4832e-06, t_vc=2.4301e-06, t_vc1=2.4361e-06, t_vc2=2.4261e-06, t_vcarcm=2.6616e-06, t_vth=2.4679e-06 and 15 more
    row vcm_driver_stability, met on the schematic: 104.256 deg (at least 45) at ff_1v9_cold_lowrc

``signoff sim crossings/crossings.toml adder --corner ff_1v9_cold_lowrc -j 8`` (4 s)

::

    adder ff_1v9_cold_lowrc: iadd=-5.061e-05, iaddpd=-4.6821e-10, iq_ua=50.61, ipd_na=0.46821, gp_lo=1.1439, gp_hi=1.3423, gn_lo=1.3423, gn_hi=1.1439, gp_mid=1.2431, gn_mid=1.2431, vc_v=1.2394, vcarcm_v=0.21111, gain_p=0.99165, gain_n=0.99165, gain=0.99165, gp_err_mv=3.684, src_margin_mv=470.56, vt_follower=1.038, carp_v=0.21111, follower_ov_mv=-5.9806, h0=0.99167, bw=1.1795e+08, bw_mhz=117.95

``signoff sim crossings/crossings.toml lpf --corner ff_1v9_cold_lowrc -j 8`` (1 s)

::

    lpf ff_1v9_cold_lowrc: t_tau=3.4037e-05, tau_us=24.027

``signoff sim crossings/crossings.toml comparator --corner ff_1v9_cold_lowrc -j 8`` (37 s)

::

    comparator ff_1v9_cold_lowrc: inp_up=0.65025, inn_up=0.63853, inp_dn=0.62645, inn_dn=0.63808, hyst_mv=23.805, trip_up_mv=11.72, trip_dn_mv=-11.634
    comparator ff_1v9_cold_lowrc mismatch: inp_up=0.6213..0.68857(sigma 0.0156), inn_up=0.61117..0.67405(sigma 0.0149), inp_dn=0.59826..0.66189(sigma 0.0149), inn_dn=0.61075..0.67332(sigma 0.0148), hyst_mv=20.318..27.138(sigma 1.75), trip_up_mv=6.54..17.723(sigma 2.41), trip_dn_mv=-15.572..-7.2948(sigma 2.01)
    row hysteresis, met on the schematic: 23.8051 mV (at least 15, at most 35) at ff_1v9_cold_lowrc
    row hysteresis_mismatch, met on the schematic: 20.3184 mV (at least 15, at most 35) at ff_1v9_cold_lowrc sample 22; 30 values from 20.318 to 27.138

``signoff sim crossings/crossings.toml dc_v1 --corner ff_1v9_cold_lowrc -j 8`` (22 s)

::

    dc_v1 ff_1v9_cold_lowrc: feed_margin_mv=491.75, source_margin_mv=470.56, vcarcm_mv=211.11, nonlin_pct=1.1567, gain_err_pct=13.936, headroom_mv=88.597
    row linearity, met on the schematic: 1.15674 % (at most 3) at ff_1v9_cold_lowrc
    row headroom, met on the schematic: 88.5972 mV (at least 50) at ff_1v9_cold_lowrc

``signoff sim crossings/crossings.toml loop --corner ff_1v9_cold_lowrc -j 8`` (6 s)

::

    loop ff_1v9_cold_lowrc: f_unity=1.3411e+07, phase_unity=-121.51, loop_dc=405.69, pm_deg=58.492, ugf_mhz=13.411, loop_dc_db=52.164
    row stability, met on the schematic: 58.4923 deg (at least 45) at ff_1v9_cold_lowrc

``signoff sim crossings/crossings.toml bw --corner ff_1v9_cold_lowrc -j 8`` (6 s)

::

    bw ff_1v9_cold_lowrc: gain_lf=1.7821, f3db=1.1251e+07, bw_mhz=11.251, gain_lf_db=5.0187
    row bandwidth, met on the schematic: 11.25085 MHz (at least 4) at ff_1v9_cold_lowrc
    row bandwidth_stretch, met on the schematic: 11.25085 MHz (at least 8) at ff_1v9_cold_lowrc

``signoff sim crossings/crossings.toml otra --corner ss_1v9_cold -j 8`` (15 s)

::

    otra ss_1v9_cold: rinp=141.87, rinn=156.9, tp2m=10.832, tn2m=9.9392, fup=1.387e+07, fun=1.3193e+07, php=-113.42, phn=-109.46, iq=-0.00023884, ipd=-6.603e-09, voutpd=0.0001262, vgp=0.50252, vgn=0.50252, vcmpin=0.50184, rin_ohm=156.9, inner_pm_deg=66.582, inner_ugf_mhz=13.193, inner_gain_2mhz=9.9392, iq_ua=238.84, ipd_na=6.603, vout_pd_mv=0.1262, vg_err_mv=0.6804
    row otra_rin, met on the schematic: 156.8967 ohm (at most 300) at ss_1v9_cold
    row otra_inner_stability, met on the schematic: 66.5815 deg (at least 45) at ss_1v9_cold

``signoff sim crossings/crossings.toml bias --corner ss_1v9_cold -j 8`` (3 s)

::

    bias ss_1v9_cold: vcm_v=0.50184, vc_v=1.3798, vc1_v=1.2156, vc2_v=1.4894, vcarcm_v=0.31619, vth_v=0.76519, dvc_mv=273.79, vth_vcm_mv=263.35, vt_rep=0.49234, vc1_ov_mv=221.43, vdd_v=1.9, feed_vdsat=0.086239, feed_margin_mv=324.36, ceiling_mv=210.59, iq=0.0001322, ipd=2.6977e-11, ibo=1.0201e-05, iba=1.0201e-05, ibc=1.0201e-05, iq_ua=132.2, ipd_na=0.026977, ib_otra_ua=10.201, ib_adder_ua=10.201, ib_comp_ua=10.201, t_vcm=2.6634e-06, t_vc=2.5835e-06, t_vc1=2.5937e-06, t_vc2=2.5782e-06, t_vcarcm=2.8267e-06, t_vth=2.6449e-06 and 15 more
    row vcm_driver_stability, met on the schematic: 103.526 deg (at least 45) at ss_1v9_cold

``signoff sim crossings/crossings.toml adder --corner ss_1v9_cold -j 8`` (5 s)

::

    adder ss_1v9_cold: iadd=-5.0263e-05, iaddpd=-3.4743e-11, iq_ua=50.263, ipd_na=0.034743, gp_lo=1.2812, gp_hi=1.4795, gn_lo=1.4795, gn_hi=1.2812, gp_mid=1.3804, gn_mid=1.3804, vc_v=1.3798, vcarcm_v=0.31619, gain_p=0.99134, gain_n=0.99134, gain=0.99134, gp_err_mv=0.601, src_margin_mv=332.75, vt_follower=1.0678, carp_v=0.31619, follower_ov_mv=-3.6129, h0=0.99139, bw=1.1498e+08, bw_mhz=114.97

``signoff sim crossings/crossings.toml lpf --corner ss_1v9_cold -j 8`` (2 s)

::

    lpf ss_1v9_cold: t_tau=4.9426e-05, tau_us=39.416

``signoff sim crossings/crossings.toml comparator --corner ss_1v9_cold -j 8`` (41 s)

::

    comparator ss_1v9_cold: inp_up=0.77741, inn_up=0.76557, inp_dn=0.75317, inn_dn=0.7651, hyst_mv=24.235, trip_up_mv=11.832, trip_dn_mv=-11.927
    comparator ss_1v9_cold mismatch: inp_up=0.74148..0.82483(sigma 0.0193), inn_up=0.73119..0.81001(sigma 0.0186), inp_dn=0.71791..0.79755(sigma 0.0186), inn_dn=0.73045..0.80941(sigma 0.0185), hyst_mv=20.631..27.599(sigma 1.83), trip_up_mv=6.6..18.017(sigma 2.48), trip_dn_mv=-15.97..-7.3349(sigma 2.03)
    row hysteresis, met on the schematic: 24.2354 mV (at least 15, at most 35) at ss_1v9_cold
    row hysteresis_mismatch, met on the schematic: 20.6305 mV (at least 15, at most 35) at ss_1v9_cold sample 22; 30 values from 20.631 to 27.599

``signoff sim crossings/crossings.toml dc_v1 --corner ss_1v9_cold -j 8`` (26 s)

::

    dc_v1 ss_1v9_cold: feed_margin_mv=324.36, source_margin_mv=332.75, vcarcm_mv=316.19, nonlin_pct=0.37829, gain_err_pct=-12.316, headroom_mv=79.69
    row linearity, met on the schematic: 0.378295 % (at most 3) at ss_1v9_cold
    row headroom, met on the schematic: 79.6899 mV (at least 50) at ss_1v9_cold

``signoff sim crossings/crossings.toml loop --corner ss_1v9_cold -j 8`` (7 s)

::

    loop ss_1v9_cold: f_unity=1.2427e+07, phase_unity=-114.55, loop_dc=511.72, pm_deg=65.451, ugf_mhz=12.427, loop_dc_db=54.181
    row stability, met on the schematic: 65.4506 deg (at least 45) at ss_1v9_cold

``signoff sim crossings/crossings.toml bw --corner ss_1v9_cold -j 8`` (5 s)

::

    bw ss_1v9_cold: gain_lf=1.3712, f3db=1.5212e+07, bw_mhz=15.212, gain_lf_db=2.7422
    row bandwidth, met on the schematic: 15.21234 MHz (at least 4) at ss_1v9_cold
    row bandwidth_stretch, met on the schematic: 15.21234 MHz (at least 8) at ss_1v9_cold

``signoff sim crossings/crossings.toml otra --corner sf_1v7_cold -j 8`` (10 s)

::

    otra sf_1v7_cold: rinp=137.07, rinn=169.3, tp2m=10.748, tn2m=9.6698, fup=1.329e+07, fun=1.2777e+07, php=-117.48, phn=-112.57, iq=-0.00023024, ipd=-6.9846e-09, voutpd=0.00014329, vgp=0.44047, vgn=0.44046, vcmpin=0.43924, rin_ohm=169.3, inner_pm_deg=62.516, inner_ugf_mhz=12.777, inner_gain_2mhz=9.6698, iq_ua=230.24, ipd_na=6.9846, vout_pd_mv=0.14329, vg_err_mv=1.2318
    row otra_rin, met on the schematic: 169.2984 ohm (at most 300) at sf_1v7_cold
    row otra_inner_stability, met on the schematic: 62.5159 deg (at least 45) at sf_1v7_cold

``signoff sim crossings/crossings.toml bias --corner sf_1v7_cold -j 8`` (2 s)

::

    bias sf_1v7_cold: vcm_v=0.43924, vc_v=1.2675, vc1_v=1.1221, vc2_v=1.3644, vcarcm_v=0.1758, vth_v=0.68595, dvc_mv=242.28, vth_vcm_mv=246.72, vt_rep=0.44501, vc1_ov_mv=237.9, vdd_v=1.7, feed_vdsat=0.085668, feed_margin_mv=249.9, ceiling_mv=135.57, iq=0.00012795, ipd=2.0937e-11, ibo=9.8773e-06, iba=9.8773e-06, ibc=9.8773e-06, iq_ua=127.95, ipd_na=0.020937, ib_otra_ua=9.8773, ib_adder_ua=9.8773, ib_comp_ua=9.8773, t_vcm=2.5733e-06, t_vc=2.5067e-06, t_vc1=2.5147e-06, t_vc2=2.5022e-06, t_vcarcm=2.7599e-06, t_vth=2.5563e-06 and 15 more
    row vcm_driver_stability, met on the schematic: 104.364 deg (at least 45) at sf_1v7_cold

``signoff sim crossings/crossings.toml adder --corner sf_1v7_cold -j 8`` (5 s)

::

    adder sf_1v7_cold: iadd=-4.8465e-05, iaddpd=-2.9315e-11, iq_ua=48.465, ipd_na=0.029315, gp_lo=1.1723, gp_hi=1.3705, gn_lo=1.3705, gn_hi=1.1723, gp_mid=1.2715, gn_mid=1.2715, vc_v=1.2675, vcarcm_v=0.1758, gain_p=0.99108, gain_n=0.99108, gain=0.99108, gp_err_mv=3.949, src_margin_mv=243.07, vt_follower=1.1016, carp_v=0.1758, follower_ov_mv=-5.9153, h0=0.99114, bw=1.1011e+08, bw_mhz=110.11

``signoff sim crossings/crossings.toml lpf --corner sf_1v7_cold -j 8`` (1 s)

::

    lpf sf_1v7_cold: t_tau=4.1366e-05, tau_us=31.356

``signoff sim crossings/crossings.toml comparator --corner sf_1v7_cold -j 8`` (36 s)

::

    comparator sf_1v7_cold: inp_up=0.69816, inn_up=0.68631, inp_dn=0.67396, inn_dn=0.68581, hyst_mv=24.197, trip_up_mv=11.851, trip_dn_mv=-11.852
    comparator sf_1v7_cold mismatch: inp_up=0.66621..0.74013(sigma 0.0171), inn_up=0.65605..0.72545(sigma 0.0163), inp_dn=0.64295..0.71315(sigma 0.0164), inn_dn=0.65559..0.72488(sigma 0.0163), hyst_mv=20.395..27.313(sigma 1.81), trip_up_mv=6.4425..18.151(sigma 2.54), trip_dn_mv=-15.645..-7.1043(sigma 2.05)
    row hysteresis, met on the schematic: 24.1965 mV (at least 15, at most 35) at sf_1v7_cold
    row hysteresis_mismatch, met on the schematic: 20.3954 mV (at least 15, at most 35) at sf_1v7_cold sample 22; 30 values from 20.395 to 27.313

``signoff sim crossings/crossings.toml dc_v1 --corner sf_1v7_cold -j 8`` (23 s)

::

    dc_v1 sf_1v7_cold: feed_margin_mv=249.9, source_margin_mv=243.07, vcarcm_mv=175.8, nonlin_pct=0.89592, gain_err_pct=-1.0389, headroom_mv=77.816
    row linearity, met on the schematic: 0.895915 % (at most 3) at sf_1v7_cold
    row headroom, met on the schematic: 77.8155 mV (at least 50) at sf_1v7_cold

``signoff sim crossings/crossings.toml loop --corner sf_1v7_cold -j 8`` (7 s)

::

    loop sf_1v7_cold: f_unity=1.301e+07, phase_unity=-120.27, loop_dc=462.85, pm_deg=59.728, ugf_mhz=13.01, loop_dc_db=53.309
    row stability, met on the schematic: 59.7282 deg (at least 45) at sf_1v7_cold

``signoff sim crossings/crossings.toml bw --corner sf_1v7_cold -j 8`` (7 s)

::

    bw sf_1v7_cold: gain_lf=1.5474, f3db=1.73e+07, bw_mhz=17.3, gain_lf_db=3.7923
    row bandwidth, met on the schematic: 17.30027 MHz (at least 4) at sf_1v7_cold
    row bandwidth_stretch, met on the schematic: 17.30027 MHz (at least 8) at sf_1v7_cold

``signoff sim crossings/crossings.toml otra --corner fs_1v7_cold -j 8`` (10 s)

::

    otra fs_1v7_cold: rinp=149, rinn=188.12, tp2m=9.923, tn2m=8.7865, fup=1.1579e+07, fun=1.1017e+07, php=-118.72, phn=-114.06, iq=-0.00023169, ipd=-8.9762e-09, voutpd=0.00019483, vgp=0.43921, vgn=0.4392, vcmpin=0.4384, rin_ohm=188.12, inner_pm_deg=61.284, inner_ugf_mhz=11.017, inner_gain_2mhz=8.7865, iq_ua=231.69, ipd_na=8.9762, vout_pd_mv=0.19483, vg_err_mv=0.8141
    row otra_rin, met on the schematic: 188.1152 ohm (at most 300) at fs_1v7_cold
    row otra_inner_stability, met on the schematic: 61.2842 deg (at least 45) at fs_1v7_cold

``signoff sim crossings/crossings.toml bias --corner fs_1v7_cold -j 8`` (2 s)

::

    bias fs_1v7_cold: vcm_v=0.4384, vc_v=1.3216, vc1_v=1.1766, vc2_v=1.4187, vcarcm_v=0.32483, vth_v=0.69981, dvc_mv=242.1, vth_vcm_mv=261.41, vt_rep=0.50047, vc1_ov_mv=237.73, vdd_v=1.7, feed_vdsat=0.085314, feed_margin_mv=195.98, ceiling_mv=81.298, iq=0.00012985, ipd=1.6091e-10, ibo=9.9342e-06, iba=9.9342e-06, ibc=9.9342e-06, iq_ua=129.85, ipd_na=0.16091, ib_otra_ua=9.9342, ib_adder_ua=9.9342, ib_comp_ua=9.9342, t_vcm=2.5808e-06, t_vc=2.5092e-06, t_vc1=2.517e-06, t_vc2=2.5054e-06, t_vcarcm=2.7426e-06, t_vth=2.5616e-06 and 15 more
    row vcm_driver_stability, met on the schematic: 103.829 deg (at least 45) at fs_1v7_cold

``signoff sim crossings/crossings.toml adder --corner fs_1v7_cold -j 8`` (4 s)

::

    adder fs_1v7_cold: iadd=-4.8688e-05, iaddpd=-1.704e-10, iq_ua=48.688, ipd_na=0.1704, gp_lo=1.2225, gp_hi=1.4206, gn_lo=1.4206, gn_hi=1.2225, gp_mid=1.3216, gn_mid=1.3216, vc_v=1.3216, vcarcm_v=0.32483, gain_p=0.99072, gain_n=0.99072, gain=0.99072, gp_err_mv=0.048, src_margin_mv=192.7, vt_follower=1.0044, carp_v=0.32483, follower_ov_mv=-7.6637, h0=0.99084, bw=1.1279e+08, bw_mhz=112.79

``signoff sim crossings/crossings.toml lpf --corner fs_1v7_cold -j 8`` (1 s)

::

    lpf fs_1v7_cold: t_tau=4.1369e-05, tau_us=31.359

``signoff sim crossings/crossings.toml comparator --corner fs_1v7_cold -j 8`` (38 s)

::

    comparator fs_1v7_cold: inp_up=0.7115, inn_up=0.69997, inp_dn=0.68802, inn_dn=0.69973, hyst_mv=23.485, trip_up_mv=11.535, trip_dn_mv=-11.716
    comparator fs_1v7_cold mismatch: inp_up=0.67893..0.75338(sigma 0.0171), inn_up=0.6691..0.73903(sigma 0.0164), inp_dn=0.65638..0.72734(sigma 0.0164), inn_dn=0.66866..0.73871(sigma 0.0164), hyst_mv=20.082..26.321(sigma 1.65), trip_up_mv=6.4031..17.564(sigma 2.4), trip_dn_mv=-15.229..-7.1432(sigma 1.95)
    row hysteresis, met on the schematic: 23.4855 mV (at least 15, at most 35) at fs_1v7_cold
    row hysteresis_mismatch, met on the schematic: 20.0817 mV (at least 15, at most 35) at fs_1v7_cold sample 22; 30 values from 20.082 to 26.321

``signoff sim crossings/crossings.toml dc_v1 --corner fs_1v7_cold -j 8`` (21 s)

::

    dc_v1 fs_1v7_cold: feed_margin_mv=195.98, source_margin_mv=192.7, vcarcm_mv=324.83, nonlin_pct=0.67726, gain_err_pct=-1.2552, headroom_mv=78.322
    row linearity, met on the schematic: 0.677257 % (at most 3) at fs_1v7_cold
    row headroom, met on the schematic: 78.3219 mV (at least 50) at fs_1v7_cold

``signoff sim crossings/crossings.toml loop --corner fs_1v7_cold -j 8`` (8 s)

::

    loop fs_1v7_cold: f_unity=1.2827e+07, phase_unity=-123.29, loop_dc=437.75, pm_deg=56.71, ugf_mhz=12.827, loop_dc_db=52.825
    row stability, met on the schematic: 56.7096 deg (at least 45) at fs_1v7_cold

``signoff sim crossings/crossings.toml bw --corner fs_1v7_cold -j 8`` (6 s)

::

    bw fs_1v7_cold: gain_lf=1.5433, f3db=2.2197e+07, bw_mhz=22.197, gain_lf_db=3.7692
    row bandwidth, met on the schematic: 22.1971 MHz (at least 4) at fs_1v7_cold
    row bandwidth_stretch, met on the schematic: 22.1971 MHz (at least 8) at fs_1v7_cold

``signoff sim crossings/crossings.toml system --corner fast_hot --at fcar=1e4 -j 8`` (101 s)

::

    system fast_hot fcar=10000.0: demod_off_max=1.3807, vcm_off=0.41029, demod_off_mv=970.46, demod_mv=83.986, flag_errors=0, vcm_ripple_mv=0.0055949
    system fast_hot fcar=10000.0 square=1: demod_off_max=1.8171, vcm_off=0.41027, demod_off_mv=1406.8, demod_mv=164.54, flag_errors=0, vcm_ripple_mv=3.38e-06
    row function_typical, met on the schematic: 83.9858 mV (at least 72, at most 88) at fast_hot fcar=10000.0
    row function, met on the schematic: 83.9858 mV (at least 60, at most 100) at fast_hot fcar=10000.0
    row flag, met on the schematic: 0 (at most 0) at fast_hot fcar=10000.0
    row flag_square, met on the schematic: 0 (at most 0) at fast_hot fcar=10000.0 square=1
    row vcm_ripple, met on the schematic: 0.00559494 mV (at most 1) at fast_hot fcar=10000.0

``signoff sim crossings/crossings.toml system --corner fast_hot --samples 8 -j 8`` (383 s)

::

    system fast_hot: demod_off_max=1.1958, vcm_off=0.41031, demod_off_mv=785.46, demod_mv=81.839, flag_errors=0, vcm_ripple_mv=0.56088
    system fast_hot square=1: demod_off_max=1.8291, vcm_off=0.41027, demod_off_mv=1418.9, demod_mv=162.74, flag_errors=0, vcm_ripple_mv=2.4808
    system fast_hot mismatch: demod_off_max=1.1299..1.2738(sigma 0.0456), vcm_off=0.40269..0.43079(sigma 0.00905), demod_off_mv=703.12..871.13(sigma 52.3), demod_mv=66.695..95.241(sigma 8.56), flag_errors=0, vcm_ripple_mv=0.52564..0.58311(sigma 0.0183)
    row function_typical, met on the schematic: 81.8391 mV (at least 72, at most 88) at fast_hot
    row function, met on the schematic: 81.8391 mV (at least 60, at most 100) at fast_hot
    row flag, met on the schematic: 0 (at most 0) at fast_hot
    row flag_square, met on the schematic: 0 (at most 0) at fast_hot square=1
    row vcm_ripple, met on the schematic: 0.560878 mV (at most 1) at fast_hot

``signoff sim crossings/crossings.toml system --corner fast_hot --at square=1 --samples 8 -j 8`` (336 s)

::

    system fast_hot square=1.0: demod_off_max=1.8291, vcm_off=0.41027, demod_off_mv=1418.9, demod_mv=162.74, flag_errors=0, vcm_ripple_mv=2.4808
    system fast_hot square=1.0 mismatch: demod_off_max=1.8228..1.8336(sigma 0.00315), vcm_off=0.40265..0.43076(sigma 0.00906), demod_off_mv=1392.1..1430.9(sigma 12), demod_mv=147.23..175.47(sigma 8.66), flag_errors=0, vcm_ripple_mv=2.2622..2.4905(sigma 0.0784)
    row function_typical, missed on the schematic: 162.738 mV (at least 72, at most 88) at fast_hot square=1.0
    row function, missed on the schematic: 162.738 mV (at least 60, at most 100) at fast_hot square=1.0
    row flag, met on the schematic: 0 (at most 0) at fast_hot square=1.0
    row flag_square, met on the schematic: 0 (at most 0) at fast_hot square=1.0
    row vcm_ripple, missed on the schematic: 2.48075 mV (at most 1) at fast_hot square=1.0
    exit 1: 

``signoff sim crossings/crossings.toml system --corner slow_hot --samples 8 -j 8`` (279 s)

::

    system slow_hot: demod_off_max=0.93518, vcm_off=0.51972, demod_off_mv=415.46, demod_mv=64.585, flag_errors=0, vcm_ripple_mv=0.301
    system slow_hot square=1: demod_off_max=1.5492, vcm_off=0.51971, demod_off_mv=1029.5, demod_mv=126.27, flag_errors=0, vcm_ripple_mv=1.4954
    system slow_hot mismatch: demod_off_max=0.88874..0.98147(sigma 0.0262), vcm_off=0.51037..0.54514(sigma 0.0112), demod_off_mv=366.76..471.1(sigma 32.3), demod_mv=53.493..74.64(sigma 6.34), flag_errors=0, vcm_ripple_mv=0.20792..0.34236(sigma 0.0453)
    row function_typical, missed on the schematic: 64.5854 mV (at least 72, at most 88) at slow_hot
    row function, met on the schematic: 64.5854 mV (at least 60, at most 100) at slow_hot
    row flag, met on the schematic: 0 (at most 0) at slow_hot
    row flag_square, met on the schematic: 0 (at most 0) at slow_hot square=1
    row vcm_ripple, met on the schematic: 0.300997 mV (at most 1) at slow_hot
    exit 1: 

``signoff sim crossings/crossings.toml system --corner slow_cold_lowrc --samples 8 -j 8`` (423 s)

::

    system slow_cold_lowrc: demod_off_max=1.3839, vcm_off=0.36952, demod_off_mv=1014.4, demod_mv=92.712, flag_errors=0, vcm_ripple_mv=0.47756
    system slow_cold_lowrc square=1: demod_off_max=1.6202, vcm_off=0.36952, demod_off_mv=1250.7, demod_mv=182.93, flag_errors=0, vcm_ripple_mv=3.0926
    system slow_cold_lowrc mismatch: demod_off_max=1.3333..1.4305(sigma 0.0285), vcm_off=0.36142..0.3909(sigma 0.00963), demod_off_mv=942.35..1069.1(sigma 36.5), demod_mv=79.937..103.99(sigma 7.27), flag_errors=0, vcm_ripple_mv=0.4424..0.49525(sigma 0.0171)
    row function_typical, missed on the schematic: 92.7118 mV (at least 72, at most 88) at slow_cold_lowrc
    row function, met on the schematic: 92.7118 mV (at least 60, at most 100) at slow_cold_lowrc
    row flag, met on the schematic: 0 (at most 0) at slow_cold_lowrc
    row flag_square, met on the schematic: 0 (at most 0) at slow_cold_lowrc square=1
    row vcm_ripple, met on the schematic: 0.477563 mV (at most 1) at slow_cold_lowrc
    exit 1: 

``signoff sim crossings/crossings.toml offset --corner typical --samples 200 -j 8`` (30 s)

::

    offset typical mismatch: vos_mv=-12.881..13.169(sigma 4.62)
    row offset, met on the schematic: -14.95284 mV (at least -20, at most 20) at typical, 3sigma of 200 samples; 2 values from -14.953 to 12.753
