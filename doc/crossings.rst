Crossings
=========

The channel is signed off at three corners (tt, ss_cold and ff_hot). The specification's ranges
also allow the crossings below, which CI does not run. Each block's shortest bench is run once at
each of them by ``make crossings``, which runs ``signoff sim`` on bench/crossings.toml (the
channel's configuration with these corners added), with the drawn core extracted as in CI, and then
writes this page with bench/crossings_report.py. The figures below come from make crossings at
commit 345aeb9. The offset bench runs its 30 mismatch samples, and the power bench runs at the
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
     - 0.69876
     - 0.69888
     - 0.69906
     - 0.69887
   * - z_mohm
     - 2.0009
     - 2.0006
     - 2.0011
     - 2.0019
   * - z2_mohm
     - 0.20014
     - 0.20003
     - 0.20019
     - 0.20021
   * - cpu_s
     - 117.9
     - 147.2
     - 120.3
     - 130.8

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
     - 1.2809e+05
     - 1.0001e+05
     - 1.278e+05
     - 1.0033e+05
   * - bw_khz
     - 128.09
     - 100.01
     - 127.8
     - 100.33
   * - zdc_mohm
     - 2.0009
     - 2
     - 2.0012
     - 2.0002
   * - peak_db
     - 0
     - 0.0024777
     - 0
     - 0
   * - bw2
     - 1.5402e+05
     - 1.241e+05
     - 1.5391e+05
     - 1.2348e+05
   * - bw2_khz
     - 154.02
     - 124.1
     - 153.91
     - 123.48
   * - zdc2_mohm
     - 0.2001
     - 0.19996
     - 0.20018
     - 0.19998
   * - peak2_db
     - 0
     - 0
     - 0
     - 0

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
     - 86.68
     - 99.83
     - 84.418
     - 99.54
   * - in_fa
     - 131.9
     - 128.07
     - 130.42
     - 127.83
   * - rf_mohm
     - 2.0009
     - 2.0007
     - 2.0012
     - 2.002
   * - in2_sim_pa
     - 0.85424
     - 0.98288
     - 0.83175
     - 0.98098
   * - in2_pa
     - 0.91025
     - 1.0151
     - 0.88917
     - 1.0132
   * - rf2_mohm
     - 0.20014
     - 0.20003
     - 0.20019
     - 0.20021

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
     - 1.8041e-08..1.8
     - -1.3556e-09..1.62
     - 2.5839e-08..1.98
     - 2.3572e-08..1.62
     - 1.3815e-08..1.98
     - 1.6972e-08..1.62
     - 1.6878e-08..1.98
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
     - -1.7168e-05
     - -6.6627e-06
   * - p_uw
     - 19.757
     - 9.8522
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
     - -8.7856e-06
     - -2.6587e-05
     - -2.5189e-05
     - -9.6218e-06
     - -2.5089e-05
     - -9.5478e-06
   * - p2_uw
     - 28.626
     - 14.233
     - 52.642
     - 40.806
     - 19.051
     - 40.645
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
     - 0.044591
     - 0.31198
     - 0.094983
     - 0.351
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
     - 1.032
     - 13.203
     - 1.031
     - 17.828
   * - i_knock_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_push_us
     - 6.5193
     - 11.727
     - 8.5927
     - 15.914
   * - i_push_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_dip_us
     - 0.22675
     - 0.3266
     - 0.42085
     - 0.65093
   * - i_dip_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_dropout_us
     - 0.31618
     - 0.50934
     - 0.38913
     - 0.48898
   * - i_dropout_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_us
     - 6.5193
     - 13.203
     - 8.5927
     - 17.828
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
     - 0.19962..1.2002
     - 0.20002..1.2002
     - 0.1999..1.2005
     - 0.19999..1.2006
   * - at_in
     - 0.69854..0.69867
     - 0.69932..0.69948
     - 0.69885..0.69896
     - 0.69931..0.69947
   * - inl_pct
     - 0.00234
     - 0.00898
     - 0.00416
     - 0.02335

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
     - 0.69886
     - 0.69908
     - 0.69917
     - 0.69908
   * - drawn
     - 1.09
     - 1.4156
     - 1.0906
     - 1.4158
   * - diff_read
     - -0.0021367..0.0018572
     - -0.0020176..0.0020469
     - -0.002251..0.0017391
     - -0.0018524..0.0021969
   * - comp_read
     - -1.2244e-05..1.62
     - -2.3454e-07..1.98
     - -1.4093e-05..1.62
     - -8.1125e-07..1.9801
   * - first_mv_source
     - 1.8572
     - 2.0469
     - 1.7391
     - 2.1969
   * - second_mv_source
     - -2.1322
     - -2.0176
     - -2.2478
     - -1.8524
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
     - 0.15993
     - 0.036334
     - 0.043236
     - -0.11101
   * - hyst_mv_source
     - 0.24241
     - 0.1989
     - 0.24229
     - 0.19882
   * - first_mv_pad
     - 1.8572
     - 2.0461
     - 1.7391
     - 2.1963
   * - second_mv_pad
     - -2.1367
     - -1.8319
     - -2.251
     - -1.6763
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
     - 0.010174
     - 0.036348
     - 0.043231
     - -0.111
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
     - 0.15993
     - 0.036348
     - 0.043236
     - -0.11101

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
     - 0.1989..1.1994
     - 0.1998..1.1998
     - 0.19908..1.1998
     - 0.19977..1.2002
   * - at_in
     - 0.6989..0.69928
     - 0.69941..0.69994
     - 0.69916..0.69947
     - 0.69941..0.69993
   * - inl_pct
     - 0.00671
     - 0.01208
     - 0.01008
     - 0.02963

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
     - 0.69854..0.69906
     - 0.69932..0.69968
     - 0.69885..0.69929
     - 0.69931..0.69968
   * - lowest
     - -0.00061939..1.62
     - -0.00074..1.98
     - -0.0016055..1.62
     - -0.00069253..1.98
   * - highest
     - 8.403e-07..1.6233
     - 2.9783e-07..1.9838
     - 4.1654e-07..1.6226
     - 8.0033e-08..1.9835
   * - t_up_us
     - 3.73
     - 6.216
     - 3.666
     - 6.229
   * - vout_before_up
     - 1.1992
     - 1.2002
     - 1.2005
     - 1.2006
   * - vout_after_up
     - 0.74911
     - 0.74971
     - 0.74939
     - 0.74972
   * - in_before_up
     - 0.69854
     - 0.69932
     - 0.69885
     - 0.69931
   * - t_down_us
     - 7.473
     - 15.164
     - 7.776
     - 12.061
   * - vout_before_down
     - 0.74911
     - 0.74971
     - 0.74939
     - 0.74972
   * - vout_after_down
     - 1.1992
     - 1.2002
     - 1.2005
     - 1.2006
   * - in_before_down
     - 0.69906
     - 0.69968
     - 0.69929
     - 0.69968
   * - t_recovery_us
     - 10.117
     - 13.09
     - 10.367
     - 13.261
   * - vout_before_recovery
     - 1.552
     - 1.9478
     - 1.6014
     - 1.9457
   * - vout_after_recovery
     - 1.1994
     - 1.1998
     - 1.1998
     - 1.2003
   * - in_before_recovery
     - -0.44514
     - -0.59145
     - -0.515
     - -0.68044
   * - t_us
     - 10.117
     - 15.164
     - 10.367
     - 13.261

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
     - 2.5763e+05..1.1835e+06
     - 2.6724e+05..1.1916e+06
     - 1.3508e+05..5.5568e+05
   * - phase
     - -120.78..-99.797
     - -120.47..-100.55
     - -117.05..-96.106
   * - pm_deg
     - 70.128
     - 70.475
     - 64.1
   * - pm_min_deg
     - 59.224
     - 59.532
     - 62.954

loop2
-----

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
     - 1.196e+06..3.0421e+06
     - 1.2293e+06..3.1543e+06
     - 5.5477e+05..1.455e+06
   * - phase
     - -126.34..-106.78
     - -127.74..-107.65
     - -125.46..-95.451
   * - pm_deg
     - 65.819
     - 64.705
     - 57.559
   * - pm_min_deg
     - 53.66
     - 52.26
     - 54.541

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
     - 0.69473..0.70099(sigma 0.00149)
     - 0.69467..0.70135(sigma 0.00168)
     - 0.69505..0.70125(sigma 0.00147)
     - 0.69467..0.70133(sigma 0.00167)
   * - late (samples: range, sigma)
     - 0.69473..0.70099(sigma 0.00149)
     - 0.69467..0.70135(sigma 0.00168)
     - 0.69505..0.70125(sigma 0.00147)
     - 0.69467..0.70133(sigma 0.00167)
   * - held (samples: range, sigma)
     - 0.69446..0.70071(sigma 0.00149)
     - 0.69499..0.70166(sigma 0.00168)
     - 0.69478..0.70098(sigma 0.00147)
     - 0.695..0.70165(sigma 0.00167)
   * - vos_out_mv (samples: range, sigma)
     - -5.2703..0.9868(sigma 1.49)
     - -5.3305..1.3501(sigma 1.68)
     - -4.9521..1.2543(sigma 1.47)
     - -5.3271..1.3323(sigma 1.67)
   * - ios_na (samples: range, sigma)
     - -2.6351..0.4934(sigma 0.744)
     - -2.6652..0.67505(sigma 0.841)
     - -2.476..0.62715(sigma 0.737)
     - -2.6635..0.66615(sigma 0.834)

Rows
----

Each row's verdict over the crossings, as signoff printed it.

- function_tt: met on the schematic: 2.00193 MOhm (at least 1.94, at most 2.06) at ss_cold_high_supply; 4 values from 2.0006 to 2.0019
- transimpedance: met on the schematic: 2.00193 MOhm (at least 1.94, at most 2.06) at ss_cold_high_supply; 4 values from 2.0006 to 2.0019
- bandwidth: met on the schematic: 100.0119 kHz (at least 50) at ff_cold_high_passives; 4 values from 100.01 to 128.09
- noise: met on the schematic: 131.9038 fA/rtHz (at most 200) at ff_hot_low_supply; 4 values from 127.83 to 131.9
- power: met on the schematic: 27.94664 uW (at most 30) at ff_hot_low_supply; 4 values from 13.192 to 27.947
- startup: met on the schematic: 17.82834 us (at most 100) at ss_cold_high_supply; 4 values from 6.5193 to 17.828
- inl: met on the schematic: 0.02335 %FS (at most 0.1) at ss_cold_high_supply; 4 values from 0.00234 to 0.02335
- bias_current: met on the schematic: 0.580948 uA (at least 0.4, at most 2.5) at ss_cold_high_supply; 4 values from 0.58095 to 1.5977
- comparator_offset: met on the schematic: 0.159935 mV (at least -2, at most 2) at ff_hot_low_supply; 4 values from -0.11101 to 0.15993
- comparator_decides_above: met on the schematic: 1 (at least 1) at ff_hot_low_supply; 4 values from 1 to 1
- comparator_decides_below: met on the schematic: 1 (at least 1) at ff_hot_low_supply; 4 values from 1 to 1
- range2_bandwidth: met on the schematic: 123.4785 kHz (at least 50) at ss_cold_high_supply; 4 values from 123.48 to 154.02
- range2_noise: met on the schematic: 1.015095 pA/rtHz (at most 2) at ff_cold_high_passives; 4 values from 0.88917 to 1.0151
- range2_inl: met on the schematic: 0.02963 %FS (at most 0.1) at ss_cold_high_supply; 4 values from 0.00671 to 0.02963
- range2_transimpedance: met on the schematic: 0.20021 MOhm (at least 0.194, at most 0.206) at ss_cold_high_supply; 4 values from 0.20003 to 0.20021
- range_change: met on the schematic: 15.164 us (at most 50) at ff_cold_high_passives; 4 values from 10.117 to 15.164
- phase_margin: not measured: 1 of 4 runs gave no value: at ff_cold_high_passives, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/loops/spec/loop/ff_cold_high_passives/run.log
- stability: not measured: 1 of 4 runs gave no value: at ff_cold_high_passives, ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/loops/spec/loop/ff_cold_high_passives/run.log
- range2_phase_margin: not measured: 1 of 4 runs gave no value: at ff_cold_high_passives, ngspice: Error: no true operating point at setting 3 code 26 current -1.43129E-06, Error: no true operating point at setting 4 code 26 current -1.43129E-06; see build/crossings/loops/spec/loop2/ff_cold_high_passives/run.log
- range2_stability: not measured: 1 of 4 runs gave no value: at ff_cold_high_passives, ngspice: Error: no true operating point at setting 3 code 26 current -1.43129E-06, Error: no true operating point at setting 4 code 26 current -1.43129E-06; see build/crossings/loops/spec/loop2/ff_cold_high_passives/run.log
- offset: met on the schematic: -3.219613 nA (at least -5, at most 5) at ff_cold_high_passives, 3sigma of 30 samples; 8 values from -3.2196 to 1.8266
- power: missed on the schematic: 36.25499 uW (at most 30) at ff_hot; 3 values from 9.8522 to 36.255, 1 outside

Lines that did not parse as figures:

- loop ff_cold_high_passives: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/loops/spec/loop/ff_cold_high_passives/run.log
- loop2 ff_cold_high_passives: ngspice: Error: no true operating point at setting 3 code 26 current -1.43129E-06, Error: no true operating point at setting 4 code 26 current -1.43129E-06; see build/crossings/loops/spec/loop2/ff_cold_high_passives/run.log
