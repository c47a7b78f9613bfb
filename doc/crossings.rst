Crossings
=========

The channel is signed off at three corners (tt, ss_cold and ff_hot). The specification's ranges
also allow the crossings below, which CI does not run. Each block's shortest bench is run once at
each of them by ``make crossings``, which runs ``signoff sim`` on bench/crossings.toml (the
channel's configuration with these corners added), with the drawn core extracted as in CI, and
then writes this page with bench/crossings_report.py. The offset bench runs its 30 mismatch
samples, and the power bench runs at the three signed corners as well, for the datasheet's power
over the range. Everything below this paragraph is generated from those runs' output, so the
figures are exactly those printed, at the corner or crossing named in each column. A row's
verdict covers only the corners and crossings of its bench's runs here. signoff calls a run "on the
schematic" when any block in it is a schematic; here the bias, mux and comparator are, and the core
is extracted. The power row of the specification binds at 1.8 V and 27 C (tt) only, so its verdicts
at the other corners and crossings, printed because the runs were asked for them, judge nothing.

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
     - 0.6985
     - 0.69922
     - 0.6988
     - 0.69921
   * - z_mohm
     - 2.0009
     - 2.0006
     - 2.0011
     - 2.0019
   * - cpu_s
     - 41.3
     - 46.9
     - 41.6
     - 44.9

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
     - 1.2785e+05
     - 1.0165e+05
     - 1.2739e+05
     - 1.014e+05
   * - bw_khz
     - 127.85
     - 101.65
     - 127.39
     - 101.4
   * - zdc_mohm
     - 2.0009
     - 2
     - 2.0012
     - 2.0002
   * - peak_db
     - 0
     - 0
     - 0
     - 0

loop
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
   * - fc
     - 2.9034e+05..1.9308e+06
     - 1.4898e+05..9.2634e+05
     - 3.0032e+05..1.9968e+06
     - 1.4935e+05..9.338e+05
   * - phase
     - -119.78..-105.24
     - -115.18..-99.006
     - -119.3..-106.14
     - -115.12..-99.276
   * - pm_deg
     - 71.166
     - 65.901
     - 71.48
     - 66.014
   * - pm_min_deg
     - 60.224
     - 64.816
     - 60.703
     - 64.877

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
     - 86.347
     - 99.323
     - 84.092
     - 99.138
   * - in_fa
     - 131.68
     - 127.68
     - 130.21
     - 127.51
   * - rf_mohm
     - 2.0011
     - 2.0007
     - 2.0011
     - 2.002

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
     - 6.5486e-08..1.62
     - 2.5737e-08..1.98
     - 2.3506e-08..1.62
     - 1.3843e-08..1.98
     - 2.9717e-08..1.62
     - 1.701e-08..1.98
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
     - -6.0813e-06
     - -1.831e-05
     - -1.7251e-05
     - -6.7205e-06
     - -1.7168e-05
     - -6.6623e-06
   * - p_uw
     - 19.757
     - 9.8518
     - 36.254
     - 27.946
     - 13.307
     - 27.813
     - 13.191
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
     - 0.021777
     - 0.22328
     - 0.0084934
     - 0.25443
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
     - 2.5453
     - 12.755
     - 2.3449
     - 17.364
   * - i_knock_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_push_us
     - 6.278
     - 11.619
     - 8.3462
     - 15.797
   * - i_push_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_dip_us
     - 0.172
     - 0.17301
     - 0.31028
     - 0.45656
   * - i_dip_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_dropout_us
     - 0.16543
     - 0.37951
     - 0.24891
     - 0.29161
   * - i_dropout_ua
     - 1.5978
     - 0.58405
     - 1.5951
     - 0.58095
   * - t_us
     - 6.278
     - 12.755
     - 8.3462
     - 17.364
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
     - 0.1988..1.199
     - 0.19957..1.1997
     - 0.19909..1.1994
     - 0.19954..1.2
   * - at_in
     - 0.69845..0.69859
     - 0.69922..0.69938
     - 0.69876..0.69888
     - 0.69922..0.69937
   * - inl_pct
     - 0.03266
     - 0.0076
     - 0.03529
     - 0.02278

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
     - 0.69861
     - 0.69942
     - 0.69891
     - 0.69941
   * - drawn
     - 1.0897
     - 1.416
     - 1.0903
     - 1.4161
   * - diff_read
     - -0.0021414..0.0018511
     - -0.0019776..0.0020381
     - -0.0022469..0.0017429
     - -0.0018163..0.0021952
   * - comp_read
     - -1.5718e-05..1.62
     - -5.3438e-07..1.98
     - -1.4144e-05..1.62
     - -2.4642e-06..1.98
   * - first_mv_source
     - 1.8511
     - 2.0381
     - 1.7429
     - 2.1952
   * - second_mv_source
     - -2.1414
     - -1.9776
     - -2.2462
     - -1.8163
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
     - 0.15384
     - 0.029816
     - 0.047053
     - -0.11067
   * - hyst_mv_source
     - 0.24272
     - 0.1995
     - 0.2426
     - 0.1994
   * - first_mv_pad
     - 1.8511
     - 2.0354
     - 1.7426
     - 2.1925
   * - second_mv_pad
     - -2.1408
     - -1.8161
     - -2.2469
     - -1.6587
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
     - 0.0039373
     - 0.029823
     - 0.04678
     - -0.11068
   * - hyst_mv_pad
     - 0.54229
     - 0.19957
     - 0.24265
     - 0.19948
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
     - 0.15384
     - 0.029823
     - 0.047053
     - -0.11068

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
     - 0.69405..0.70094(sigma 0.00184)
     - 0.69476..0.7019(sigma 0.00201)
     - 0.69432..0.70125(sigma 0.00182)
     - 0.69473..0.70189(sigma 0.00199)
   * - late (samples: range, sigma)
     - 0.69405..0.70094(sigma 0.00184)
     - 0.69476..0.7019(sigma 0.00201)
     - 0.69432..0.70125(sigma 0.00182)
     - 0.69473..0.70189(sigma 0.00199)
   * - held (samples: range, sigma)
     - 0.69404..0.70093(sigma 0.00184)
     - 0.69474..0.70188(sigma 0.00201)
     - 0.69431..0.70124(sigma 0.00182)
     - 0.69471..0.70187(sigma 0.00199)
   * - vos_out_mv (samples: range, sigma)
     - -5.9452..0.9437(sigma 1.84)
     - -5.2414..1.8993(sigma 2.01)
     - -5.6804..1.2527(sigma 1.82)
     - -5.2664..1.8897(sigma 1.99)
   * - ios_na (samples: range, sigma)
     - -2.9726..0.47185(sigma 0.92)
     - -2.6207..0.94965(sigma 1)
     - -2.8402..0.62635(sigma 0.911)
     - -2.6332..0.94485(sigma 0.997)

Rows
----

Each row's verdict over the crossings, as signoff printed it.

- function_tt: met on the schematic: 2.00193 MOhm (at least 1.94, at most 2.06) at ss_cold_high_supply; 4 values from 2.0006 to 2.0019
- transimpedance: met on the schematic: 2.00193 MOhm (at least 1.94, at most 2.06) at ss_cold_high_supply; 4 values from 2.0006 to 2.0019
- bandwidth: met on the schematic: 101.3977 kHz (at least 50) at ss_cold_high_supply; 4 values from 101.4 to 127.85
- phase_margin: met on the schematic: 65.9014 deg (at least 50) at ff_cold_high_passives; 4 values from 65.901 to 71.48
- noise: met on the schematic: 131.6819 fA/rtHz (at most 200) at ff_hot_low_supply; 4 values from 127.51 to 131.68
- power: met on the schematic: 27.94617 uW (at most 30) at ff_hot_low_supply; 4 values from 13.191 to 27.946
- stability: met on the schematic: 60.2242 deg (at least 45) at ff_hot_low_supply; 4 values from 60.224 to 64.877
- startup: met on the schematic: 17.36445 us (at most 100) at ss_cold_high_supply; 4 values from 6.278 to 17.364
- inl: met on the schematic: 0.03529 %FS (at most 0.1) at ss_hot_low_passives; 4 values from 0.0076 to 0.03529
- bias_current: met on the schematic: 0.580948 uA (at least 0.4, at most 2.5) at ss_cold_high_supply; 4 values from 0.58095 to 1.5977
- comparator_offset: met on the schematic: 0.15384 mV (at least -2, at most 2) at ff_hot_low_supply; 4 values from -0.11068 to 0.15384
- comparator_decides_above: met on the schematic: 1 (at least 1) at ff_hot_low_supply; 4 values from 1 to 1
- comparator_decides_below: met on the schematic: 1 (at least 1) at ff_hot_low_supply; 4 values from 1 to 1
- offset: met on the schematic: -3.756618 nA (at least -5, at most 5) at ff_hot_low_supply, 3sigma of 30 samples; 8 values from -3.7566 to 2.4008
- power: missed on the schematic: 36.25418 uW (at most 30) at ff_hot; 3 values from 9.8518 to 36.254, 1 outside
