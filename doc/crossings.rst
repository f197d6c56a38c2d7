Crossings
=========

These runs are made by ``make crossings`` outside CI, on the schematic, at the corners that the three corners of CI leave out.
The file is written by crossings/report.tcl from the logs of that run; edit the script, not the file.
Each block's shortest bench runs at the five crossings below, and the whole-modulator benches that CI runs at one corner run at the other two.

=============  =======  ======  ======  ==========
corner         process  supply  temp    passives
=============  =======  ======  ======  ==========
slow_hot       ss       1.08 V  125 C   wcs
fast_cold      ff       1.32 V  -40 C   bcs
fast_hot_low   ff       1.08 V  125 C   bcs
slow_bcs       ss       1.08 V  -40 C   bcs
fast_wcs       ff       1.32 V  125 C   wcs
=============  =======  ======  ======  ==========

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Bench
     - Corner
     - Result
   * - bias
     - fast_cold
     - * bias_startup missed: 10.00028 us (at most 10) at fast_cold
       * bias_ramp_startup met: 8.696567 us (at most 20) at fast_cold
   * - bias
     - fast_hot_low
     - * bias_startup met: 0.1299007 us (at most 10) at fast_hot_low
       * bias_ramp_startup met: 8.504772 us (at most 20) at fast_hot_low
   * - bias
     - fast_wcs
     - * bias_startup met: 0.2663116 us (at most 10) at fast_wcs
       * bias_ramp_startup met: 8.330868 us (at most 20) at fast_wcs
   * - bias
     - slow_bcs
     - * bias_startup met: 0.1450133 us (at most 10) at slow_bcs
       * bias_ramp_startup met: 9.077503 us (at most 20) at slow_bcs
   * - bias
     - slow_hot
     - * bias_startup missed: 10.00027 us (at most 10) at slow_hot
       * bias_ramp_startup met: 8.763688 us (at most 20) at slow_hot
   * - clockgen
     - fast_cold
     - * non_overlap missed: 2.68091 ns (at least 3) at fast_cold
       * bottom_plate_delay met: 1.65938 ns (at least 1) at fast_cold
       * bottom_plate_delay_2 met: 1.67111 ns (at least 1) at fast_cold
       * phase_width met: 247.27 ns (at least 230) at fast_cold
       * phase_width_2 met: 247.336 ns (at least 230) at fast_cold
   * - clockgen
     - fast_hot_low
     - * non_overlap met: 4.63222 ns (at least 3) at fast_hot_low
       * bottom_plate_delay met: 2.86644 ns (at least 1) at fast_hot_low
       * bottom_plate_delay_2 met: 2.84715 ns (at least 1) at fast_hot_low
       * phase_width met: 245.243 ns (at least 230) at fast_hot_low
       * phase_width_2 met: 245.491 ns (at least 230) at fast_hot_low
   * - clockgen
     - fast_wcs
     - * non_overlap met: 4.0688 ns (at least 3) at fast_wcs
       * bottom_plate_delay met: 2.51599 ns (at least 1) at fast_wcs
       * bottom_plate_delay_2 met: 2.538 ns (at least 1) at fast_wcs
       * phase_width met: 245.916 ns (at least 230) at fast_wcs
       * phase_width_2 met: 245.938 ns (at least 230) at fast_wcs
   * - clockgen
     - slow_bcs
     - * non_overlap met: 5.27337 ns (at least 3) at slow_bcs
       * bottom_plate_delay met: 3.29933 ns (at least 1) at slow_bcs
       * bottom_plate_delay_2 met: 3.2893 ns (at least 1) at slow_bcs
       * phase_width met: 244.622 ns (at least 230) at slow_bcs
       * phase_width_2 met: 244.821 ns (at least 230) at slow_bcs
   * - clockgen
     - slow_hot
     - * non_overlap met: 7.23621 ns (at least 3) at slow_hot
       * bottom_plate_delay met: 4.50795 ns (at least 1) at slow_hot
       * bottom_plate_delay_2 met: 4.51043 ns (at least 1) at slow_hot
       * phase_width met: 242.674 ns (at least 230) at slow_hot
       * phase_width_2 met: 242.851 ns (at least 230) at slow_hot
   * - comparator
     - fast_cold
     - * comparator_resolve met: 0.603 ns (at most 20) at fast_cold
       * comparator_errors met: 0 (at most 0) at fast_cold
   * - comparator
     - fast_hot_low
     - * comparator_resolve met: 0.899 ns (at most 20) at fast_hot_low
       * comparator_errors met: 0 (at most 0) at fast_hot_low
   * - comparator
     - fast_wcs
     - * comparator_resolve met: 0.683 ns (at most 20) at fast_wcs
       * comparator_errors met: 0 (at most 0) at fast_wcs
   * - comparator
     - slow_bcs
     - * comparator_resolve met: 1.449 ns (at most 20) at slow_bcs
       * comparator_errors met: 0 (at most 0) at slow_bcs
   * - comparator
     - slow_hot
     - * comparator_resolve met: 1.383 ns (at most 20) at slow_hot
       * comparator_errors met: 0 (at most 0) at slow_hot
   * - ota1_loop
     - fast_cold
     - * opamp_dc_gain met: 70.70922 dB (at least 60) at fast_cold
       * phase_margin met: 85.5129 deg (at least 55) at fast_cold
       * cm_phase_margin met: 57.7636 deg (at least 45) at fast_cold
       * opamp_gain_budget met: 70.70922 dB (at least 66) at fast_cold
       * load_headroom met: 280.971 mV (at least 100) at fast_cold
       * unity_gain_frequency met: 20.9112 MHz (at least 10) at fast_cold
       * opamp_cm_error met: -0.12735 mV (at least -5, at most 5) at fast_cold
       * driver_headroom met: 55.1615 mV (at least 50) at fast_cold
       * nulling_ratio missed: 2.2625 (at least 1.8, at most 2.2) at fast_cold
       * opamp_supply met: 173.087 uA (at most 200) at fast_cold
   * - ota1_loop
     - fast_hot
     - * opamp_dc_gain met: 66.68696 dB (at least 60) at fast_hot
       * phase_margin met: 83.3814 deg (at least 55) at fast_hot
       * cm_phase_margin met: 60.523 deg (at least 45) at fast_hot
       * opamp_gain_budget met: 66.68696 dB (at least 66) at fast_hot
       * load_headroom met: 174.295 mV (at least 100) at fast_hot
       * unity_gain_frequency met: 19.4943 MHz (at least 10) at fast_hot
       * opamp_cm_error met: -2.0649 mV (at least -5, at most 5) at fast_hot
       * driver_headroom met: 125.156 mV (at least 50) at fast_hot
       * nulling_ratio met: 2.17472 (at least 1.8, at most 2.2) at fast_hot
       * opamp_supply missed: 274.358 uA (at most 200) at fast_hot
   * - ota1_loop
     - fast_hot_low
     - * opamp_dc_gain met: 64.41583 dB (at least 60) at fast_hot_low
       * phase_margin met: 84.7655 deg (at least 55) at fast_hot_low
       * cm_phase_margin met: 61.093 deg (at least 45) at fast_hot_low
       * opamp_gain_budget missed: 64.41583 dB (at least 66) at fast_hot_low
       * load_headroom met: 163.007 mV (at least 100) at fast_hot_low
       * unity_gain_frequency met: 17.7906 MHz (at least 10) at fast_hot_low
       * opamp_cm_error met: 0.26475 mV (at least -5, at most 5) at fast_hot_low
       * driver_headroom met: 110.655 mV (at least 50) at fast_hot_low
       * nulling_ratio met: 2.17891 (at least 1.8, at most 2.2) at fast_hot_low
       * opamp_supply missed: 241.731 uA (at most 200) at fast_hot_low
   * - ota1_loop
     - fast_wcs
     - * opamp_dc_gain met: 67.28143 dB (at least 60) at fast_wcs
       * phase_margin met: 84.805 deg (at least 55) at fast_wcs
       * cm_phase_margin met: 65.9886 deg (at least 45) at fast_wcs
       * opamp_gain_budget met: 67.28143 dB (at least 66) at fast_wcs
       * load_headroom met: 158.23 mV (at least 100) at fast_wcs
       * unity_gain_frequency met: 14.4091 MHz (at least 10) at fast_wcs
       * opamp_cm_error met: -1.6703 mV (at least -5, at most 5) at fast_wcs
       * driver_headroom met: 104.28 mV (at least 50) at fast_wcs
       * nulling_ratio met: 2.17515 (at least 1.8, at most 2.2) at fast_wcs
       * opamp_supply missed: 225.162 uA (at most 200) at fast_wcs
   * - ota1_loop
     - slow_bcs
     - * opamp_dc_gain met: 69.40029 dB (at least 60) at slow_bcs
       * phase_margin met: 89.1507 deg (at least 55) at slow_bcs
       * cm_phase_margin met: 52.3377 deg (at least 45) at slow_bcs
       * opamp_gain_budget met: 69.40029 dB (at least 66) at slow_bcs
       * load_headroom met: 364.756 mV (at least 100) at slow_bcs
       * unity_gain_frequency met: 16.2163 MHz (at least 10) at slow_bcs
       * opamp_cm_error met: 3.8419 mV (at least -5, at most 5) at slow_bcs
       * driver_headroom met: 103.241 mV (at least 50) at slow_bcs
       * nulling_ratio met: 2.13058 (at least 1.8, at most 2.2) at slow_bcs
       * opamp_supply met: 123.05 uA (at most 200) at slow_bcs
   * - ota1_loop
     - slow_cold
     - * opamp_dc_gain met: 70.20666 dB (at least 60) at slow_cold
       * phase_margin met: 89.4347 deg (at least 55) at slow_cold
       * cm_phase_margin met: 57.7488 deg (at least 45) at slow_cold
       * opamp_gain_budget met: 70.20666 dB (at least 66) at slow_cold
       * load_headroom met: 355.734 mV (at least 100) at slow_cold
       * unity_gain_frequency met: 11.701 MHz (at least 10) at slow_cold
       * opamp_cm_error met: 3.55375 mV (at least -5, at most 5) at slow_cold
       * driver_headroom met: 92.4349 mV (at least 50) at slow_cold
       * nulling_ratio met: 2.11454 (at least 1.8, at most 2.2) at slow_cold
       * opamp_supply met: 99.9339 uA (at most 200) at slow_cold
   * - ota1_loop
     - slow_hot
     - * opamp_dc_gain met: 65.36498 dB (at least 60) at slow_hot
       * phase_margin met: 86.7965 deg (at least 55) at slow_hot
       * cm_phase_margin met: 64.8028 deg (at least 45) at slow_hot
       * opamp_gain_budget missed: 65.36498 dB (at least 66) at slow_hot
       * load_headroom met: 241.77 mV (at least 100) at slow_hot
       * unity_gain_frequency met: 11.6116 MHz (at least 10) at slow_hot
       * opamp_cm_error met: 2.50675 mV (at least -5, at most 5) at slow_hot
       * driver_headroom met: 146.264 mV (at least 50) at slow_hot
       * nulling_ratio met: 2.10836 (at least 1.8, at most 2.2) at slow_hot
       * opamp_supply met: 174.025 uA (at most 200) at slow_hot
   * - ota1_loop
     - tt
     - * opamp_dc_gain met: 68.76872 dB (at least 60) at tt
       * phase_margin met: 85.8364 deg (at least 55) at tt
       * cm_phase_margin met: 61.7265 deg (at least 45) at tt
       * opamp_gain_budget met: 68.76872 dB (at least 66) at tt
       * load_headroom met: 273.234 mV (at least 100) at tt
       * unity_gain_frequency met: 15.4021 MHz (at least 10) at tt
       * opamp_cm_error met: 1.1128 mV (at least -5, at most 5) at tt
       * driver_headroom met: 91.761 mV (at least 50) at tt
       * nulling_ratio met: 2.17709 (at least 1.8, at most 2.2) at tt
       * opamp_supply met: 166.111 uA (at most 200) at tt
   * - ota1_loop_fixed_rz
     - fast_cold
     - * opamp_dc_gain met: 70.71025 dB (at least 60) at fast_cold
       * phase_margin met: 90.4494 deg (at least 55) at fast_cold
       * cm_phase_margin met: 59.1396 deg (at least 45) at fast_cold
       * opamp_gain_budget met: 70.71025 dB (at least 66) at fast_cold
       * load_headroom met: 280.971 mV (at least 100) at fast_cold
       * unity_gain_frequency met: 21.8461 MHz (at least 10) at fast_cold
       * opamp_cm_error met: -0.12835 mV (at least -5, at most 5) at fast_cold
       * driver_headroom met: 55.1615 mV (at least 50) at fast_cold
       * nulling_ratio missed: 2.39364 (at least 1.8, at most 2.2) at fast_cold
       * opamp_supply met: 173.087 uA (at most 200) at fast_cold
   * - ota1_loop_fixed_rz
     - fast_hot
     - * opamp_dc_gain met: 66.68955 dB (at least 60) at fast_hot
       * phase_margin met: 87.3993 deg (at least 55) at fast_hot
       * cm_phase_margin met: 61.0744 deg (at least 45) at fast_hot
       * opamp_gain_budget met: 66.68955 dB (at least 66) at fast_hot
       * load_headroom met: 174.295 mV (at least 100) at fast_hot
       * unity_gain_frequency met: 20.3475 MHz (at least 10) at fast_hot
       * opamp_cm_error met: -2.06395 mV (at least -5, at most 5) at fast_hot
       * driver_headroom met: 125.156 mV (at least 50) at fast_hot
       * nulling_ratio missed: 2.20153 (at least 1.8, at most 2.2) at fast_hot
       * opamp_supply missed: 274.358 uA (at most 200) at fast_hot
   * - ota1_loop_fixed_rz
     - fast_hot_low
     - * opamp_dc_gain met: 64.41827 dB (at least 60) at fast_hot_low
       * phase_margin met: 86.3098 deg (at least 55) at fast_hot_low
       * cm_phase_margin met: 60.1866 deg (at least 45) at fast_hot_low
       * opamp_gain_budget missed: 64.41827 dB (at least 66) at fast_hot_low
       * load_headroom met: 163.007 mV (at least 100) at fast_hot_low
       * unity_gain_frequency met: 18.3493 MHz (at least 10) at fast_hot_low
       * opamp_cm_error met: 0.26605 mV (at least -5, at most 5) at fast_hot_low
       * driver_headroom met: 110.655 mV (at least 50) at fast_hot_low
       * nulling_ratio met: 2.01842 (at least 1.8, at most 2.2) at fast_hot_low
       * opamp_supply missed: 241.731 uA (at most 200) at fast_hot_low
   * - ota1_loop_fixed_rz
     - fast_wcs
     - * opamp_dc_gain met: 67.28387 dB (at least 60) at fast_wcs
       * phase_margin met: 90.1993 deg (at least 55) at fast_wcs
       * cm_phase_margin met: 67.7865 deg (at least 45) at fast_wcs
       * opamp_gain_budget met: 67.28387 dB (at least 66) at fast_wcs
       * load_headroom met: 158.23 mV (at least 100) at fast_wcs
       * unity_gain_frequency met: 15.0581 MHz (at least 10) at fast_wcs
       * opamp_cm_error met: -1.6719 mV (at least -5, at most 5) at fast_wcs
       * driver_headroom met: 104.28 mV (at least 50) at fast_wcs
       * nulling_ratio missed: 2.36165 (at least 1.8, at most 2.2) at fast_wcs
       * opamp_supply missed: 225.162 uA (at most 200) at fast_wcs
   * - ota1_loop_fixed_rz
     - slow_bcs
     - * opamp_dc_gain met: 69.4005 dB (at least 60) at slow_bcs
       * phase_margin met: 88.4735 deg (at least 55) at slow_bcs
       * cm_phase_margin met: 50.3427 deg (at least 45) at slow_bcs
       * opamp_gain_budget met: 69.4005 dB (at least 66) at slow_bcs
       * load_headroom met: 364.756 mV (at least 100) at slow_bcs
       * unity_gain_frequency met: 16.5107 MHz (at least 10) at slow_bcs
       * opamp_cm_error met: 3.84205 mV (at least -5, at most 5) at slow_bcs
       * driver_headroom met: 103.241 mV (at least 50) at slow_bcs
       * nulling_ratio met: 1.83854 (at least 1.8, at most 2.2) at slow_bcs
       * opamp_supply met: 123.05 uA (at most 200) at slow_bcs
   * - ota1_loop_fixed_rz
     - slow_cold
     - * opamp_dc_gain met: 70.20688 dB (at least 60) at slow_cold
       * phase_margin met: 89.7644 deg (at least 55) at slow_cold
       * cm_phase_margin met: 56.6527 deg (at least 45) at slow_cold
       * opamp_gain_budget met: 70.20688 dB (at least 66) at slow_cold
       * load_headroom met: 355.734 mV (at least 100) at slow_cold
       * unity_gain_frequency met: 11.885 MHz (at least 10) at slow_cold
       * opamp_cm_error met: 3.5475 mV (at least -5, at most 5) at slow_cold
       * driver_headroom met: 92.4349 mV (at least 50) at slow_cold
       * nulling_ratio met: 1.94604 (at least 1.8, at most 2.2) at slow_cold
       * opamp_supply met: 99.934 uA (at most 200) at slow_cold
   * - ota1_loop_fixed_rz
     - slow_hot
     - * opamp_dc_gain met: 65.36532 dB (at least 60) at slow_hot
       * phase_margin met: 87.4999 deg (at least 55) at slow_hot
       * cm_phase_margin met: 63.7446 deg (at least 45) at slow_hot
       * opamp_gain_budget missed: 65.36532 dB (at least 66) at slow_hot
       * load_headroom met: 241.77 mV (at least 100) at slow_hot
       * unity_gain_frequency met: 11.8415 MHz (at least 10) at slow_hot
       * opamp_cm_error met: 2.50885 mV (at least -5, at most 5) at slow_hot
       * driver_headroom met: 146.264 mV (at least 50) at slow_hot
       * nulling_ratio met: 1.94438 (at least 1.8, at most 2.2) at slow_hot
       * opamp_supply met: 174.025 uA (at most 200) at slow_hot
   * - ota1_loop_fixed_rz
     - tt
     - * opamp_dc_gain met: 68.76933 dB (at least 60) at tt
       * phase_margin met: 88.8403 deg (at least 55) at tt
       * cm_phase_margin met: 62.0141 deg (at least 45) at tt
       * opamp_gain_budget met: 68.76933 dB (at least 66) at tt
       * load_headroom met: 273.234 mV (at least 100) at tt
       * unity_gain_frequency met: 15.8629 MHz (at least 10) at tt
       * opamp_cm_error met: 1.10985 mV (at least -5, at most 5) at tt
       * driver_headroom met: 91.761 mV (at least 50) at tt
       * nulling_ratio met: 2.17671 (at least 1.8, at most 2.2) at tt
       * opamp_supply met: 166.111 uA (at most 200) at tt
   * - ota1_noise
     - fast_cold
     - * opamp_thermal_noise missed: 159.6652 uV2 (at most 60) at fast_cold
       * opamp_flicker_noise missed: 119.0081 uV2 (at most 30) at fast_cold
   * - ota1_noise
     - fast_hot_low
     - * opamp_thermal_noise missed: 261.7995 uV2 (at most 60) at fast_hot_low
       * opamp_flicker_noise missed: 211.7876 uV2 (at most 30) at fast_hot_low
   * - ota1_noise
     - fast_wcs
     - * opamp_thermal_noise missed: 213.28 uV2 (at most 60) at fast_wcs
       * opamp_flicker_noise missed: 209.5805 uV2 (at most 30) at fast_wcs
   * - ota1_noise
     - slow_bcs
     - * opamp_thermal_noise missed: 155.6584 uV2 (at most 60) at slow_bcs
       * opamp_flicker_noise missed: 132.781 uV2 (at most 30) at slow_bcs
   * - ota1_noise
     - slow_hot
     - * opamp_thermal_noise missed: 213.2396 uV2 (at most 60) at slow_hot
       * opamp_flicker_noise missed: 236.9103 uV2 (at most 30) at slow_hot
   * - ota2_loop
     - fast_cold
     - * phase_margin_2 met: 104.049 deg (at least 55) at fast_cold
       * cm_phase_margin_2 met: 69.2294 deg (at least 45) at fast_cold
       * load_headroom_2 met: 258.602 mV (at least 100) at fast_cold
       * opamp_cm_error_2 met: -0.439 mV (at least -5, at most 5) at fast_cold
       * driver_headroom_2 missed: 28.7908 mV (at least 50) at fast_cold
       * nulling_ratio_2 missed: 2.32002 (at least 1.8, at most 2.2) at fast_cold
       * opamp_supply_2 met: 95.1583 uA (at most 120) at fast_cold
   * - ota2_loop
     - fast_hot_low
     - * phase_margin_2 met: 103.586 deg (at least 55) at fast_hot_low
       * cm_phase_margin_2 met: 71.6135 deg (at least 45) at fast_hot_low
       * load_headroom_2 met: 125.98 mV (at least 100) at fast_hot_low
       * opamp_cm_error_2 met: 0.99545 mV (at least -5, at most 5) at fast_hot_low
       * driver_headroom_2 met: 66.8107 mV (at least 50) at fast_hot_low
       * nulling_ratio_2 met: 2.17336 (at least 1.8, at most 2.2) at fast_hot_low
       * opamp_supply_2 missed: 137.175 uA (at most 120) at fast_hot_low
   * - ota2_loop
     - fast_wcs
     - * phase_margin_2 met: 101.528 deg (at least 55) at fast_wcs
       * cm_phase_margin_2 met: 75.9874 deg (at least 45) at fast_wcs
       * load_headroom_2 met: 121.567 mV (at least 100) at fast_wcs
       * opamp_cm_error_2 met: -0.59 mV (at least -5, at most 5) at fast_wcs
       * driver_headroom_2 met: 61.1899 mV (at least 50) at fast_wcs
       * nulling_ratio_2 met: 2.1784 (at least 1.8, at most 2.2) at fast_wcs
       * opamp_supply_2 missed: 128.494 uA (at most 120) at fast_wcs
   * - ota2_loop
     - slow_bcs
     - * phase_margin_2 met: 108.074 deg (at least 55) at slow_bcs
       * cm_phase_margin_2 met: 63.1709 deg (at least 45) at slow_bcs
       * load_headroom_2 met: 344.152 mV (at least 100) at slow_bcs
       * opamp_cm_error_2 met: 3.1327 mV (at least -5, at most 5) at slow_bcs
       * driver_headroom_2 met: 79.3615 mV (at least 50) at slow_bcs
       * nulling_ratio_2 met: 2.09764 (at least 1.8, at most 2.2) at slow_bcs
       * opamp_supply_2 met: 65.5734 uA (at most 120) at slow_bcs
   * - ota2_loop
     - slow_hot
     - * phase_margin_2 met: 101.99 deg (at least 55) at slow_hot
       * cm_phase_margin_2 met: 74.6391 deg (at least 45) at slow_hot
       * load_headroom_2 met: 207.267 mV (at least 100) at slow_hot
       * opamp_cm_error_2 met: 1.8652 mV (at least -5, at most 5) at slow_hot
       * driver_headroom_2 met: 107.445 mV (at least 50) at slow_hot
       * nulling_ratio_2 met: 2.06157 (at least 1.8, at most 2.2) at slow_hot
       * opamp_supply_2 met: 97.7148 uA (at most 120) at slow_hot
   * - refgen
     - fast_cold
     - * vcmo met: 600 mV (at least 590, at most 610) at fast_cold
       * vcmi met: 300.076 mV (at least 290, at most 310) at fast_cold
   * - refgen
     - fast_hot_low
     - * vcmo met: 600.009 mV (at least 590, at most 610) at fast_hot_low
       * vcmi met: 300.09 mV (at least 290, at most 310) at fast_hot_low
   * - refgen
     - fast_wcs
     - * vcmo met: 600.015 mV (at least 590, at most 610) at fast_wcs
       * vcmi met: 300.086 mV (at least 290, at most 310) at fast_wcs
   * - refgen
     - slow_bcs
     - * vcmo met: 600 mV (at least 590, at most 610) at slow_bcs
       * vcmi met: 300.075 mV (at least 290, at most 310) at slow_bcs
   * - refgen
     - slow_hot
     - * vcmo met: 600.009 mV (at least 590, at most 610) at slow_hot
       * vcmi met: 300.077 mV (at least 290, at most 310) at slow_hot
   * - startup
     - fast_cold
     - * startup met: 0.94 us (at most 20) at fast_cold
       * startup_reset_cm_ota1 met: -4.35721 mV (at least -50, at most 50) at fast_cold
       * startup_reset_cm_ota2 met: -4.58456 mV (at least -50, at most 50) at fast_cold
       * startup_release_sum1 met: 1 clocks (at most 2) at fast_cold
       * startup_release_sum2 met: 1 clocks (at most 2) at fast_cold
   * - startup
     - fast_hot_low
     - * startup met: 0.94 us (at most 20) at fast_hot_low
       * startup_reset_cm_ota1 met: -4.25874 mV (at least -50, at most 50) at fast_hot_low
       * startup_reset_cm_ota2 met: -3.36704 mV (at least -50, at most 50) at fast_hot_low
       * startup_release_sum1 met: 1 clocks (at most 2) at fast_hot_low
       * startup_release_sum2 met: 1 clocks (at most 2) at fast_hot_low
   * - startup
     - fast_wcs
     - * startup met: 0.94 us (at most 20) at fast_wcs
       * startup_reset_cm_ota1 met: -5.84016 mV (at least -50, at most 50) at fast_wcs
       * startup_reset_cm_ota2 met: -4.62885 mV (at least -50, at most 50) at fast_wcs
       * startup_release_sum1 met: 1 clocks (at most 2) at fast_wcs
       * startup_release_sum2 met: 1 clocks (at most 2) at fast_wcs
   * - startup
     - slow_bcs
     - * startup met: 0.94 us (at most 20) at slow_bcs
       * startup_reset_cm_ota1 met: -0.293019 mV (at least -50, at most 50) at slow_bcs
       * startup_reset_cm_ota2 met: -1.24857 mV (at least -50, at most 50) at slow_bcs
       * startup_release_sum1 met: 1 clocks (at most 2) at slow_bcs
       * startup_release_sum2 met: 1 clocks (at most 2) at slow_bcs
   * - startup
     - slow_hot
     - * startup met: 0.94 us (at most 20) at slow_hot
       * startup_reset_cm_ota1 met: -2.45563 mV (at least -50, at most 50) at slow_hot
       * startup_reset_cm_ota2 met: -3.05257 mV (at least -50, at most 50) at slow_hot
       * startup_release_sum1 met: 1 clocks (at most 2) at slow_hot
       * startup_release_sum2 met: 1 clocks (at most 2) at slow_hot
   * - tgate
     - fast_cold
     - * reference_switch_ron met: 544.488 ohm (at most 2000) at fast_cold
       * input_switch_ron met: 253.264 ohm (at most 2000) at fast_cold
   * - tgate
     - fast_hot_low
     - * reference_switch_ron met: 633.482 ohm (at most 2000) at fast_hot_low
       * input_switch_ron met: 345.424 ohm (at most 2000) at fast_hot_low
   * - tgate
     - fast_wcs
     - * reference_switch_ron met: 598.435 ohm (at most 2000) at fast_wcs
       * input_switch_ron met: 194.737 ohm (at most 2000) at fast_wcs
   * - tgate
     - slow_bcs
     - * reference_switch_ron met: 768.291 ohm (at most 2000) at slow_bcs
       * input_switch_ron missed: 9595.77 ohm (at most 2000) at slow_bcs
   * - tgate
     - slow_hot
     - * reference_switch_ron met: 844.446 ohm (at most 2000) at slow_hot
       * input_switch_ron met: 1142.04 ohm (at most 2000) at slow_hot
   * - trim
     - fast_cold
     - * trim_range_high met: 16.98208 mV (at least 15) at fast_cold
       * trim_range_low met: 17.52612 mV (at least 15) at fast_cold
       * trim_lsb met: 0.5477492 mV (at least 0.5, at most 0.6) at fast_cold
       * trim_spare met: 15.0722 mV (at least 3) at fast_cold sample 4; 20 values from 15.072 to 17.991
       * offset_before_trim met: 0.7890836 mV (at most 2.5) at fast_cold, sigma of 20 samples
   * - trim
     - fast_hot_low
     - * trim_range_high met: 18.6372 mV (at least 15) at fast_hot_low
       * trim_range_low met: 19.2364 mV (at least 15) at fast_hot_low
       * trim_lsb missed: 0.6011683 mV (at least 0.5, at most 0.6) at fast_hot_low
       * trim_spare met: 17.3917 mV (at least 3) at fast_hot_low sample 4; 20 values from 17.392 to 19.31
       * offset_before_trim met: 0.6686399 mV (at most 2.5) at fast_hot_low, sigma of 20 samples
   * - trim
     - fast_wcs
     - * trim_range_high met: 16.03288 mV (at least 15) at fast_wcs
       * trim_range_low met: 16.54872 mV (at least 15) at fast_wcs
       * trim_lsb met: 0.5171683 mV (at least 0.5, at most 0.6) at fast_wcs
       * trim_spare met: 14.7937 mV (at least 3) at fast_wcs sample 11; 20 values from 14.794 to 16.59
       * offset_before_trim met: 0.6651485 mV (at most 2.5) at fast_wcs, sigma of 20 samples
   * - trim
     - slow_bcs
     - * trim_range_high met: 21.71003 mV (at least 15) at slow_bcs
       * trim_range_low met: 22.39997 mV (at least 15) at slow_bcs
       * trim_lsb missed: 0.7001587 mV (at least 0.5, at most 0.6) at slow_bcs
       * trim_spare met: 19.331 mV (at least 3) at slow_bcs sample 4; 20 values from 19.331 to 23.308
       * offset_before_trim met: 0.8029507 mV (at most 2.5) at slow_bcs, sigma of 20 samples
   * - trim
     - slow_hot
     - * trim_range_high met: 19.58819 mV (at least 15) at slow_hot
       * trim_range_low met: 20.21721 mV (at least 15) at slow_hot
       * trim_lsb missed: 0.6318317 mV (at least 0.5, at most 0.6) at slow_hot
       * trim_spare met: 18.1954 mV (at least 3) at slow_hot sample 4; 20 values from 18.195 to 20.345
       * offset_before_trim met: 0.6756313 mV (at most 2.5) at slow_hot, sigma of 20 samples
   * - trim_dac
     - fast_cold
     - * trim_dnl met: 1.84741e-05 LSB (at most 0.5) at fast_cold
       * trim_dnl_mismatch met: 0.437396 LSB (at most 0.5) at fast_cold sample 3; 20 values from 0.026473 to 0.4374
   * - trim_dac
     - fast_hot_low
     - * trim_dnl met: 1.18645e-05 LSB (at most 0.5) at fast_hot_low
       * trim_dnl_mismatch met: 0.295209 LSB (at most 0.5) at fast_hot_low sample 3; 20 values from 0.020469 to 0.29521
   * - trim_dac
     - fast_wcs
     - * trim_dnl met: 1.19084e-05 LSB (at most 0.5) at fast_wcs
       * trim_dnl_mismatch met: 0.313948 LSB (at most 0.5) at fast_wcs sample 3; 20 values from 0.021254 to 0.31395
   * - trim_dac
     - slow_bcs
     - * trim_dnl met: 2.0577e-05 LSB (at most 0.5) at slow_bcs
       * trim_dnl_mismatch met: 0.430463 LSB (at most 0.5) at slow_bcs sample 3; 20 values from 0.027161 to 0.43046
   * - trim_dac
     - slow_hot
     - * trim_dnl met: 4.92654e-05 LSB (at most 0.5) at slow_hot
       * trim_dnl_mismatch met: 0.306459 LSB (at most 0.5) at slow_hot sample 3; 20 values from 0.021669 to 0.30646

Tracking Rz against a fixed rppd
--------------------------------

ota1_loop runs once with the triode Rz devices of the design and once on a copy of the tree patched with crossings/fixed_rz.patch, which puts in fixed rppd resistors of the Ron that the triode devices have at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ron gm, triode
     - Ron gm, rppd
     - Phase margin, triode (deg)
     - Phase margin, rppd (deg)
   * - tt
     - 2.18
     - 2.18
     - 85.8
     - 88.8
   * - slow_cold
     - 2.11
     - 1.95
     - 89.4
     - 89.8
   * - fast_hot
     - 2.17
     - 2.2
     - 83.4
     - 87.4
   * - slow_hot
     - 2.11
     - 1.94
     - 86.8
     - 87.5
   * - fast_cold
     - 2.26
     - 2.39
     - 85.5
     - 90.4
   * - fast_hot_low
     - 2.18
     - 2.02
     - 84.8
     - 86.3
   * - slow_bcs
     - 2.13
     - 1.84
     - 89.2
     - 88.5
   * - fast_wcs
     - 2.18
     - 2.36
     - 84.8
     - 90.2
