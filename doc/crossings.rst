Crossings
=========

The channel is signed off at three corners (tt, ss_cold and ff_hot). The specification's ranges
also allow the crossings below, which CI does not run. Each block's shortest bench is run once at
each of them by ``make crossings``, which runs ``signoff sim`` on bench/crossings.toml (the
channel's configuration with these corners added), with the drawn core extracted as in CI, and then
writes this page with bench/crossings_report.py. The figures below come from make crossings at
commit 926ddd9. The offset bench runs its 30 mismatch samples, and the power bench runs at the
three signed corners as well, for the datasheet's power over the range. Everything below this
paragraph is generated from those runs' output, so the figures are exactly those printed, at the
corner or crossing named in each column. A row's verdict covers only the corners and crossings of
its bench's runs here. signoff calls a run "on the schematic" when any block in it is a schematic;
here the bias, mux and comparator are, and the core is extracted. The power row of the
specification binds at 1.8 V and 27 C (tt) only, so its verdicts at the other corners and
crossings, printed because the runs were asked for them, judge nothing.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Name
     - Conditions
   * - ff_hot_low_supply
     - ff, 1.62 V, 85 C, res and cap low
   * - ff_cold_high_passives
     - ff, 1.98 V, -40 C, res and cap high
   * - ss_hot_low_passives
     - ss, 1.62 V, 85 C, res and cap low
   * - ss_cold_high_supply
     - ss, 1.98 V, -40 C, res and cap high

trim
----

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ff_cold_high_passives
     - ss_hot_low_passives
     - ss_cold_high_supply
   * - code
     - 29
     - 1
     - 29
     - 1
   * - done
     - 1
     - 1
     - 1
     - 1
   * - v0_volts
     - 0.69835
     - 0.69859
     - 0.69871
     - 0.69858
   * - z_mohm
     - 2.0009
     - 2.0006
     - 2.0011
     - 2.0019
   * - z2_mohm
     - 0.20015
     - 0.20004
     - 0.2002
     - 0.20022
   * - cpu_s
     - 131.9
     - 147.5
     - 127.3
     - 139.7

ac
--

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ff_cold_high_passives
     - ss_hot_low_passives
     - ss_cold_high_supply
   * - code
     - 29
     - 1
     - 29
     - 1
   * - bw
     - 1.2803e+05
     - 99888
     - 1.2773e+05
     - 1.0021e+05
   * - bw_khz
     - 128.03
     - 99.888
     - 127.73
     - 100.21
   * - zdc_mohm
     - 2.0009
     - 2
     - 2.0012
     - 2.0002
   * - peak_db
     - 0
     - 0.0029663
     - 0
     - 0
   * - bw2
     - 1.5386e+05
     - 1.2394e+05
     - 1.5375e+05
     - 1.2333e+05
   * - bw2_khz
     - 153.86
     - 123.94
     - 153.75
     - 123.33
   * - zdc2_mohm
     - 0.20011
     - 0.19996
     - 0.20019
     - 0.19999
   * - peak2_db
     - 0
     - 0
     - 0
     - 0
   * - zout_r0_ohm_source
     - 70.122
     - 153.6
     - 63.159
     - 155.4
   * - zout_l_mh_source
     - 1.9832
     - 5.3223
     - 1.8105
     - 5.2159
   * - zout_rhf_kohm_source
     - 9.4835
     - 18.811
     - 9.4594
     - 18.685
   * - zout_c_pf_source
     - 3.256
     - 3.4785
     - 3.2758
     - 3.496
   * - zout_misfit_pct_source
     - 60.1
     - 71.3
     - 62.4
     - 71.2
   * - zout_r0_ohm_pad
     - 70.123
     - 153.61
     - 63.16
     - 155.41
   * - zout_l_mh_pad
     - 0.6512
     - 2.405
     - 0.61062
     - 2.2621
   * - zout_rhf_kohm_pad
     - 7.3431
     - 10.944
     - 7.4084
     - 11.176
   * - zout_c_pf_pad
     - 2.943
     - 2.9977
     - 2.965
     - 3.0208
   * - zout_misfit_pct_pad
     - 44
     - 52.8
     - 46.1
     - 51.3
   * - zout_r0_ohm_source070
     - 67.595
     - 140.27
     - 60.686
     - 142.08
   * - zout_l_mh_source070
     - 1.9101
     - 4.8576
     - 1.7393
     - 4.763
   * - zout_rhf_kohm_source070
     - 9.3683
     - 18.462
     - 9.3621
     - 18.334
   * - zout_c_pf_source070
     - 3.2699
     - 3.4977
     - 3.2912
     - 3.5165
   * - zout_misfit_pct_source070
     - 59.9
     - 71.2
     - 62.3
     - 71
   * - zout_r0_ohm_pad070
     - 67.597
     - 140.28
     - 60.688
     - 142.09
   * - zout_l_mh_pad070
     - 0.62624
     - 2.1944
     - 0.58643
     - 2.0652
   * - zout_rhf_kohm_pad070
     - 7.2781
     - 10.826
     - 7.3518
     - 11.051
   * - zout_c_pf_pad070
     - 2.9567
     - 3.0169
     - 2.9803
     - 3.0412
   * - zout_misfit_pct_pad070
     - 43.8
     - 52.4
     - 45.9
     - 50.7

noise
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ff_cold_high_passives
     - ss_hot_low_passives
     - ss_cold_high_supply
   * - code
     - 29
     - 1
     - 29
     - 1
   * - rnoise_ratio
     - 0.026774
     - 0.022949
     - 0.026774
     - 0.022949
   * - in_sim_fa
     - 86.535
     - 99.819
     - 84.284
     - 99.531
   * - in_fa
     - 131.81
     - 128.06
     - 130.33
     - 127.82
   * - rf_mohm
     - 2.001
     - 2.0007
     - 2.0013
     - 2.002
   * - in2_sim_pa
     - 0.85314
     - 0.98281
     - 0.83059
     - 0.98091
   * - in2_pa
     - 0.90922
     - 1.015
     - 0.88807
     - 1.0132
   * - rf2_mohm
     - 0.20015
     - 0.20004
     - 0.2002
     - 0.20022

power
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low_supply
     - ff_cold_high_passives
     - ss_hot_low_passives
     - ss_cold_high_supply
   * - supply_early
     - 1.8
     - 1.62
     - 1.98
     - 1.62
     - 1.98
     - 1.62
     - 1.98
   * - level
     - 1.803e-08..1.8
     - 1.2231e-08..1.62
     - 2.5811e-08..1.98
     - 2.3571e-08..1.62
     - 1.381e-08..1.98
     - 2.9373e-08..1.62
     - 1.688e-08..1.98
   * - supply
     - 1.8
     - 1.62
     - 1.98
     - 1.62
     - 1.98
     - 1.62
     - 1.98
   * - current
     - -1.0976e-05
     - -6.0816e-06
     - -1.8311e-05
     - -1.7251e-05
     - -6.7208e-06
     - -1.7169e-05
     - -6.6627e-06
   * - p_uw
     - 19.757
     - 9.8523
     - 36.255
     - 27.947
     - 13.307
     - 27.813
     - 13.192
   * - supply2
     - 1.8
     - 1.62
     - 1.98
     - 1.62
     - 1.98
     - 1.62
     - 1.98
   * - current2
     - -1.5903e-05
     - -8.7857e-06
     - -2.6587e-05
     - -2.5189e-05
     - -9.6219e-06
     - -2.509e-05
     - -9.548e-06
   * - p2_uw
     - 28.626
     - 14.233
     - 52.642
     - 40.807
     - 19.051
     - 40.646
     - 18.905
   * - decision_level
     - 1.8
     - 1.62
     - 1.98
     - 1.62
     - 1.98
     - 1.62
     - 1.98

startup
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ff_cold_high_passives
     - ss_hot_low_passives
     - ss_cold_high_supply
   * - t_ramp_fast_us
     - 0.039626
     - 0.28826
     - 0.09107
     - 0.40143
   * - i_ramp_fast_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_ramp_slow_us
     - 0
     - 0
     - 0
     - 0
   * - i_ramp_slow_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_knock_us
     - 0.97577
     - 13.227
     - 0.97566
     - 17.864
   * - i_knock_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_push_us
     - 6.4932
     - 11.75
     - 8.5374
     - 15.98
   * - i_push_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_dip_us
     - 0.22852
     - 0.36272
     - 0.41945
     - 0.70271
   * - i_dip_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_dropout_us
     - 0.31529
     - 0.51112
     - 0.39577
     - 0.50966
   * - i_dropout_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_us
     - 6.4932
     - 13.227
     - 8.5374
     - 17.864
   * - i_ua
     - 1.5977
     - 0.58405
     - 1.5951
     - 0.58095

inl
---

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ff_cold_high_passives
     - ss_hot_low_passives
     - ss_cold_high_supply
   * - code
     - 29
     - 1
     - 29
     - 1
   * - at_out
     - 0.19921..1.1998
     - 0.19972..1.1999
     - 0.19954..1.2002
     - 0.19969..1.2003
   * - at_in
     - 0.69814..0.69826
     - 0.69903..0.69918
     - 0.6985..0.6986
     - 0.69902..0.69917
   * - inl_pct
     - 0.00245
     - 0.00897
     - 0.00425
     - 0.02331

comp
----

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ff_cold_high_passives
     - ss_hot_low_passives
     - ss_cold_high_supply
   * - zero
     - 0.69846
     - 0.69879
     - 0.69881
     - 0.69878
   * - drawn
     - 1.0896
     - 1.4154
     - 1.0902
     - 1.4155
   * - diff_read
     - -0.0021379..0.001856
     - -0.0020215..0.0020442
     - -0.0022458..0.0017442
     - -0.0018504..0.0021991
   * - comp_read
     - -1.2486e-05..1.62
     - -3.2129e-07..1.98
     - -1.1978e-05..1.62
     - -3.5829e-07..1.9801
   * - first_mv_source
     - 1.856
     - 2.0442
     - 1.7442
     - 2.1991
   * - second_mv_source
     - -2.1333
     - -2.0215
     - -2.2425
     - -1.8504
   * - p2mv_ok_source
     - 1
     - 1
     - 1
     - 1
   * - m2mv_ok_source
     - 1
     - 1
     - 1
     - 1
   * - vos_mv_source
     - 0.15874
     - 0.03375
     - 0.048378
     - -0.10857
   * - hyst_mv_source
     - 0.24241
     - 0.19891
     - 0.24228
     - 0.19882
   * - first_mv_pad
     - 1.856
     - 2.0371
     - 1.7442
     - 2.1931
   * - second_mv_pad
     - -2.1379
     - -1.8346
     - -2.2458
     - -1.6741
   * - p2mv_ok_pad
     - 1
     - 1
     - 1
     - 1
   * - m2mv_ok_pad
     - 1
     - 1
     - 1
     - 1
   * - vos_mv_pad
     - 0.0089756
     - 0.033773
     - 0.04837
     - -0.10856
   * - hyst_mv_pad
     - 0.54197
     - 0.19899
     - 0.24232
     - 0.1989
   * - p2mv_ok
     - 1
     - 1
     - 1
     - 1
   * - m2mv_ok
     - 1
     - 1
     - 1
     - 1
   * - vos_mv
     - 0.15874
     - 0.033773
     - 0.048378
     - -0.10857

inl2
----

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ff_cold_high_passives
     - ss_hot_low_passives
     - ss_cold_high_supply
   * - code
     - 29
     - 1
     - 29
     - 1
   * - at_out
     - 0.19837..1.199
     - 0.19946..1.1995
     - 0.19864..1.1994
     - 0.19943..1.1999
   * - at_in
     - 0.69845..0.69874
     - 0.69912..0.6996
     - 0.69877..0.69903
     - 0.69911..0.69959
   * - inl_pct
     - 0.00545
     - 0.01214
     - 0.0092
     - 0.02975

range_change
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ff_cold_high_passives
     - ss_hot_low_passives
     - ss_cold_high_supply
   * - code
     - 29
     - 1
     - 29
     - 1
   * - held
     - 0.69814..0.69874
     - 0.69903..0.6996
     - 0.6985..0.69903
     - 0.69902..0.69959
   * - in_held
     - -0.44514..1.8019
     - -0.59145..2.3888
     - -0.515..1.959
     - -0.68044..2.5382
   * - vref_held
     - 0.7..0.70159
     - 0.69877..0.7013
     - 0.6991..0.70152
     - 0.69881..0.70123
   * - vref_high
     - 0.70013..0.70464
     - 0.70016..0.70544
     - 0.70009..0.70313
     - 0.70019..0.70483
   * - vref_low
     - 0.695..0.69987
     - 0.69315..0.6998
     - 0.69553..0.69991
     - 0.69358..0.69974
   * - in_held_up
     - 0.69814
     - 0.69903
     - 0.6985
     - 0.69902
   * - vref_shift_mv_up
     - 0.0001
     - 0
     - -0.0001
     - 0
   * - vref_excursion_mv_up
     - 2.7746
     - 3.5138
     - 2.7815
     - 3.6125
   * - lowest
     - -0.056033..1.62
     - -0.031628..1.98
     - -0.053399..1.62
     - -0.031985..1.98
   * - highest
     - 6.2905e-07..1.6232
     - 3.0856e-07..1.9838
     - 5.7074e-07..1.6226
     - 9.6813e-08..1.9833
   * - in_held_down
     - 0.69858
     - 0.69937
     - 0.69888
     - 0.69936
   * - vref_shift_mv_down
     - 0
     - 0
     - 0
     - 0
   * - vref_excursion_mv_down
     - 4.9982
     - 6.85
     - 4.4723
     - 6.4171
   * - in_held_recovery
     - -0.44514
     - -0.59145
     - -0.515
     - -0.68044
   * - vref_shift_mv_recovery
     - 1.3283
     - -1.2275
     - -0.8954
     - -1.1868
   * - vref_excursion_mv_recovery
     - 4.6434
     - 5.1811
     - 3.127
     - 4.8292
   * - in_held_pushed
     - 1.8019
     - 2.3889
     - 1.959
     - 2.5381
   * - vref_shift_mv_pushed
     - 1.5861
     - 1.3037
     - 1.5193
     - 1.2289
   * - vref_excursion_mv_pushed
     - 3.309
     - 5.4398
     - 2.8662
     - 3.004
   * - t_up_us
     - 3.729
     - 6.218
     - 3.657
     - 6.228
   * - vout_before_up
     - 1.1988
     - 1.1999
     - 1.2002
     - 1.2003
   * - vout_after_up
     - 0.74863
     - 0.7494
     - 0.74898
     - 0.7494
   * - in_before_up
     - 0.69814
     - 0.69903
     - 0.6985
     - 0.69902
   * - t_down_us
     - 7.488
     - 15.317
     - 7.793
     - 14.61
   * - vout_before_down
     - 0.74863
     - 0.7494
     - 0.74898
     - 0.7494
   * - vout_after_down
     - 1.1988
     - 1.1999
     - 1.2002
     - 1.2003
   * - in_before_down
     - 0.69858
     - 0.69937
     - 0.69888
     - 0.69936
   * - t_recovery_us
     - 10.128
     - 13.123
     - 10.375
     - 13.299
   * - vout_before_recovery
     - 1.552 and 7 more
     - 1.9478 and 7 more
     - 1.6014 and 7 more
     - 1.9457 and 7 more

loop
----

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ss_hot_low_passives
     - ss_cold_high_supply
   * - code
     - 29
     - 29
     - 1
   * - fc
     - 2.6186e+05..1.1839e+06
     - 2.7121e+05..1.1924e+06
     - 1.3501e+05..5.5518e+05
   * - phase
     - -120.6..-99.133
     - -120.24..-99.8
     - -116.92..-95.722
   * - pm_deg
     - 70.29
     - 70.632
     - 64.186
   * - pm_min_deg
     - 59.405
     - 59.763
     - 63.081

loop2
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ff_cold_high_passives
     - ss_hot_low_passives
     - ss_cold_high_supply
   * - code
     - 29
     - 1
     - 29
     - 1
   * - fc
     - 1.2272e+06..3.1228e+06
     - 5.6165e+05..1.4743e+06
     - 1.2607e+06..3.2518e+06
     - 5.6193e+05..1.4734e+06
   * - phase
     - -124.21..-105.1
     - -124.03..-94.056
     - -125.51..-105.84
     - -124.65..-95.126
   * - pm_deg
     - 67.52
     - 58.834
     - 66.554
     - 58.319
   * - pm_min_deg
     - 55.794
     - 55.973
     - 54.49
     - 55.35

offset
------

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ff_cold_high_passives
     - ss_hot_low_passives
     - ss_cold_high_supply
   * - early (samples: range, sigma)
     - 0.69622..0.70105(sigma 0.00117)
     - 0.69637..0.70146(sigma 0.00126)
     - 0.69656..0.70139(sigma 0.00116)
     - 0.69636..0.70145(sigma 0.00125)
   * - late (samples: range, sigma)
     - 0.69622..0.70105(sigma 0.00117)
     - 0.69637..0.70146(sigma 0.00126)
     - 0.69656..0.70139(sigma 0.00116)
     - 0.69636..0.70145(sigma 0.00125)
   * - held (samples: range, sigma)
     - 0.69595..0.70078(sigma 0.00117)
     - 0.69669..0.70178(sigma 0.00126)
     - 0.69629..0.70111(sigma 0.00116)
     - 0.69668..0.70176(sigma 0.00125)
   * - vos_out_mv (samples: range, sigma)
     - -3.782..1.0527(sigma 1.17)
     - -3.6346..1.4615(sigma 1.26)
     - -3.4436..1.3891(sigma 1.16)
     - -3.6405..1.4491(sigma 1.25)
   * - ios_na (samples: range, sigma)
     - -1.891..0.52635(sigma 0.587)
     - -1.8173..0.73075(sigma 0.629)
     - -1.7218..0.69455(sigma 0.582)
     - -1.8202..0.72455(sigma 0.626)

Rows
----

Each row's verdict over the crossings, as signoff printed it.

- function_tt: met on the schematic: 2.00194 MOhm (at least 1.94, at most 2.06) at ss_cold_high_supply; 4 values from 2.0006 to 2.0019
- transimpedance: met on the schematic: 2.00194 MOhm (at least 1.94, at most 2.06) at ss_cold_high_supply; 4 values from 2.0006 to 2.0019
- bandwidth: met on the schematic: 99.88785 kHz (at least 50) at ff_cold_high_passives; 4 values from 99.888 to 128.03
- noise: met on the schematic: 131.8077 fA/rtHz (at most 200) at ff_hot_low_supply; 4 values from 127.82 to 131.81
- power: met on the schematic: 27.94678 uW (at most 30) at ff_hot_low_supply; 4 values from 13.192 to 27.947
- startup: met on the schematic: 17.86407 us (at most 100) at ss_cold_high_supply; 4 values from 6.4932 to 17.864
- inl: met on the schematic: 0.02331 %FS (at most 0.1) at ss_cold_high_supply; 4 values from 0.00245 to 0.02331
- bias_current: met on the schematic: 0.580948 uA (at least 0.4, at most 2.5) at ss_cold_high_supply; 4 values from 0.58095 to 1.5977
- comparator_offset: met on the schematic: 0.158739 mV (at least -2, at most 2) at ff_hot_low_supply; 4 values from -0.10857 to 0.15874
- comparator_decides_above: met on the schematic: 1 (at least 1) at ff_hot_low_supply; 4 values from 1 to 1
- comparator_decides_below: met on the schematic: 1 (at least 1) at ff_hot_low_supply; 4 values from 1 to 1
- range2_bandwidth: met on the schematic: 123.3303 kHz (at least 50) at ss_cold_high_supply; 4 values from 123.33 to 153.86
- range2_noise: met on the schematic: 1.015024 pA/rtHz (at most 2) at ff_cold_high_passives; 4 values from 0.88807 to 1.015
- range2_inl: met on the schematic: 0.02975 %FS (at most 0.1) at ss_cold_high_supply; 4 values from 0.00545 to 0.02975
- range2_transimpedance: met on the schematic: 0.200218 MOhm (at least 0.194, at most 0.206) at ss_cold_high_supply; 4 values from 0.20004 to 0.20022
- range_change: met on the schematic: 15.317 us (at most 50) at ff_cold_high_passives; 4 values from 10.784 to 15.317
- phase_margin: not measured: 1 of 4 runs gave no value: at ff_cold_high_passives, ngspice: Error: no true operating point at setting 3 code 1 current 1.16445E-07, Error: no true operating point at setting 4 code 1 current 1.16445E-07; see build/crossings/loops/spec/loop/ff_cold_high_passives/run.log
- stability: not measured: 1 of 4 runs gave no value: at ff_cold_high_passives, ngspice: Error: no true operating point at setting 3 code 1 current 1.16445E-07, Error: no true operating point at setting 4 code 1 current 1.16445E-07; see build/crossings/loops/spec/loop/ff_cold_high_passives/run.log
- range2_phase_margin: met on the schematic: 58.3193 deg (at least 50) at ss_cold_high_supply; 4 values from 58.319 to 67.52
- range2_stability: met on the schematic: 54.4898 deg (at least 45) at ss_hot_low_passives; 4 values from 54.49 to 55.973
- offset: met on the schematic: -2.56846 nA (at least -5, at most 5) at ff_hot_low_supply, 3sigma of 30 samples; 8 values from -2.5685 to 1.2634
- power: missed on the schematic: 36.25513 uW (at most 30) at ff_hot; 3 values from 9.8523 to 36.255, 1 outside

Lines that did not parse as figures:

- loop ff_cold_high_passives: ngspice: Error: no true operating point at setting 3 code 1 current 1.16445E-07, Error: no true operating point at setting 4 code 1 current 1.16445E-07; see build/crossings/loops/spec/loop/ff_cold_high_passives/run.log
