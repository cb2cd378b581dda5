# Crossings

Written by benches/crossings.py (`make crossings`) on 2026-12-24: each bench of the list below once at
every crossing, schematic, no mismatch samples (`signoff sim benches/crossings.toml BENCH --corner C
--samples 0`). The logs are in build/crossings/, which is not committed. The rows are those of
signoff/ctia.toml that hold at every corner; a row with its own corners list (function_typical,
power, f_low, the mismatch and IREF rows) is judged only there. A miss here is kept as a row at
its own corner in signoff/ctia.toml or listed in signoff/pending.

| crossing | process | VDD (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_1v98_cold | ss | 1.98 | -20 | high |
| sf_1v98_hot | sf | 1.98 | 85 | nominal |
| fs_1v62_cold | fs | 1.62 | -20 | nominal |
| fs_1v98_hot | fs | 1.98 | 85 | nominal |
| tt_1v62 | tt | 1.62 | 27 | nominal |
| ss_1v62_cold_plow | ss | 1.62 | -20 | low |
| ss_1v62_hot | ss | 1.62 | 85 | high |
| ff_1v62_hot_plow | ff | 1.62 | 85 | low |
| ff_1v62_hot_phigh | ff | 1.62 | 85 | high |
| sf_1v62_cold | sf | 1.62 | -20 | nominal |

Benches: ota, stab_cmfb, stab_servo, sink, stab_sink, trim_ron, pr, ac, func, large, stab_dm, noise, startup, trim.

## Misses

None: every row met at every crossing.

## Every row

| crossing | row | figure | limit | status |
|---|---|---|---|---|
| ss_1v98_cold | ota_gain | 64.97944 dB | at least 60 | met |
| ss_1v98_cold | cmfb_pm | 76.5098 deg | at least 55 | met |
| ss_1v98_cold | servo_pm | 79.7843 deg | at least 55 | met |
| ss_1v98_cold | sink_output_resistance | 183.834 MOhm | at least 32 | met |
| ss_1v98_cold | sink_loop_pm | 60.7861 deg | at least 45 | met |
| ss_1v98_cold | switch_resistance | 407.621 Ohm | at most 697 | met |
| ss_1v98_cold | pseudo_resistance | 118.033 MOhm | at least 100, at most 250 | met |
| ss_1v98_cold | pseudo_linear_current | 1.31381 nA | at least 1 | met |
| ss_1v98_cold | band_flatness | 1.3222 dB | at most 3 | met |
| ss_1v98_cold | peaking | 0.203133 dB | at most 1 | met |
| ss_1v98_cold | function_corners | 324.749 kOhm | at least 244, at most 360 | met |
| ss_1v98_cold | g_headroom | 522.343 mV | at least 150 | met |
| ss_1v98_cold | largest_input_distortion | 0.190366 % | at most 1 | met |
| ss_1v98_cold | largest_input_compression | 0.0615623 % | at most 1 | met |
| ss_1v98_cold | dm_loop_pm | 66.6542 deg | at least 45 | met |
| ss_1v98_cold | noise_10m | 0.636914 pA/rtHz | at most 1.5 | met |
| ss_1v98_cold | noise_10m_stretch | 0.636914 pA/rtHz | at most 1 | met |
| ss_1v98_cold | startup | 85.7451 us | at most 200 | met |
| ss_1v98_cold | zt_trimmed | 300.949 kOhm | at least 291, at most 309 | met |
| sf_1v98_hot | ota_gain | 61.99914 dB | at least 60 | met |
| sf_1v98_hot | cmfb_pm | 80.7565 deg | at least 55 | met |
| sf_1v98_hot | servo_pm | 115.741 deg | at least 55 | met |
| sf_1v98_hot | sink_output_resistance | 133.835 MOhm | at least 32 | met |
| sf_1v98_hot | sink_loop_pm | 58.9283 deg | at least 45 | met |
| sf_1v98_hot | switch_resistance | 420.357 Ohm | at most 697 | met |
| sf_1v98_hot | pseudo_resistance | 149.427 MOhm | at least 100, at most 250 | met |
| sf_1v98_hot | pseudo_linear_current | 1.32604 nA | at least 1 | met |
| sf_1v98_hot | band_flatness | 1.03381 dB | at most 3 | met |
| sf_1v98_hot | peaking | 0.196611 dB | at most 1 | met |
| sf_1v98_hot | function_corners | 306.013 kOhm | at least 244, at most 360 | met |
| sf_1v98_hot | g_headroom | 649.401 mV | at least 150 | met |
| sf_1v98_hot | largest_input_distortion | 0.128495 % | at most 1 | met |
| sf_1v98_hot | largest_input_compression | 0.0747221 % | at most 1 | met |
| sf_1v98_hot | dm_loop_pm | 69.9921 deg | at least 45 | met |
| sf_1v98_hot | noise_10m | 0.724856 pA/rtHz | at most 1.5 | met |
| sf_1v98_hot | noise_10m_stretch | 0.724856 pA/rtHz | at most 1 | met |
| sf_1v98_hot | startup | 53.6065 us | at most 200 | met |
| sf_1v98_hot | zt_trimmed | 299.023 kOhm | at least 291, at most 309 | met |
| fs_1v62_cold | ota_gain | 63.47043 dB | at least 60 | met |
| fs_1v62_cold | cmfb_pm | 78.1923 deg | at least 55 | met |
| fs_1v62_cold | servo_pm | 79.6338 deg | at least 55 | met |
| fs_1v62_cold | sink_output_resistance | 97.2945 MOhm | at least 32 | met |
| fs_1v62_cold | sink_loop_pm | 58.3591 deg | at least 45 | met |
| fs_1v62_cold | switch_resistance | 435.437 Ohm | at most 697 | met |
| fs_1v62_cold | pseudo_resistance | 115.518 MOhm | at least 100, at most 250 | met |
| fs_1v62_cold | pseudo_linear_current | 1.32175 nA | at least 1 | met |
| fs_1v62_cold | band_flatness | 1.07113 dB | at most 3 | met |
| fs_1v62_cold | peaking | 0.183873 dB | at most 1 | met |
| fs_1v62_cold | function_corners | 294.286 kOhm | at least 244, at most 360 | met |
| fs_1v62_cold | g_headroom | 223.909 mV | at least 150 | met |
| fs_1v62_cold | largest_input_distortion | 0.328723 % | at most 1 | met |
| fs_1v62_cold | largest_input_compression | 0.186534 % | at most 1 | met |
| fs_1v62_cold | dm_loop_pm | 69.5669 deg | at least 45 | met |
| fs_1v62_cold | noise_10m | 0.637175 pA/rtHz | at most 1.5 | met |
| fs_1v62_cold | noise_10m_stretch | 0.637175 pA/rtHz | at most 1 | met |
| fs_1v62_cold | startup | 81.6292 us | at most 200 | met |
| fs_1v62_cold | zt_trimmed | 299.842 kOhm | at least 291, at most 309 | met |
| fs_1v98_hot | ota_gain | 62.13361 dB | at least 60 | met |
| fs_1v98_hot | cmfb_pm | 78.9932 deg | at least 55 | met |
| fs_1v98_hot | servo_pm | 100.683 deg | at least 55 | met |
| fs_1v98_hot | sink_output_resistance | 99.099 MOhm | at least 32 | met |
| fs_1v98_hot | sink_loop_pm | 60.6207 deg | at least 45 | met |
| fs_1v98_hot | switch_resistance | 375.022 Ohm | at most 697 | met |
| fs_1v98_hot | pseudo_resistance | 144.151 MOhm | at least 100, at most 250 | met |
| fs_1v98_hot | pseudo_linear_current | 1.37727 nA | at least 1 | met |
| fs_1v98_hot | band_flatness | 1.02344 dB | at most 3 | met |
| fs_1v98_hot | peaking | 0.193774 dB | at most 1 | met |
| fs_1v98_hot | function_corners | 307.943 kOhm | at least 244, at most 360 | met |
| fs_1v98_hot | g_headroom | 582.044 mV | at least 150 | met |
| fs_1v98_hot | largest_input_distortion | 0.124227 % | at most 1 | met |
| fs_1v98_hot | largest_input_compression | 0.100809 % | at most 1 | met |
| fs_1v98_hot | dm_loop_pm | 70.0214 deg | at least 45 | met |
| fs_1v98_hot | noise_10m | 0.726973 pA/rtHz | at most 1.5 | met |
| fs_1v98_hot | noise_10m_stretch | 0.726973 pA/rtHz | at most 1 | met |
| fs_1v98_hot | startup | 60.2072 us | at most 200 | met |
| fs_1v98_hot | zt_trimmed | 299.02 kOhm | at least 291, at most 309 | met |
| tt_1v62 | ota_gain | 62.56078 dB | at least 60 | met |
| tt_1v62 | cmfb_pm | 80.5865 deg | at least 55 | met |
| tt_1v62 | servo_pm | 99.072 deg | at least 55 | met |
| tt_1v62 | sink_output_resistance | 83.6374 MOhm | at least 32 | met |
| tt_1v62 | sink_loop_pm | 58.4039 deg | at least 45 | met |
| tt_1v62 | switch_resistance | 477.139 Ohm | at most 697 | met |
| tt_1v62 | pseudo_resistance | 134.058 MOhm | at least 100, at most 250 | met |
| tt_1v62 | pseudo_linear_current | 1.29733 nA | at least 1 | met |
| tt_1v62 | band_flatness | 1.04029 dB | at most 3 | met |
| tt_1v62 | peaking | 0.204027 dB | at most 1 | met |
| tt_1v62 | function_corners | 298.723 kOhm | at least 244, at most 360 | met |
| tt_1v62 | g_headroom | 292.832 mV | at least 150 | met |
| tt_1v62 | largest_input_distortion | 0.197761 % | at most 1 | met |
| tt_1v62 | largest_input_compression | 0.162731 % | at most 1 | met |
| tt_1v62 | dm_loop_pm | 70.0664 deg | at least 45 | met |
| tt_1v62 | noise_10m | 0.678305 pA/rtHz | at most 1.5 | met |
| tt_1v62 | noise_10m_stretch | 0.678305 pA/rtHz | at most 1 | met |
| tt_1v62 | startup | 71.4425 us | at most 200 | met |
| tt_1v62 | zt_trimmed | 298.721 kOhm | at least 291, at most 309 | met |
| ss_1v62_cold_plow | ota_gain | 62.06616 dB | at least 60 | met |
| ss_1v62_cold_plow | cmfb_pm | 77.8284 deg | at least 55 | met |
| ss_1v62_cold_plow | servo_pm | 111.463 deg | at least 55 | met |
| ss_1v62_cold_plow | sink_output_resistance | 110.516 MOhm | at least 32 | met |
| ss_1v62_cold_plow | sink_loop_pm | 55.5455 deg | at least 45 | met |
| ss_1v62_cold_plow | switch_resistance | 530.974 Ohm | at most 697 | met |
| ss_1v62_cold_plow | pseudo_resistance | 121.861 MOhm | at least 100, at most 250 | met |
| ss_1v62_cold_plow | pseudo_linear_current | 1.24997 nA | at least 1 | met |
| ss_1v62_cold_plow | band_flatness | 0.808108 dB | at most 3 | met |
| ss_1v62_cold_plow | peaking | 0.203389 dB | at most 1 | met |
| ss_1v62_cold_plow | function_corners | 249.431 kOhm | at least 244, at most 360 | met |
| ss_1v62_cold_plow | g_headroom | 238.152 mV | at least 150 | met |
| ss_1v62_cold_plow | largest_input_distortion | 0.56528 % | at most 1 | met |
| ss_1v62_cold_plow | largest_input_compression | 0.287906 % | at most 1 | met |
| ss_1v62_cold_plow | dm_loop_pm | 72.367 deg | at least 45 | met |
| ss_1v62_cold_plow | noise_10m | 0.623556 pA/rtHz | at most 1.5 | met |
| ss_1v62_cold_plow | noise_10m_stretch | 0.623556 pA/rtHz | at most 1 | met |
| ss_1v62_cold_plow | startup | 77.0903 us | at most 200 | met |
| ss_1v62_cold_plow | zt_trimmed | 298.642 kOhm | at least 291, at most 309 | met |
| ss_1v62_hot | ota_gain | 61.25958 dB | at least 60 | met |
| ss_1v62_hot | cmfb_pm | 82.5531 deg | at least 55 | met |
| ss_1v62_hot | servo_pm | 101.436 deg | at least 55 | met |
| ss_1v62_hot | sink_output_resistance | 45.193 MOhm | at least 32 | met |
| ss_1v62_hot | sink_loop_pm | 61.1231 deg | at least 45 | met |
| ss_1v62_hot | switch_resistance | 529.435 Ohm | at most 697 | met |
| ss_1v62_hot | pseudo_resistance | 154.78 MOhm | at least 100, at most 250 | met |
| ss_1v62_hot | pseudo_linear_current | 1.28518 nA | at least 1 | met |
| ss_1v62_hot | band_flatness | 1.23479 dB | at most 3 | met |
| ss_1v62_hot | peaking | 0.256649 dB | at most 1 | met |
| ss_1v62_hot | function_corners | 342.204 kOhm | at least 244, at most 360 | met |
| ss_1v62_hot | g_headroom | 316.067 mV | at least 150 | met |
| ss_1v62_hot | largest_input_distortion | 0.0700232 % | at most 1 | met |
| ss_1v62_hot | largest_input_compression | 0.105446 % | at most 1 | met |
| ss_1v62_hot | dm_loop_pm | 67.5463 deg | at least 45 | met |
| ss_1v62_hot | noise_10m | 0.742229 pA/rtHz | at most 1.5 | met |
| ss_1v62_hot | noise_10m_stretch | 0.742229 pA/rtHz | at most 1 | met |
| ss_1v62_hot | startup | 70.2119 us | at most 200 | met |
| ss_1v62_hot | zt_trimmed | 301.724 kOhm | at least 291, at most 309 | met |
| ff_1v62_hot_plow | ota_gain | 60.40719 dB | at least 60 | met |
| ff_1v62_hot_plow | cmfb_pm | 75.4805 deg | at least 55 | met |
| ff_1v62_hot_plow | servo_pm | 114.972 deg | at least 55 | met |
| ff_1v62_hot_plow | sink_output_resistance | 46.5178 MOhm | at least 32 | met |
| ff_1v62_hot_plow | sink_loop_pm | 56.2786 deg | at least 45 | met |
| ff_1v62_hot_plow | switch_resistance | 437.958 Ohm | at most 697 | met |
| ff_1v62_hot_plow | pseudo_resistance | 149.172 MOhm | at least 100, at most 250 | met |
| ff_1v62_hot_plow | pseudo_linear_current | 1.31882 nA | at least 1 | met |
| ff_1v62_hot_plow | band_flatness | 0.751198 dB | at most 3 | met |
| ff_1v62_hot_plow | peaking | 0.189483 dB | at most 1 | met |
| ff_1v62_hot_plow | function_corners | 269.385 kOhm | at least 244, at most 360 | met |
| ff_1v62_hot_plow | g_headroom | 351.007 mV | at least 150 | met |
| ff_1v62_hot_plow | largest_input_distortion | 0.329886 % | at most 1 | met |
| ff_1v62_hot_plow | largest_input_compression | 0.389819 % | at most 1 | met |
| ff_1v62_hot_plow | dm_loop_pm | 72.953 deg | at least 45 | met |
| ff_1v62_hot_plow | noise_10m | 0.715655 pA/rtHz | at most 1.5 | met |
| ff_1v62_hot_plow | noise_10m_stretch | 0.715655 pA/rtHz | at most 1 | met |
| ff_1v62_hot_plow | startup | 48.4829 us | at most 200 | met |
| ff_1v62_hot_plow | zt_trimmed | 298.474 kOhm | at least 291, at most 309 | met |
| ff_1v62_hot_phigh | ota_gain | 62.1575 dB | at least 60 | met |
| ff_1v62_hot_phigh | cmfb_pm | 80.8191 deg | at least 55 | met |
| ff_1v62_hot_phigh | servo_pm | 94.6108 deg | at least 55 | met |
| ff_1v62_hot_phigh | sink_output_resistance | 46.5178 MOhm | at least 32 | met |
| ff_1v62_hot_phigh | sink_loop_pm | 61.1347 deg | at least 45 | met |
| ff_1v62_hot_phigh | switch_resistance | 441.1 Ohm | at most 697 | met |
| ff_1v62_hot_phigh | pseudo_resistance | 149.172 MOhm | at least 100, at most 250 | met |
| ff_1v62_hot_phigh | pseudo_linear_current | 1.31882 nA | at least 1 | met |
| ff_1v62_hot_phigh | band_flatness | 1.24768 dB | at most 3 | met |
| ff_1v62_hot_phigh | peaking | 0.218567 dB | at most 1 | met |
| ff_1v62_hot_phigh | function_corners | 352.314 kOhm | at least 244, at most 360 | met |
| ff_1v62_hot_phigh | g_headroom | 352.956 mV | at least 150 | met |
| ff_1v62_hot_phigh | largest_input_distortion | 0.0899498 % | at most 1 | met |
| ff_1v62_hot_phigh | largest_input_compression | 0.130082 % | at most 1 | met |
| ff_1v62_hot_phigh | dm_loop_pm | 67.4753 deg | at least 45 | met |
| ff_1v62_hot_phigh | noise_10m | 0.738817 pA/rtHz | at most 1.5 | met |
| ff_1v62_hot_phigh | noise_10m_stretch | 0.738817 pA/rtHz | at most 1 | met |
| ff_1v62_hot_phigh | startup | 62.5974 us | at most 200 | met |
| ff_1v62_hot_phigh | zt_trimmed | 298.269 kOhm | at least 291, at most 309 | met |
| sf_1v62_cold | ota_gain | 63.10356 dB | at least 60 | met |
| sf_1v62_cold | cmfb_pm | 87.2801 deg | at least 55 | met |
| sf_1v62_cold | servo_pm | 106.252 deg | at least 55 | met |
| sf_1v62_cold | sink_output_resistance | 125.293 MOhm | at least 32 | met |
| sf_1v62_cold | sink_loop_pm | 58.2086 deg | at least 45 | met |
| sf_1v62_cold | switch_resistance | 530.164 Ohm | at most 697 | met |
| sf_1v62_cold | pseudo_resistance | 123.217 MOhm | at least 100, at most 250 | met |
| sf_1v62_cold | pseudo_linear_current | 1.21232 nA | at least 1 | met |
| sf_1v62_cold | band_flatness | 1.07243 dB | at most 3 | met |
| sf_1v62_cold | peaking | 0.196934 dB | at most 1 | met |
| sf_1v62_cold | function_corners | 292.116 kOhm | at least 244, at most 360 | met |
| sf_1v62_cold | g_headroom | 291.359 mV | at least 150 | met |
| sf_1v62_cold | largest_input_distortion | 0.372135 % | at most 1 | met |
| sf_1v62_cold | largest_input_compression | 0.139742 % | at most 1 | met |
| sf_1v62_cold | dm_loop_pm | 69.8145 deg | at least 45 | met |
| sf_1v62_cold | noise_10m | 0.61978 pA/rtHz | at most 1.5 | met |
| sf_1v62_cold | noise_10m_stretch | 0.61978 pA/rtHz | at most 1 | met |
| sf_1v62_cold | startup | 79.6969 us | at most 200 | met |
| sf_1v62_cold | zt_trimmed | 299.732 kOhm | at least 291, at most 309 | met |
