# Crossings

Each block's shortest bench was run once at every crossing of the supply, temperature, process and passive ranges by `make crossings`, on commit ee5630f with uncommitted changes, 2026-12-26. The whole macro is simulated from one flat extraction of its layout. The verdicts are the sign-off command's own. Rows that name their own corners (typical only, or the mismatch rows) do not apply at a crossing and are left out.

| Crossing | Bench | Row | Value | Limit | Verdict |
|---|---|---|---|---|---|
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | function | 451.787 kohm | at least 375, at most 625 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | trim | flat | 0.308186 % | at most 0.5 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | trim | rout_positive | 4.67579 nS | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | trim | flat_untrimmed | 0.283953 % | no limit | measured (stretch row) |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | trim | gout_untrimmed | 4.17234 nS | no limit | measured (stretch row) |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | step | overshoot | 0.00101915 % | at most 5 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | step | ringing | 0.000346737 % | at most 1 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | follower | follower_pm | 73.3657 deg | at least 55 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | fvf_loop | fvf_pm | 75.7983 deg | at least 55 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | startup | startup | 99.1457 % | at least 95 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | psrr | psrr | 49.7358 dB | at least 40 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_rise_overshoot | 0.000539519 % | at most 5 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_fall_undershoot | 0.000178111 % | at most 5 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_floor | 0.0166021 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_rise_settle | 6.30626 us | at most 20 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_fall_settle | 10.549 us | at most 20 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_out_low | 0.0167022 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_out_high | 0.261356 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_follower | 0.041904 mV | at most 0.5 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_triode | 0.114553 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_go | 2.1515 nS | at most 4 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_sink | 0.14832 V | at least 0 | met |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_fold | 0.323554 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | function | 381.48 kohm | at least 375, at most 625 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | trim | flat | 0.186702 % | at most 0.5 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | trim | rout_positive | 2.67242 nS | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | trim | flat_untrimmed | 0.132727 % | no limit | measured (stretch row) |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | trim | gout_untrimmed | 1.51214 nS | no limit | measured (stretch row) |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | step | overshoot | 0.000272477 % | at most 5 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | step | ringing | 0.000115201 % | at most 1 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | follower | follower_pm | 68.5569 deg | at least 55 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | fvf_loop | fvf_pm | 81.4431 deg | at least 55 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | startup | startup | 99.2923 % | at least 95 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | psrr | psrr | 47.4072 dB | at least 40 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_rise_overshoot | 4.09723e-05 % | at most 5 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_fall_undershoot | 4.07133e-06 % | at most 5 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_floor | 0.0304357 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_rise_settle | 9.06217 us | at most 20 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_fall_settle | 12.8291 us | at most 20 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_out_low | 0.0308848 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_out_high | 0.324513 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_follower | 0.135307 mV | at most 0.5 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_triode | 0.324832 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_go | 1.13549 nS | at most 4 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_sink | 0.145743 V | at least 0 | met |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_fold | 0.429683 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | function | 508.833 kohm | at least 375, at most 625 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | trim | flat | 0.139965 % | at most 0.5 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | trim | rout_positive | 1.83892 nS | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | trim | flat_untrimmed | 0.0823569 % | no limit | measured (stretch row) |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | trim | gout_untrimmed | 0.660488 nS | no limit | measured (stretch row) |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | step | overshoot | 0.000214206 % | at most 5 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | step | ringing | 0 % | at most 1 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | follower | follower_pm | 79.0448 deg | at least 55 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | fvf_loop | fvf_pm | 80.2486 deg | at least 55 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | startup | startup | 98.6346 % | at least 95 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | psrr | psrr | 48.4362 dB | at least 40 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_rise_overshoot | 0.000172595 % | at most 5 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_fall_undershoot | 0.00037032 % | at most 5 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_floor | 0.040487 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_rise_settle | 10.0973 us | at most 20 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_fall_settle | 14.4303 us | at most 20 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_out_low | 0.0408367 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_out_high | 0.174471 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_follower | 0.114882 mV | at most 0.5 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_triode | 0.278331 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_go | 0.15057 nS | at most 4 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_sink | 0.133819 V | at least 0 | met |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_fold | 0.858729 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | function | 511.753 kohm | at least 375, at most 625 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | trim | flat | 0.199795 % | at most 0.5 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | trim | rout_positive | 2.93721 nS | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | trim | flat_untrimmed | 0.15803 % | no limit | measured (stretch row) |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | trim | gout_untrimmed | 2.09716 nS | no limit | measured (stretch row) |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | step | overshoot | 0.000154678 % | at most 5 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | step | ringing | 6.78592e-05 % | at most 1 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | follower | follower_pm | 81.5795 deg | at least 55 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | fvf_loop | fvf_pm | 78.5805 deg | at least 55 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | startup | startup | 98.8474 % | at least 95 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | psrr | psrr | 50.3082 dB | at least 40 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_rise_overshoot | 6.35537e-05 % | at most 5 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_fall_undershoot | 0.000313549 % | at most 5 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_floor | 0.0379635 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_rise_settle | 9.44986 us | at most 20 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_fall_settle | 13.3347 us | at most 20 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_out_low | 0.038188 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_out_high | 0.173915 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_follower | 0.0557703 mV | at most 0.5 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_triode | 0.209945 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_go | 2.27641 nS | at most 4 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_sink | 0.170496 V | at least 0 | met |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_fold | 0.309834 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | function | 615.717 kohm | at least 375, at most 625 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | trim | flat | 0.36223 % | at most 0.5 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | trim | rout_positive | 5.5479 nS | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | trim | flat_untrimmed | 0.20835 % | no limit | measured (stretch row) |
| sf_cold (sf, 1.62 V, 0 C, passives high) | trim | gout_untrimmed | 2.57953 nS | no limit | measured (stretch row) |
| sf_cold (sf, 1.62 V, 0 C, passives high) | step | overshoot | 0.000546997 % | at most 5 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | step | ringing | 3.40394e-05 % | at most 1 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | follower | follower_pm | 79.4616 deg | at least 55 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | fvf_loop | fvf_pm | 72.2622 deg | at least 55 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | startup | startup | 98.5763 % | at least 95 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | psrr | psrr | 48.0552 dB | at least 40 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_rise_overshoot | 0.000352585 % | at most 5 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_fall_undershoot | 0.817693 % | at most 5 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_floor | 0.021809 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_rise_settle | 11.1934 us | at most 20 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_fall_settle | 15.1475 us | at most 20 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_out_low | 0.0274653 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_out_high | 0.0703303 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_follower | 0.0700519 mV | at most 0.5 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_triode | 0.0438902 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_go | 2.09705 nS | at most 4 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_sink | 0.107486 V | at least 0 | met |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_fold | 0.362704 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | function | 449.593 kohm | at least 375, at most 625 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | trim | flat | 0.249344 % | at most 0.5 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | trim | rout_positive | 3.49309 nS | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | trim | flat_untrimmed | 0.307144 % | no limit | measured (stretch row) |
| fs_cold (fs, 1.62 V, 0 C, passives low) | trim | gout_untrimmed | 4.66284 nS | no limit | measured (stretch row) |
| fs_cold (fs, 1.62 V, 0 C, passives low) | step | overshoot | 0.000107646 % | at most 5 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | step | ringing | 0.000104716 % | at most 1 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | follower | follower_pm | 74.6341 deg | at least 55 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | fvf_loop | fvf_pm | 77.9238 deg | at least 55 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | startup | startup | 98.5923 % | at least 95 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | psrr | psrr | 48.6257 dB | at least 40 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_rise_overshoot | 2.1358e-05 % | at most 5 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_fall_undershoot | 3.89126e-05 % | at most 5 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_floor | 0.0184016 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_rise_settle | 8.29907 us | at most 20 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_fall_settle | 12.5314 us | at most 20 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_out_low | 0.0186529 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_out_high | 0.261807 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_follower | 0.0449706 mV | at most 0.5 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_triode | 0.180119 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_go | 0.523845 nS | at most 4 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_sink | 0.14119 V | at least 0 | met |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_fold | 0.527947 V | at least 0 | met |
