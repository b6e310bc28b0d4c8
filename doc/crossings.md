# Corner crossings

The CI corners pair each process with its own supply, temperature and passive corner. The crossings below combine them the other way, within the ranges of the specification, and each block's shortest bench runs once at each of them. The whole loop (`loop_dc`) and the model (`model`) run at ff_cold and ss_hot, where Rz C2/T is lowest and highest.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 125 C | high |
| ff_low_supply_hot | ff | 1.62 V | 125 C | low |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_low_passives | ss | 1.62 V | -40 C | low |
| ff_high_passives | ff | 1.98 V | 125 C | high |

You make this page with `make crossings`, which runs `python3 crossings/run_crossings.py` on two cores in about two hours (`--cores` and `--jobs` give it more). Add `--schematic` to simulate the core's schematic instead of its extraction, and `--reuse` to rebuild the page from the logs of the last run. The crossings are not part of CI, so the figures below are those of the last run, made by `python3 crossings/run_crossings.py --cores 2 --jobs 4`, whose logs are kept under `build/crossings/`.

## Results

Every figure comes from `signoff sim` on the configurations in `crossings/`, which include the project's own and add the crossings as corners. Rows held at the typical corner alone and the mismatch rows are left out. The Netlist column repeats what signoff printed: `schematic` wherever any block of the run is simulated from its schematic, as the bias, front end and integrators always are, and `-` for the core configuration's rows, which signoff judges on the extracted core (its bench takes the bias block as a plain include). Unless the run used `--schematic`, the core is simulated from its extraction in every bench that instantiates it.

| Block | Bench | Crossing | Row | Figure | Limit | Value | Netlist | Met |
|---|---|---|---|---|---|---|---|---|
| core | `dac_charge` | ss_hot | dac_charge | `variation_pct` | at most 0.5 | 0.00248349 % | schematic | met |
| integrator1 | `cmfb1` | ss_hot | cmfb1_phase_margin | `phase_margin_deg` | at least 50 | 67.4057 deg | schematic | met |
| integrator2 | `cmfb2` | ss_hot | cmfb2_phase_margin | `phase_margin_deg` | at least 50 | 92.7469 deg | schematic | met |
| bias | `bias_loop` | ss_hot | bias_phase_margin | `phase_margin_deg` | at least 50 | 67.6891 deg | schematic | met |
| modulator | `startup` | ss_hot | startup | `settle_us` | at most 2 | 2.51613 us | schematic | not met |
| gm_input | `gm_input_sweep` | ss_hot | input_gm_flatness | `gm_spread_pct` | at most 1 | 0.220533 % | schematic | met |
| gm_input | `gm_input_sweep` | ss_hot | input_headroom | `least_input_vds_margin` | at least 0.03 | 0.079979 V | schematic | met |
| gm_input | `gm_input_sweep` | ss_hot | tail_headroom | `least_tail_vds` | at least 0.15 | 0.346467 V | schematic | met |
| gm_input | `gm_input_sweep` | ss_hot | tail_saturation | `least_tail_saturation_margin` | at least 0.03 | 0.157124 V | schematic | met |
| gm_input | `gm_input_sweep` | ss_hot | input_hd3 | `hd3_dbc` | at most -75 | -78.3496 dBc | schematic | met |
| integrator1 | `integrator1_split` | ss_hot | integrator1_leakage | `rout_c1_over_t` | at least 100 | 525.834 | schematic | met |
| bias | `bias_loop` | ss_hot | switch_rail_phase_margin | `vsw_phase_margin_deg` | at least 50 | 67.0024 deg | schematic | met |
| modulator | `startup` | ss_hot | startup_reached | `bias_points_reached` | at least 1 | 1 | schematic | met |
| modulator | `startup` | ss_hot | startup_dac_current | `dac_settle_us` | at most 2 | 1.07862 us | schematic | met |
| core | `dac_charge` | ss_hot | window_margin | `td_minus_tcq_ns` | at least 0.3 | 2.50349 ns | schematic | met |
| integrator2 | `integrator2_ac` | ss_hot | integrator2_zero_pole | `rz_co2_over_t` | at most 0.03 | 0.0266228 | schematic | met |
| integrator2 | `integrator2_ac` | ss_hot | integrator2_leakage | `rout_c2_over_t` | at least 50 | 393.068 | schematic | met |
| bias | `bias_loop` | ss_hot | bias_phase_margin_cold | `phase_margin_deg` | at least 50 | 61.4035 deg | schematic | met |
| core | `dac_charge` | ff_low_supply_hot | dac_charge | `variation_pct` | at most 0.5 | 0.000193572 % | schematic | met |
| integrator1 | `cmfb1` | ff_low_supply_hot | cmfb1_phase_margin | `phase_margin_deg` | at least 50 | 61.0257 deg | schematic | met |
| integrator2 | `cmfb2` | ff_low_supply_hot | cmfb2_phase_margin | `phase_margin_deg` | at least 50 | 88.4902 deg | schematic | met |
| bias | `bias_loop` | ff_low_supply_hot | bias_phase_margin | `phase_margin_deg` | at least 50 | 65.5635 deg | schematic | met |
| modulator | `startup` | ff_low_supply_hot | startup | `settle_us` | at most 2 | 1.57862 us | schematic | met |
| gm_input | `gm_input_sweep` | ff_low_supply_hot | input_gm_flatness | `gm_spread_pct` | at most 1 | 0.238677 % | schematic | met |
| gm_input | `gm_input_sweep` | ff_low_supply_hot | input_headroom | `least_input_vds_margin` | at least 0.03 | 0.0721559 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_low_supply_hot | tail_headroom | `least_tail_vds` | at least 0.15 | 0.374374 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_low_supply_hot | tail_saturation | `least_tail_saturation_margin` | at least 0.03 | 0.17786 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_low_supply_hot | input_hd3 | `hd3_dbc` | at most -75 | -78.1067 dBc | schematic | met |
| integrator1 | `integrator1_split` | ff_low_supply_hot | integrator1_leakage | `rout_c1_over_t` | at least 100 | 313.135 | schematic | met |
| bias | `bias_loop` | ff_low_supply_hot | switch_rail_phase_margin | `vsw_phase_margin_deg` | at least 50 | 69.3201 deg | schematic | met |
| modulator | `startup` | ff_low_supply_hot | startup_reached | `bias_points_reached` | at least 1 | 1 | schematic | met |
| modulator | `startup` | ff_low_supply_hot | startup_dac_current | `dac_settle_us` | at most 2 | 0.90675 us | schematic | met |
| core | `dac_charge` | ff_low_supply_hot | window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.64313 ns | schematic | met |
| integrator2 | `integrator2_ac` | ff_low_supply_hot | integrator2_zero_pole | `rz_co2_over_t` | at most 0.03 | 0.019074 | schematic | met |
| integrator2 | `integrator2_ac` | ff_low_supply_hot | integrator2_leakage | `rout_c2_over_t` | at least 50 | 279.616 | schematic | met |
| bias | `bias_loop` | ff_low_supply_hot | bias_phase_margin_cold | `phase_margin_deg` | at least 50 | 58.0723 deg | schematic | met |
| core | `dac_charge` | ff_cold | dac_charge | `variation_pct` | at most 0.5 | 2.8353e-05 % | schematic | met |
| integrator1 | `cmfb1` | ff_cold | cmfb1_phase_margin | `phase_margin_deg` | at least 50 | 61.8567 deg | schematic | met |
| integrator2 | `cmfb2` | ff_cold | cmfb2_phase_margin | `phase_margin_deg` | at least 50 | 89.7133 deg | schematic | met |
| bias | `bias_loop` | ff_cold | bias_phase_margin | `phase_margin_deg` | at least 50 | 54.1721 deg | schematic | met |
| modulator | `startup` | ff_cold | startup | `settle_us` | at most 2 | 1.21925 us | schematic | met |
| gm_input | `gm_input_sweep` | ff_cold | input_gm_flatness | `gm_spread_pct` | at most 1 | 0.0324814 % | schematic | met |
| gm_input | `gm_input_sweep` | ff_cold | input_headroom | `least_input_vds_margin` | at least 0.03 | 0.115836 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_cold | tail_headroom | `least_tail_vds` | at least 0.15 | 0.259323 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_cold | tail_saturation | `least_tail_saturation_margin` | at least 0.03 | 0.0987134 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_cold | input_hd3 | `hd3_dbc` | at most -75 | -89.5223 dBc | schematic | met |
| integrator1 | `integrator1_split` | ff_cold | integrator1_leakage | `rout_c1_over_t` | at least 100 | 943.481 | schematic | met |
| bias | `bias_loop` | ff_cold | switch_rail_phase_margin | `vsw_phase_margin_deg` | at least 50 | 63.1901 deg | schematic | met |
| modulator | `startup` | ff_cold | startup_reached | `bias_points_reached` | at least 1 | 1 | schematic | met |
| modulator | `startup` | ff_cold | startup_dac_current | `dac_settle_us` | at most 2 | 0.6255 us | schematic | met |
| core | `dac_charge` | ff_cold | window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.14355 ns | schematic | met |
| integrator2 | `integrator2_ac` | ff_cold | integrator2_zero_pole | `rz_co2_over_t` | at most 0.03 | 0.0162447 | schematic | met |
| integrator2 | `integrator2_ac` | ff_cold | integrator2_leakage | `rout_c2_over_t` | at least 50 | 359.509 | schematic | met |
| bias | `bias_loop` | ff_cold | bias_phase_margin_cold | `phase_margin_deg` | at least 50 | 54.1721 deg | schematic | met |
| core | `dac_charge` | ss_low_passives | dac_charge | `variation_pct` | at most 0.5 | 0.000991292 % | schematic | met |
| integrator1 | `cmfb1` | ss_low_passives | cmfb1_phase_margin | `phase_margin_deg` | at least 50 | 61.2461 deg | schematic | met |
| integrator2 | `cmfb2` | ss_low_passives | cmfb2_phase_margin | `phase_margin_deg` | at least 50 | 91.4929 deg | schematic | met |
| bias | `bias_loop` | ss_low_passives | bias_phase_margin | `phase_margin_deg` | at least 50 | 58.2777 deg | schematic | met |
| modulator | `startup` | ss_low_passives | startup | `settle_us` | at most 2 | 1.17237 us | schematic | met |
| gm_input | `gm_input_sweep` | ss_low_passives | input_gm_flatness | `gm_spread_pct` | at most 1 | 0.352454 % | schematic | met |
| gm_input | `gm_input_sweep` | ss_low_passives | input_headroom | `least_input_vds_margin` | at least 0.03 | 0.110395 V | schematic | met |
| gm_input | `gm_input_sweep` | ss_low_passives | tail_headroom | `least_tail_vds` | at least 0.15 | 0.216967 V | schematic | met |
| gm_input | `gm_input_sweep` | ss_low_passives | tail_saturation | `least_tail_saturation_margin` | at least 0.03 | 0.0560998 V | schematic | met |
| gm_input | `gm_input_sweep` | ss_low_passives | input_hd3 | `hd3_dbc` | at most -75 | -79.8969 dBc | schematic | met |
| integrator1 | `integrator1_split` | ss_low_passives | integrator1_leakage | `rout_c1_over_t` | at least 100 | 387.384 | schematic | met |
| bias | `bias_loop` | ss_low_passives | switch_rail_phase_margin | `vsw_phase_margin_deg` | at least 50 | 66.3969 deg | schematic | met |
| modulator | `startup` | ss_low_passives | startup_reached | `bias_points_reached` | at least 1 | 1 | schematic | met |
| modulator | `startup` | ss_low_passives | startup_dac_current | `dac_settle_us` | at most 2 | 1.0005 us | schematic | met |
| core | `dac_charge` | ss_low_passives | window_margin | `td_minus_tcq_ns` | at least 0.3 | 2.15711 ns | schematic | met |
| integrator2 | `integrator2_ac` | ss_low_passives | integrator2_zero_pole | `rz_co2_over_t` | at most 0.03 | 0.0179469 | schematic | met |
| integrator2 | `integrator2_ac` | ss_low_passives | integrator2_leakage | `rout_c2_over_t` | at least 50 | 283.585 | schematic | met |
| bias | `bias_loop` | ss_low_passives | bias_phase_margin_cold | `phase_margin_deg` | at least 50 | 58.2777 deg | schematic | met |
| core | `dac_charge` | ff_high_passives | dac_charge | `variation_pct` | at most 0.5 | 0.000124264 % | schematic | met |
| integrator1 | `cmfb1` | ff_high_passives | cmfb1_phase_margin | `phase_margin_deg` | at least 50 | 66.7015 deg | schematic | met |
| integrator2 | `cmfb2` | ff_high_passives | cmfb2_phase_margin | `phase_margin_deg` | at least 50 | 91.7448 deg | schematic | met |
| bias | `bias_loop` | ff_high_passives | bias_phase_margin | `phase_margin_deg` | at least 50 | 64.8771 deg | schematic | met |
| modulator | `startup` | ff_high_passives | startup | `settle_us` | at most 2 | 1.938 us | schematic | met |
| gm_input | `gm_input_sweep` | ff_high_passives | input_gm_flatness | `gm_spread_pct` | at most 1 | 0.289019 % | schematic | met |
| gm_input | `gm_input_sweep` | ff_high_passives | input_headroom | `least_input_vds_margin` | at least 0.03 | 0.064317 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_high_passives | tail_headroom | `least_tail_vds` | at least 0.15 | 0.390024 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_high_passives | tail_saturation | `least_tail_saturation_margin` | at least 0.03 | 0.201104 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_high_passives | input_hd3 | `hd3_dbc` | at most -75 | -76.2674 dBc | schematic | met |
| integrator1 | `integrator1_split` | ff_high_passives | integrator1_leakage | `rout_c1_over_t` | at least 100 | 1417.66 | schematic | met |
| bias | `bias_loop` | ff_high_passives | switch_rail_phase_margin | `vsw_phase_margin_deg` | at least 50 | 63.6505 deg | schematic | met |
| modulator | `startup` | ff_high_passives | startup_reached | `bias_points_reached` | at least 1 | 1 | schematic | met |
| modulator | `startup` | ff_high_passives | startup_dac_current | `dac_settle_us` | at most 2 | 1.35987 us | schematic | met |
| core | `dac_charge` | ff_high_passives | window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.64499 ns | schematic | met |
| integrator2 | `integrator2_ac` | ff_high_passives | integrator2_zero_pole | `rz_co2_over_t` | at most 0.03 | 0.0237688 | schematic | met |
| integrator2 | `integrator2_ac` | ff_high_passives | integrator2_leakage | `rout_c2_over_t` | at least 50 | 585.084 | schematic | met |
| bias | `bias_loop` | ff_high_passives | bias_phase_margin_cold | `phase_margin_deg` | at least 50 | 58.1792 deg | schematic | met |
| core | `dac_charge` | ss_hot | core_dac_charge | `variation_pct` | at most 0.5 | 0.00248349 % | - | met |
| core | `dac_charge` | ss_hot | core_window_margin | `td_minus_tcq_ns` | at least 0.3 | 2.50349 ns | - | met |
| core | `dac_charge` | ss_hot | core_delta | `delta_ns` | at least 0.1, at most 1.25 | 0.80875 ns | - | met |
| core | `dac_charge` | ss_hot | core_one_after_one | `one_after_one_pct` | at least -0.5, at most 0.5 | -0.064844 % | - | met |
| core | `dac_charge` | ss_hot | core_charge_share | `charge_share` | at least 0.975, at most 1.025 | 0.972483 | - | not met |
| core | `dac_charge` | ff_low_supply_hot | core_dac_charge | `variation_pct` | at most 0.5 | 0.000193572 % | - | met |
| core | `dac_charge` | ff_low_supply_hot | core_window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.64313 ns | - | met |
| core | `dac_charge` | ff_low_supply_hot | core_delta | `delta_ns` | at least 0.1, at most 1.25 | 0.47616 ns | - | met |
| core | `dac_charge` | ff_low_supply_hot | core_one_after_one | `one_after_one_pct` | at least -0.5, at most 0.5 | -0.0865736 % | - | met |
| core | `dac_charge` | ff_low_supply_hot | core_charge_share | `charge_share` | at least 0.975, at most 1.025 | 0.976159 | - | met |
| core | `dac_charge` | ff_cold | core_dac_charge | `variation_pct` | at most 0.5 | 2.8353e-05 % | - | met |
| core | `dac_charge` | ff_cold | core_window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.14355 ns | - | met |
| core | `dac_charge` | ff_cold | core_delta | `delta_ns` | at least 0.1, at most 1.25 | 0.10214 ns | - | met |
| core | `dac_charge` | ff_cold | core_one_after_one | `one_after_one_pct` | at least -0.5, at most 0.5 | -0.0348597 % | - | met |
| core | `dac_charge` | ff_cold | core_charge_share | `charge_share` | at least 0.975, at most 1.025 | 0.997906 | - | met |
| core | `dac_charge` | ss_low_passives | core_dac_charge | `variation_pct` | at most 0.5 | 0.000991292 % | - | met |
| core | `dac_charge` | ss_low_passives | core_window_margin | `td_minus_tcq_ns` | at least 0.3 | 2.15711 ns | - | met |
| core | `dac_charge` | ss_low_passives | core_delta | `delta_ns` | at least 0.1, at most 1.25 | 0.35826 ns | - | met |
| core | `dac_charge` | ss_low_passives | core_one_after_one | `one_after_one_pct` | at least -0.5, at most 0.5 | 0.0575917 % | - | met |
| core | `dac_charge` | ss_low_passives | core_charge_share | `charge_share` | at least 0.975, at most 1.025 | 1.00066 | - | met |
| core | `dac_charge` | ff_high_passives | core_dac_charge | `variation_pct` | at most 0.5 | 0.000124264 % | - | met |
| core | `dac_charge` | ff_high_passives | core_window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.64499 ns | - | met |
| core | `dac_charge` | ff_high_passives | core_delta | `delta_ns` | at least 0.1, at most 1.25 | 0.35883 ns | - | met |
| core | `dac_charge` | ff_high_passives | core_one_after_one | `one_after_one_pct` | at least -0.5, at most 0.5 | -0.190351 % | - | met |
| core | `dac_charge` | ff_high_passives | core_charge_share | `charge_share` | at least 0.975, at most 1.025 | 0.985887 | - | met |
| modulator | `loop_dc` | ff_cold | dc_error | `error_pct_fs` | at most 4.5 | 0.78125 % FS | schematic | met |
| modulator | `loop_dc` | ff_cold | o1_swing | `o1_peak_swing_mv` | at most 120 | 95.7544 mV | schematic | met |
| modulator | `loop_dc` | ff_cold | load_headroom | `least_load_margin_v` | at least 0.05 | 0.489088 V | schematic | met |
| modulator | `loop_dc` | ff_cold | switch_rail_excursion | `vsw_excursion_mv` | at most 16 | 6.082 mV | schematic | met |
| modulator | `loop_dc` | ff_cold | o1_swing_cold | `o1_peak_swing_mv` | at most 120 | 95.7544 mV | schematic | met |
| modulator | `loop_dc` | ss_hot | dc_error | `error_pct_fs` | at most 4.5 | 0.78125 % FS | schematic | met |
| modulator | `loop_dc` | ss_hot | o1_swing | `o1_peak_swing_mv` | at most 120 | 34.8226 mV | schematic | met |
| modulator | `loop_dc` | ss_hot | load_headroom | `least_load_margin_v` | at least 0.05 | 0.217662 V | schematic | met |
| modulator | `loop_dc` | ss_hot | switch_rail_excursion | `vsw_excursion_mv` | at most 16 | 7.701 mV | schematic | met |
| modulator | `loop_dc` | ss_hot | o1_swing_cold | `o1_peak_swing_mv` | at most 120 | 39.6233 mV | schematic | met |
| model | `model` | ff_cold | model_sndr | `sndr_db` | at least 64 | 64.87 dB | schematic | met |
| model | `model` | ss_hot | model_sndr | `sndr_db` | at least 64 | 67.48 dB | schematic | met |

2 of 127 rows are not met at a crossing.
