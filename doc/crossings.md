# Crossings

Each block's shortest bench was run once at every crossing of the supply, temperature, process and passive ranges by `make crossings`, on commit a323669, 2026-12-25. The mirror, FVF, trim array and trim pad are extracted from their layouts, and the other blocks are schematic. The verdicts are the sign-off command's own. Rows that name their own corners (typical only, or the mismatch rows) do not apply at a crossing and are left out.

| Crossing | Bench | Row | Value | Limit | Verdict |
|---|---|---|---|---|---|
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | function | 451.787 kohm | at least 375, at most 625 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | trim | flat | 0.308965 % | at most 0.5 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | trim | rout_positive | 4.69029 nS | at least 0 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | trim | flat_untrimmed | 0.284765 % | no limit | measured on the schematic (stretch row) |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | trim | gout_untrimmed | 4.18744 nS | no limit | measured on the schematic (stretch row) |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | step | overshoot | 0.000146532 % | at most 5 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | step | ringing | 7.4001e-05 % | at most 1 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | follower | follower_pm | 72.0885 deg | at least 55 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | fvf_loop | fvf_pm | 74.9027 deg | at least 55 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | startup | startup | 99.1907 % | at least 95 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | psrr | psrr | 50.8116 dB | at least 40 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_rise_overshoot | 0.0380859 % | at most 5 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_fall_undershoot | 9.29845e-06 % | at most 5 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | pulse | pulse_floor | 0.0166232 V | at least 0 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_out_low | 0.0167217 V | at least 0 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_out_high | 0.261313 V | at least 0 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_follower | 0.0441556 mV | at most 0.5 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_triode | 0.114188 V | at least 0 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_go | 2.14617 nS | at most 4 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_sink | 0.14816 V | at least 0 | met on the schematic |
| ss_cold_rlow (ss, 1.62 V, 0 C, passives low) | window | window_fold | 0.323755 V | at least 0 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | function | 381.491 kohm | at least 375, at most 625 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | trim | flat | 0.186898 % | at most 0.5 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | trim | rout_positive | 2.67635 nS | at least 0 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | trim | flat_untrimmed | 0.132945 % | no limit | measured on the schematic (stretch row) |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | trim | gout_untrimmed | 1.51649 nS | no limit | measured on the schematic (stretch row) |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | step | overshoot | 4.61111e-06 % | at most 5 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | step | ringing | 0 % | at most 1 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | follower | follower_pm | 66.5669 deg | at least 55 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | fvf_loop | fvf_pm | 82.5118 deg | at least 55 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | startup | startup | 99.3294 % | at least 95 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | psrr | psrr | 47.673 dB | at least 40 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_rise_overshoot | 4.86127e-05 % | at most 5 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_fall_undershoot | 4.61713e-05 % | at most 5 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | pulse | pulse_floor | 0.0304377 V | at least 0 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_out_low | 0.0308819 V | at least 0 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_out_high | 0.324495 V | at least 0 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_follower | 0.136744 mV | at most 0.5 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_triode | 0.324707 V | at least 0 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_go | 1.13451 nS | at most 4 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_sink | 0.145707 V | at least 0 | met on the schematic |
| ff_hot_vlow (ff, 1.62 V, 70 C, passives low) | window | window_fold | 0.429746 V | at least 0 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | function | 508.831 kohm | at least 375, at most 625 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | trim | flat | 0.140194 % | at most 0.5 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | trim | rout_positive | 1.8434 nS | at least 0 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | trim | flat_untrimmed | 0.0826095 % | no limit | measured on the schematic (stretch row) |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | trim | gout_untrimmed | 0.66536 nS | no limit | measured on the schematic (stretch row) |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | step | overshoot | 0.000110301 % | at most 5 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | step | ringing | 0 % | at most 1 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | follower | follower_pm | 77.3957 deg | at least 55 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | fvf_loop | fvf_pm | 81.5921 deg | at least 55 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | startup | startup | 98.6922 % | at least 95 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | psrr | psrr | 48.8972 dB | at least 40 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_rise_overshoot | 0.000165997 % | at most 5 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_fall_undershoot | 0.000186569 % | at most 5 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | pulse | pulse_floor | 0.0404861 V | at least 0 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_out_low | 0.0408293 V | at least 0 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_out_high | 0.174456 V | at least 0 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_follower | 0.116844 mV | at most 0.5 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_triode | 0.278168 V | at least 0 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_go | 0.150365 nS | at most 4 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_sink | 0.133689 V | at least 0 | met on the schematic |
| ff_hot_rhigh (ff, 1.98 V, 70 C, passives high) | window | window_fold | 0.858885 V | at least 0 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | function | 511.745 kohm | at least 375, at most 625 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | trim | flat | 0.200108 % | at most 0.5 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | trim | rout_positive | 2.94318 nS | at least 0 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | trim | flat_untrimmed | 0.158367 % | no limit | measured on the schematic (stretch row) |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | trim | gout_untrimmed | 2.10356 nS | no limit | measured on the schematic (stretch row) |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | step | overshoot | 7.77587e-05 % | at most 5 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | step | ringing | 0 % | at most 1 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | follower | follower_pm | 79.9869 deg | at least 55 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | fvf_loop | fvf_pm | 79.9046 deg | at least 55 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | startup | startup | 98.9102 % | at least 95 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | psrr | psrr | 51.5793 dB | at least 40 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_rise_overshoot | 0.000108949 % | at most 5 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_fall_undershoot | 0.000175438 % | at most 5 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | pulse | pulse_floor | 0.03798 V | at least 0 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_out_low | 0.0382006 V | at least 0 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_out_high | 0.173881 V | at least 0 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_follower | 0.0581568 mV | at most 0.5 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_triode | 0.209745 V | at least 0 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_go | 2.27299 nS | at most 4 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_sink | 0.170437 V | at least 0 | met on the schematic |
| ss_hot_vlow (ss, 1.62 V, 70 C, passives high) | window | window_fold | 0.309932 V | at least 0 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | function | 615.675 kohm | at least 375, at most 625 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | trim | flat | 0.363198 % | at most 0.5 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | trim | rout_positive | 5.56487 nS | at least 0 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | trim | flat_untrimmed | 0.209565 % | no limit | measured on the schematic (stretch row) |
| sf_cold (sf, 1.62 V, 0 C, passives high) | trim | gout_untrimmed | 2.60039 nS | no limit | measured on the schematic (stretch row) |
| sf_cold (sf, 1.62 V, 0 C, passives high) | step | overshoot | 0.000185437 % | at most 5 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | step | ringing | 0.00010304 % | at most 1 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | follower | follower_pm | 77.1692 deg | at least 55 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | fvf_loop | fvf_pm | 71.3347 deg | at least 55 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | startup | startup | 98.6539 % | at least 95 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | psrr | psrr | 49.5498 dB | at least 40 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_rise_overshoot | 0.000218853 % | at most 5 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_fall_undershoot | 1.23831 % | at most 5 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | pulse | pulse_floor | 0.0190485 V | at least 0 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_out_low | 0.0275135 V | at least 0 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_out_high | 0.0702603 V | at least 0 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_follower | 0.0739408 mV | at most 0.5 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_triode | 0.0434257 V | at least 0 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_go | 2.08935 nS | at most 4 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_sink | 0.107305 V | at least 0 | met on the schematic |
| sf_cold (sf, 1.62 V, 0 C, passives high) | window | window_fold | 0.36291 V | at least 0 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | function | 449.604 kohm | at least 375, at most 625 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | trim | flat | 0.249961 % | at most 0.5 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | trim | rout_positive | 3.50526 nS | at least 0 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | trim | flat_untrimmed | 0.307697 % | no limit | measured on the schematic (stretch row) |
| fs_cold (fs, 1.62 V, 0 C, passives low) | trim | gout_untrimmed | 4.67373 nS | no limit | measured on the schematic (stretch row) |
| fs_cold (fs, 1.62 V, 0 C, passives low) | step | overshoot | 1.69434e-05 % | at most 5 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | step | ringing | 0 % | at most 1 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | follower | follower_pm | 73.1784 deg | at least 55 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | fvf_loop | fvf_pm | 77.0307 deg | at least 55 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | startup | startup | 98.6474 % | at least 95 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | psrr | psrr | 49.2052 dB | at least 40 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_rise_overshoot | 3.70348e-05 % | at most 5 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_fall_undershoot | 6.26105e-05 % | at most 5 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | pulse | pulse_floor | 0.018411 V | at least 0 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_out_low | 0.0186457 V | at least 0 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_out_high | 0.261788 V | at least 0 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_follower | 0.047968 mV | at most 0.5 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_triode | 0.179817 V | at least 0 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_go | 0.52249 nS | at most 4 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_sink | 0.141062 V | at least 0 | met on the schematic |
| fs_cold (fs, 1.62 V, 0 C, passives low) | window | window_fold | 0.528111 V | at least 0 | met on the schematic |
