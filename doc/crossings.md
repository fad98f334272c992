# Crossings

Each block's shortest bench was run once at every crossing of the supply, temperature, process and passive ranges by `make crossings`, on commit 70c2c03 with uncommitted changes, 2026-12-26. The whole macro is simulated from one flat extraction of its layout. The verdicts are the sign-off command's own. Rows that name their own corners (typical only, or the mismatch rows) do not apply at a crossing and are left out.

| Crossing | Bench | Row | Value | Limit | Verdict |
|---|---|---|---|---|---|
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | function | 451.808 kohm | at least 375, at most 625 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | trim | flat | 0.324061 % | at most 0.5 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | trim | rout_positive | 4.99287 nS | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | trim | flat_untrimmed | 0.280977 % | no limit | measured (stretch row) |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | trim | gout_untrimmed | 4.11717 nS | no limit | measured (stretch row) |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | step | overshoot | 0.000998645 % | at most 5 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | step | ringing | 0.000340623 % | at most 1 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | follower | follower_pm | 73.5277 deg | at least 55 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | fvf_loop | fvf_pm | 75.7894 deg | at least 55 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | startup | startup | 99.1289 % | at least 95 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | psrr | psrr | 49.848 dB | at least 40 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_rise_overshoot | 0.000518039 % | at most 5 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_fall_undershoot | 0.000168549 % | at most 5 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_floor | 0.0165365 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_rise_settle | 5.88068 us | at most 20 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_fall_settle | 10.5609 us | at most 20 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_out_low | 0.0166374 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_out_high | 0.261398 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_follower | 0.0418999 mV | at most 0.5 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_triode | 0.115881 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_go | 2.17124 nS | at most 4 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_sink | 0.148232 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_fold | 0.323583 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc | alc_full_scale |  |  | not measured: the command of bench alc exited with 1: alc: error: no valid alc_current record (stepping: |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc | alc_step |  |  | not measured: the command of bench alc exited with 1: alc: error: no valid alc_current record (stepping: |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc_dnl | alc_dnl | 0.333443 LSB | at most 0.5 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc_dnl | alc_monotonic | 1 | at least 1 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc_dnl | alc_off | 0.0097885 nA | at most 1 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc | alc_code0 |  |  | not measured: the command of bench alc exited with 1: alc: error: no valid alc_current record (stepping: |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc | alc_standing_code0 |  |  | not measured: the command of bench alc exited with 1: alc: error: no valid alc_current record (stepping: |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc | alc_standing_full |  |  | not measured: the command of bench alc exited with 1: alc: error: no valid alc_current record (stepping: |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc_window | alc_window_low | 0.0165934 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc_window | alc_window_high | 0.253654 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc_window | alc_gain | 0.1671 % | at most 0.5 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc_noise | alc_noise | 167.257 pA | at most 141 | missed |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc_noise | alc_noise_ratio | 1.20419 | at most 1 | missed (stretch row) |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc_noise | alc_noise_code0 | 168.066 pA | at most 200 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc_loop | alc_loop_margin | 75.6825 deg | at least 55 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc_settle | alc_settle | 23.267 us | at most 50 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | alc_settle | alc_settle_window | 0 V | at most 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | function | 381.465 kohm | at least 375, at most 625 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | trim | flat | 0.189867 % | at most 0.5 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | trim | rout_positive | 2.74018 nS | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | trim | flat_untrimmed | 0.136258 % | no limit | measured (stretch row) |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | trim | gout_untrimmed | 1.5871 nS | no limit | measured (stretch row) |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | step | overshoot | 0.000259013 % | at most 5 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | step | ringing | 0.000110851 % | at most 1 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | follower | follower_pm | 68.4206 deg | at least 55 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | fvf_loop | fvf_pm | 81.3718 deg | at least 55 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | startup | startup | 99.2817 % | at least 95 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | psrr | psrr | 47.3999 dB | at least 40 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_rise_overshoot | 3.54508e-05 % | at most 5 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_fall_undershoot | 4.46334e-06 % | at most 5 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_floor | 0.0305402 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_rise_settle | 9.01808 us | at most 20 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_fall_settle | 12.8218 us | at most 20 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_out_low | 0.0309438 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_out_high | 0.32447 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_follower | 0.135148 mV | at most 0.5 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_triode | 0.324342 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_go | 1.13075 nS | at most 4 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_sink | 0.145936 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_fold | 0.429567 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc | alc_full_scale | 5.7504 uA | at least 4 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc | alc_step | 0.0454546 uA | at most 0.07 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc_dnl | alc_dnl | 0.154426 LSB | at most 0.5 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc_dnl | alc_monotonic | 1 | at least 1 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc_dnl | alc_off | 0.016409 nA | at most 1 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc | alc_code0 | 0.00900441 nA | at most 1 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc | alc_standing_code0 | 1.96017 uA | at most 2 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc | alc_standing_full | 1.95058 uA | at most 2 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc_window | alc_window_low | 0.0308053 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc_window | alc_window_high | 0.308586 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc_window | alc_gain | 0.111559 % | at most 0.5 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc_noise | alc_noise | 204.112 pA | at most 141 | missed |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc_noise | alc_noise_ratio | 1.50362 | at most 1 | missed (stretch row) |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc_noise | alc_noise_code0 | 190.043 pA | at most 200 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc_loop | alc_loop_margin | 81.2807 deg | at least 55 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc_settle | alc_settle | 29.7687 us | at most 50 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | alc_settle | alc_settle_window | 0 V | at most 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | function | 508.813 kohm | at least 375, at most 625 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | trim | flat | 0.142383 % | at most 0.5 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | trim | rout_positive | 1.89612 nS | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | trim | flat_untrimmed | 0.0850484 % | no limit | measured (stretch row) |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | trim | gout_untrimmed | 0.723494 nS | no limit | measured (stretch row) |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | step | overshoot | 0.00021636 % | at most 5 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | step | ringing | 0 % | at most 1 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | follower | follower_pm | 78.7835 deg | at least 55 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | fvf_loop | fvf_pm | 80.1794 deg | at least 55 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | startup | startup | 98.6143 % | at least 95 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | psrr | psrr | 48.4677 dB | at least 40 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_rise_overshoot | 0.000177582 % | at most 5 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_fall_undershoot | 0.000374856 % | at most 5 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_floor | 0.0405874 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_rise_settle | 10.0497 us | at most 20 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_fall_settle | 14.4186 us | at most 20 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_out_low | 0.0409039 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_out_high | 0.174425 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_follower | 0.114779 mV | at most 0.5 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_triode | 0.277733 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_go | 0.14969 nS | at most 4 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_sink | 0.133992 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_fold | 0.858623 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc | alc_full_scale | 4.17377 uA | at least 4 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc | alc_step | 0.0328738 uA | at most 0.07 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc_dnl | alc_dnl | 0.00523194 LSB | at most 0.5 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc_dnl | alc_monotonic | 1 | at least 1 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc_dnl | alc_off | 0.0205453 nA | at most 1 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc | alc_code0 | 0.015555 nA | at most 1 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc | alc_standing_code0 | 1.42508 uA | at most 2 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc | alc_standing_full | 1.41918 uA | at most 2 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc_window | alc_window_low | 0.0407773 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc_window | alc_window_high | 0.160982 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc_window | alc_gain | 0.0248016 % | at most 0.5 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc_noise | alc_noise | 181.3 pA | at most 141 | missed |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc_noise | alc_noise_ratio | 1.56779 | at most 1 | missed (stretch row) |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc_noise | alc_noise_code0 | 173.6 pA | at most 200 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc_loop | alc_loop_margin | 80.1804 deg | at least 55 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc_settle | alc_settle | 35.6657 us | at most 50 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | alc_settle | alc_settle_window | 0 V | at most 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | function | 511.774 kohm | at least 375, at most 625 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | trim | flat | 0.197301 % | at most 0.5 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | trim | rout_positive | 2.88852 nS | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | trim | flat_untrimmed | 0.155353 % | no limit | measured (stretch row) |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | trim | gout_untrimmed | 2.04512 nS | no limit | measured (stretch row) |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | step | overshoot | 0.000157037 % | at most 5 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | step | ringing | 6.26585e-05 % | at most 1 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | follower | follower_pm | 81.7367 deg | at least 55 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | fvf_loop | fvf_pm | 78.5674 deg | at least 55 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | startup | startup | 98.8292 % | at least 95 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | psrr | psrr | 50.4306 dB | at least 40 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_rise_overshoot | 6.90013e-05 % | at most 5 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_fall_undershoot | 0.000317202 % | at most 5 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_floor | 0.037917 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_rise_settle | 9.44179 us | at most 20 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_fall_settle | 13.3453 us | at most 20 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_out_low | 0.0381129 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_out_high | 0.173967 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_follower | 0.0557885 mV | at most 0.5 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_triode | 0.210656 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_go | 2.28986 nS | at most 4 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_sink | 0.170299 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_fold | 0.309954 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc | alc_full_scale | 4.49952 uA | at least 4 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc | alc_step | 0.035504 uA | at most 0.07 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc_dnl | alc_dnl | 0.0701346 LSB | at most 0.5 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc_dnl | alc_monotonic | 1 | at least 1 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc_dnl | alc_off | 0.0138355 nA | at most 1 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc | alc_code0 | 0.00890603 nA | at most 1 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc | alc_standing_code0 | 1.51936 uA | at most 2 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc | alc_standing_full | 1.51302 uA | at most 2 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc_window | alc_window_low | 0.0380544 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc_window | alc_window_high | 0.163065 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc_window | alc_gain | 0.119366 % | at most 0.5 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc_noise | alc_noise | 182.407 pA | at most 141 | missed |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc_noise | alc_noise_ratio | 1.51914 | at most 1 | missed (stretch row) |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc_noise | alc_noise_code0 | 175.176 pA | at most 200 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc_loop | alc_loop_margin | 78.4287 deg | at least 55 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc_settle | alc_settle | 32.2371 us | at most 50 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | alc_settle | alc_settle_window | 0 V | at most 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | function | 615.716 kohm | at least 375, at most 625 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | trim | flat | 0.362228 % | at most 0.5 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | trim | rout_positive | 5.54793 nS | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | trim | flat_untrimmed | 0.208341 % | no limit | measured (stretch row) |
| sf_cold (sf, 1.62 V, 0 C, passives high) | trim | gout_untrimmed | 2.61182 nS | no limit | measured (stretch row) |
| sf_cold (sf, 1.62 V, 0 C, passives high) | step | overshoot | 0.0005527 % | at most 5 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | step | ringing | 1.80435e-05 % | at most 1 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | follower | follower_pm | 79.456 deg | at least 55 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | fvf_loop | fvf_pm | 72.223 deg | at least 55 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | startup | startup | 98.5527 % | at least 95 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | psrr | psrr | 48.1546 dB | at least 40 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_rise_overshoot | 0.000367814 % | at most 5 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_fall_undershoot | 0.754515 % | at most 5 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_floor | 0.0222329 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_rise_settle | 11.1929 us | at most 20 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_fall_settle | 15.1448 us | at most 20 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_out_low | 0.0274603 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_out_high | 0.0703352 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_follower | 0.0700643 mV | at most 0.5 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_triode | 0.0438913 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_go | 2.09706 nS | at most 4 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_sink | 0.107486 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_fold | 0.362705 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc | alc_full_scale |  |  | not measured: the command of bench alc exited with 1: alc: error: no valid alc_current record (stepping: |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc | alc_step |  |  | not measured: the command of bench alc exited with 1: alc: error: no valid alc_current record (stepping: |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc_dnl | alc_dnl | 0.0826616 LSB | at most 0.5 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc_dnl | alc_monotonic | 1 | at least 1 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc_dnl | alc_off | 0.00926912 nA | at most 1 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc | alc_code0 |  |  | not measured: the command of bench alc exited with 1: alc: error: no valid alc_current record (stepping: |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc | alc_standing_code0 |  |  | not measured: the command of bench alc exited with 1: alc: error: no valid alc_current record (stepping: |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc | alc_standing_full |  |  | not measured: the command of bench alc exited with 1: alc: error: no valid alc_current record (stepping: |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc_window | alc_window_low | 0.0273906 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc_window | alc_window_high | 0.0500978 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc_window | alc_gain | 0.238658 % | at most 0.5 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc_noise | alc_noise | 154.367 pA | at most 141 | missed |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc_noise | alc_noise_ratio | 1.37232 | at most 1 | missed (stretch row) |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc_noise | alc_noise_code0 | 153.015 pA | at most 200 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc_loop | alc_loop_margin | 72.1683 deg | at least 55 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc_settle | alc_settle | 26.4636 us | at most 50 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | alc_settle | alc_settle_window | 0 V | at most 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | function | 449.593 kohm | at least 375, at most 625 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | trim | flat | 0.24934 % | at most 0.5 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | trim | rout_positive | 3.49298 nS | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | trim | flat_untrimmed | 0.307141 % | no limit | measured (stretch row) |
| fs_cold (fs, 1.62 V, 0 C, passives low) | trim | gout_untrimmed | 4.66273 nS | no limit | measured (stretch row) |
| fs_cold (fs, 1.62 V, 0 C, passives low) | step | overshoot | 0.000101715 % | at most 5 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | step | ringing | 0.000101005 % | at most 1 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | follower | follower_pm | 74.6406 deg | at least 55 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | fvf_loop | fvf_pm | 77.8865 deg | at least 55 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | startup | startup | 98.5724 % | at least 95 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | psrr | psrr | 48.6588 dB | at least 40 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_rise_overshoot | 1.89053e-05 % | at most 5 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_fall_undershoot | 4.18778e-05 % | at most 5 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_floor | 0.0184297 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_rise_settle | 8.23719 us | at most 20 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_fall_settle | 12.5408 us | at most 20 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_out_low | 0.0186464 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_out_high | 0.261813 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_follower | 0.0449712 mV | at most 0.5 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_triode | 0.18012 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_go | 0.52386 nS | at most 4 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_sink | 0.14119 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_fold | 0.527948 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc | alc_full_scale | 6.16776 uA | at least 4 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc | alc_step | 0.0489506 uA | at most 0.07 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc_dnl | alc_dnl | 0.344328 LSB | at most 0.5 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc_dnl | alc_monotonic | 1 | at least 1 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc_dnl | alc_off | 0.0128647 nA | at most 1 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc | alc_code0 | 0.0121802 nA | at most 1 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc | alc_standing_code0 | 2.05082 uA | at most 2 | missed |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc | alc_standing_full | 2.04166 uA | at most 2 | missed |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc_window | alc_window_low | 0.0185977 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc_window | alc_window_high | 0.253042 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc_window | alc_gain | 0.0953789 % | at most 0.5 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc_noise | alc_noise | 164.111 pA | at most 141 | missed |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc_noise | alc_noise_ratio | 1.16744 | at most 1 | missed (stretch row) |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc_noise | alc_noise_code0 | 164.222 pA | at most 200 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc_loop | alc_loop_margin | 77.8543 deg | at least 55 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc_settle | alc_settle | 26.0701 us | at most 50 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | alc_settle | alc_settle_window | 0 V | at most 0 | met |
