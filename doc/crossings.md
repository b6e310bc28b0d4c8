# Corner crossings

The CI corners pair each process with its own supply, temperature and passive corner. The crossings below combine them the other way, within the ranges of the specification, and each block's shortest bench runs once at each of them. The whole loop (`loop_dc`) runs at ff_cold and ss_hot, where Rz C2/T is lowest and highest.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 125 C | high |
| ff_low_supply_hot | ff | 1.62 V | 125 C | low |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_low_passives | ss | 1.62 V | -40 C | low |
| ff_high_passives | ff | 1.98 V | 125 C | high |

You make this page with `make crossings`, which runs `python3 crossings/run_crossings.py` on two cores in about an hour. Add `--schematic` to simulate the core's schematic instead of its extraction, and `--reuse` to rebuild the page from the logs of the last run. The crossings are not part of CI, so the figures below are those of the last run, made by `python3 crossings/run_crossings.py --schematic`, whose logs are kept under `build/crossings/`.

## Results

Every figure comes from `signoff sim` on the configurations in `crossings/`, which include the project's own and add the crossings as corners. Rows held at the typical corner alone and the mismatch rows are left out.

| Block | Bench | Crossing | Row | Figure | Limit | Value | Netlist | Met |
|---|---|---|---|---|---|---|---|---|
| core | `dac_charge` | ss_hot | dac_charge | `variation_pct` | at most 0.5 | 4.1389e-05 % | schematic | met |
| integrator1 | `cmfb1` | ss_hot | cmfb1_phase_margin | `phase_margin_deg` | at least 50 | 66.21 deg | schematic | met |
| integrator2 | `cmfb2` | ss_hot | cmfb2_phase_margin | `phase_margin_deg` | at least 50 | 90.7208 deg | schematic | met |
| bias | `bias_loop` | ss_hot | bias_phase_margin | `phase_margin_deg` | at least 50 | 63.9717 deg | schematic | met |
| modulator | `startup` | ss_hot | startup | `settle_us` | at most 2 | 1.96925 us | schematic | met |
| gm_input | `gm_input_sweep` | ss_hot | input_gm_flatness | `gm_spread_pct` | at most 1 | 0.185201 % | schematic | met |
| gm_input | `gm_input_sweep` | ss_hot | input_headroom | `least_input_vds_margin` | at least 0.03 | 0.0796805 V | schematic | met |
| gm_input | `gm_input_sweep` | ss_hot | tail_headroom | `least_tail_vds` | at least 0.15 | 0.346285 V | schematic | met |
| gm_input | `gm_input_sweep` | ss_hot | tail_saturation | `least_tail_saturation_margin` | at least 0.03 | 0.135614 V | schematic | met |
| gm_input | `gm_input_sweep` | ss_hot | input_hd3 | `hd3_dbc` | at most -75 | -79.6696 dBc | schematic | met |
| integrator1 | `integrator1_split` | ss_hot | integrator1_leakage | `rout_c1_over_t` | at least 100 | 425.922 | schematic | met |
| bias | `bias_loop` | ss_hot | switch_rail_phase_margin | `vsw_phase_margin_deg` | at least 50 | 66.7856 deg | schematic | met |
| modulator | `startup` | ss_hot | startup_reached | `bias_points_reached` | at least 1 | 1 | schematic | met |
| modulator | `startup` | ss_hot | startup_dac_current | `dac_settle_us` | at most 2 | 0.938 us | schematic | met |
| core | `dac_charge` | ss_hot | window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.81301 ns | schematic | met |
| integrator2 | `integrator2_ac` | ss_hot | integrator2_zero_pole | `rz_co2_over_t` | at most 0.03 | 0.0258163 | schematic | met |
| integrator2 | `integrator2_ac` | ss_hot | integrator2_leakage | `rout_c2_over_t` | at least 50 | 655.73 | schematic | met |
| core | `dac_charge` | ff_low_supply_hot | dac_charge | `variation_pct` | at most 0.5 | 4.20281e-05 % | schematic | met |
| integrator1 | `cmfb1` | ff_low_supply_hot | cmfb1_phase_margin | `phase_margin_deg` | at least 50 | 59.7721 deg | schematic | met |
| integrator2 | `cmfb2` | ff_low_supply_hot | cmfb2_phase_margin | `phase_margin_deg` | at least 50 | 86.8646 deg | schematic | met |
| bias | `bias_loop` | ff_low_supply_hot | bias_phase_margin | `phase_margin_deg` | at least 50 | 61.282 deg | schematic | met |
| modulator | `startup` | ff_low_supply_hot | startup | `settle_us` | at most 2 | 0.984875 us | schematic | met |
| gm_input | `gm_input_sweep` | ff_low_supply_hot | input_gm_flatness | `gm_spread_pct` | at most 1 | 0.209144 % | schematic | met |
| gm_input | `gm_input_sweep` | ff_low_supply_hot | input_headroom | `least_input_vds_margin` | at least 0.03 | 0.0719145 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_low_supply_hot | tail_headroom | `least_tail_vds` | at least 0.15 | 0.374245 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_low_supply_hot | tail_saturation | `least_tail_saturation_margin` | at least 0.03 | 0.152988 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_low_supply_hot | input_hd3 | `hd3_dbc` | at most -75 | -79.2018 dBc | schematic | met |
| integrator1 | `integrator1_split` | ff_low_supply_hot | integrator1_leakage | `rout_c1_over_t` | at least 100 | 221.011 | schematic | met |
| bias | `bias_loop` | ff_low_supply_hot | switch_rail_phase_margin | `vsw_phase_margin_deg` | at least 50 | 72.5939 deg | schematic | met |
| modulator | `startup` | ff_low_supply_hot | startup_reached | `bias_points_reached` | at least 1 | 1 | schematic | met |
| modulator | `startup` | ff_low_supply_hot | startup_dac_current | `dac_settle_us` | at most 2 | 0.797375 us | schematic | met |
| core | `dac_charge` | ff_low_supply_hot | window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.10651 ns | schematic | met |
| integrator2 | `integrator2_ac` | ff_low_supply_hot | integrator2_zero_pole | `rz_co2_over_t` | at most 0.03 | 0.0184597 | schematic | met |
| integrator2 | `integrator2_ac` | ff_low_supply_hot | integrator2_leakage | `rout_c2_over_t` | at least 50 | 463.282 | schematic | met |
| core | `dac_charge` | ff_cold | dac_charge | `variation_pct` | at most 0.5 | 4.76098e-06 % | schematic | met |
| integrator1 | `cmfb1` | ff_cold | cmfb1_phase_margin | `phase_margin_deg` | at least 50 | 60.4292 deg | schematic | met |
| integrator2 | `cmfb2` | ff_cold | cmfb2_phase_margin | `phase_margin_deg` | at least 50 | 88.1111 deg | schematic | met |
| bias | `bias_loop` | ff_cold | bias_phase_margin | `phase_margin_deg` | at least 50 | 49.158 deg | schematic | not met |
| modulator | `startup` | ff_cold | startup | `settle_us` | at most 2 | 0.90675 us | schematic | met |
| gm_input | `gm_input_sweep` | ff_cold | input_gm_flatness | `gm_spread_pct` | at most 1 | 0.0716386 % | schematic | met |
| gm_input | `gm_input_sweep` | ff_cold | input_headroom | `least_input_vds_margin` | at least 0.03 | 0.115507 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_cold | tail_headroom | `least_tail_vds` | at least 0.15 | 0.259073 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_cold | tail_saturation | `least_tail_saturation_margin` | at least 0.03 | 0.0821428 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_cold | input_hd3 | `hd3_dbc` | at most -75 | -106.528 dBc | schematic | met |
| integrator1 | `integrator1_split` | ff_cold | integrator1_leakage | `rout_c1_over_t` | at least 100 | 896.525 | schematic | met |
| bias | `bias_loop` | ff_cold | switch_rail_phase_margin | `vsw_phase_margin_deg` | at least 50 | 57.9224 deg | schematic | met |
| modulator | `startup` | ff_cold | startup_reached | `bias_points_reached` | at least 1 | 1 | schematic | met |
| modulator | `startup` | ff_cold | startup_dac_current | `dac_settle_us` | at most 2 | 0.688 us | schematic | met |
| core | `dac_charge` | ff_cold | window_margin | `td_minus_tcq_ns` | at least 0.3 | 0.62066 ns | schematic | met |
| integrator2 | `integrator2_ac` | ff_cold | integrator2_zero_pole | `rz_co2_over_t` | at most 0.03 | 0.0158825 | schematic | met |
| integrator2 | `integrator2_ac` | ff_cold | integrator2_leakage | `rout_c2_over_t` | at least 50 | 468.032 | schematic | met |
| core | `dac_charge` | ss_low_passives | dac_charge | `variation_pct` | at most 0.5 | 3.7285e-05 % | schematic | met |
| integrator1 | `cmfb1` | ss_low_passives | cmfb1_phase_margin | `phase_margin_deg` | at least 50 | 60.0405 deg | schematic | met |
| integrator2 | `cmfb2` | ss_low_passives | cmfb2_phase_margin | `phase_margin_deg` | at least 50 | 89.7744 deg | schematic | met |
| bias | `bias_loop` | ss_low_passives | bias_phase_margin | `phase_margin_deg` | at least 50 | 55.2269 deg | schematic | met |
| modulator | `startup` | ss_low_passives | startup | `settle_us` | at most 2 | 1.40675 us | schematic | met |
| gm_input | `gm_input_sweep` | ss_low_passives | input_gm_flatness | `gm_spread_pct` | at most 1 | 0.723067 % | schematic | met |
| gm_input | `gm_input_sweep` | ss_low_passives | input_headroom | `least_input_vds_margin` | at least 0.03 | 0.111141 V | schematic | met |
| gm_input | `gm_input_sweep` | ss_low_passives | tail_headroom | `least_tail_vds` | at least 0.15 | 0.216804 V | schematic | met |
| gm_input | `gm_input_sweep` | ss_low_passives | tail_saturation | `least_tail_saturation_margin` | at least 0.03 | 0.0393361 V | schematic | met |
| gm_input | `gm_input_sweep` | ss_low_passives | input_hd3 | `hd3_dbc` | at most -75 | -73.3002 dBc | schematic | not met |
| integrator1 | `integrator1_split` | ss_low_passives | integrator1_leakage | `rout_c1_over_t` | at least 100 | 422.848 | schematic | met |
| bias | `bias_loop` | ss_low_passives | switch_rail_phase_margin | `vsw_phase_margin_deg` | at least 50 | 63.2752 deg | schematic | met |
| modulator | `startup` | ss_low_passives | startup_reached | `bias_points_reached` | at least 1 | 1 | schematic | met |
| modulator | `startup` | ss_low_passives | startup_dac_current | `dac_settle_us` | at most 2 | 0.922375 us | schematic | met |
| core | `dac_charge` | ss_low_passives | window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.31974 ns | schematic | met |
| integrator2 | `integrator2_ac` | ss_low_passives | integrator2_zero_pole | `rz_co2_over_t` | at most 0.03 | 0.0174954 | schematic | met |
| integrator2 | `integrator2_ac` | ss_low_passives | integrator2_leakage | `rout_c2_over_t` | at least 50 | 405.816 | schematic | met |
| core | `dac_charge` | ff_high_passives | dac_charge | `variation_pct` | at most 0.5 | 2.08726e-05 % | schematic | met |
| integrator1 | `cmfb1` | ff_high_passives | cmfb1_phase_margin | `phase_margin_deg` | at least 50 | 65.3565 deg | schematic | met |
| integrator2 | `cmfb2` | ff_high_passives | cmfb2_phase_margin | `phase_margin_deg` | at least 50 | 89.589 deg | schematic | met |
| bias | `bias_loop` | ff_high_passives | bias_phase_margin | `phase_margin_deg` | at least 50 | 59.6691 deg | schematic | met |
| modulator | `startup` | ff_high_passives | startup | `settle_us` | at most 2 | 1.438 us | schematic | met |
| gm_input | `gm_input_sweep` | ff_high_passives | input_gm_flatness | `gm_spread_pct` | at most 1 | 0.268652 % | schematic | met |
| gm_input | `gm_input_sweep` | ff_high_passives | input_headroom | `least_input_vds_margin` | at least 0.03 | 0.0656574 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_high_passives | tail_headroom | `least_tail_vds` | at least 0.15 | 0.38986 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_high_passives | tail_saturation | `least_tail_saturation_margin` | at least 0.03 | 0.17994 V | schematic | met |
| gm_input | `gm_input_sweep` | ff_high_passives | input_hd3 | `hd3_dbc` | at most -75 | -76.8443 dBc | schematic | met |
| integrator1 | `integrator1_split` | ff_high_passives | integrator1_leakage | `rout_c1_over_t` | at least 100 | 1284.79 | schematic | met |
| bias | `bias_loop` | ff_high_passives | switch_rail_phase_margin | `vsw_phase_margin_deg` | at least 50 | 70.8114 deg | schematic | met |
| modulator | `startup` | ff_high_passives | startup_reached | `bias_points_reached` | at least 1 | 1 | schematic | met |
| modulator | `startup` | ff_high_passives | startup_dac_current | `dac_settle_us` | at most 2 | 1.26612 us | schematic | met |
| core | `dac_charge` | ff_high_passives | window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.16351 ns | schematic | met |
| integrator2 | `integrator2_ac` | ff_high_passives | integrator2_zero_pole | `rz_co2_over_t` | at most 0.03 | 0.0231948 | schematic | met |
| integrator2 | `integrator2_ac` | ff_high_passives | integrator2_leakage | `rout_c2_over_t` | at least 50 | 820.076 | schematic | met |
| core | `dac_charge` | ss_hot | core_dac_charge | `variation_pct` | at most 0.5 | 4.1389e-05 % | schematic | met |
| core | `dac_charge` | ss_hot | core_window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.81301 ns | schematic | met |
| core | `dac_charge` | ss_hot | core_delta | `delta_ns` | at least 0.1, at most 1.25 | 0.2531 ns | schematic | met |
| core | `dac_charge` | ss_hot | core_one_after_one | `one_after_one_pct` | at least -0.5, at most 0.5 | 0.168122 % | schematic | met |
| core | `dac_charge` | ss_hot | core_charge_share | `charge_share` | at least 0.975, at most 1.025 | 0.977735 | schematic | met |
| core | `dac_charge` | ff_low_supply_hot | core_dac_charge | `variation_pct` | at most 0.5 | 4.20281e-05 % | schematic | met |
| core | `dac_charge` | ff_low_supply_hot | core_window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.10651 ns | schematic | met |
| core | `dac_charge` | ff_low_supply_hot | core_delta | `delta_ns` | at least 0.1, at most 1.25 | 0.1125 ns | schematic | met |
| core | `dac_charge` | ff_low_supply_hot | core_one_after_one | `one_after_one_pct` | at least -0.5, at most 0.5 | 0.0958673 % | schematic | met |
| core | `dac_charge` | ff_low_supply_hot | core_charge_share | `charge_share` | at least 0.975, at most 1.025 | 0.981176 | schematic | met |
| core | `dac_charge` | ff_cold | core_dac_charge | `variation_pct` | at most 0.5 | 4.76098e-06 % | schematic | met |
| core | `dac_charge` | ff_cold | core_window_margin | `td_minus_tcq_ns` | at least 0.3 | 0.62066 ns | schematic | met |
| core | `dac_charge` | ff_cold | core_delta | `delta_ns` | at least 0.1, at most 1.25 | -0.01199 ns | schematic | not met |
| core | `dac_charge` | ff_cold | core_one_after_one | `one_after_one_pct` | at least -0.5, at most 0.5 | 0.104177 % | schematic | met |
| core | `dac_charge` | ff_cold | core_charge_share | `charge_share` | at least 0.975, at most 1.025 | 0.995294 | schematic | met |
| core | `dac_charge` | ss_low_passives | core_dac_charge | `variation_pct` | at most 0.5 | 3.7285e-05 % | schematic | met |
| core | `dac_charge` | ss_low_passives | core_window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.31974 ns | schematic | met |
| core | `dac_charge` | ss_low_passives | core_delta | `delta_ns` | at least 0.1, at most 1.25 | 0.10117 ns | schematic | met |
| core | `dac_charge` | ss_low_passives | core_one_after_one | `one_after_one_pct` | at least -0.5, at most 0.5 | 0.126762 % | schematic | met |
| core | `dac_charge` | ss_low_passives | core_charge_share | `charge_share` | at least 0.975, at most 1.025 | 0.999315 | schematic | met |
| core | `dac_charge` | ff_high_passives | core_dac_charge | `variation_pct` | at most 0.5 | 2.08726e-05 % | schematic | met |
| core | `dac_charge` | ff_high_passives | core_window_margin | `td_minus_tcq_ns` | at least 0.3 | 1.16351 ns | schematic | met |
| core | `dac_charge` | ff_high_passives | core_delta | `delta_ns` | at least 0.1, at most 1.25 | 0.05513 ns | schematic | not met |
| core | `dac_charge` | ff_high_passives | core_one_after_one | `one_after_one_pct` | at least -0.5, at most 0.5 | 0.083066 % | schematic | met |
| core | `dac_charge` | ff_high_passives | core_charge_share | `charge_share` | at least 0.975, at most 1.025 | 0.989183 | schematic | met |
| modulator | `loop_dc` | ff_cold | dc_error | `error_pct_fs` | at most 4.5 | 1.11022e-14 % FS | schematic | met |
| modulator | `loop_dc` | ff_cold | o1_swing | `o1_peak_swing_mv` | at most 120 | 120.43 mV | schematic | not met |
| modulator | `loop_dc` | ff_cold | load_headroom | `least_load_margin_v` | at least 0.05 | 0.477386 V | schematic | met |
| modulator | `loop_dc` | ff_cold | switch_rail_excursion | `vsw_excursion_mv` | at most 16 | 4.968 mV | schematic | met |
| modulator | `loop_dc` | ss_hot | dc_error | `error_pct_fs` | at most 4.5 | 1.11022e-14 % FS | schematic | met |
| modulator | `loop_dc` | ss_hot | o1_swing | `o1_peak_swing_mv` | at most 120 | 38.0631 mV | schematic | met |
| modulator | `loop_dc` | ss_hot | load_headroom | `least_load_margin_v` | at least 0.05 | 0.19758 V | schematic | met |
| modulator | `loop_dc` | ss_hot | switch_rail_excursion | `vsw_excursion_mv` | at most 16 | 7.673 mV | schematic | met |

5 of 118 rows are not met at a crossing.
