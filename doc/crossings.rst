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
     - * bias_startup met: 0.1242744 us (at most 10) at fast_cold
       * bias_ramp_startup met: 8.696575 us (at most 20) at fast_cold
   * - bias
     - fast_hot_low
     - * bias_startup met: 0.1245778 us (at most 10) at fast_hot_low
       * bias_ramp_startup met: 8.504776 us (at most 20) at fast_hot_low
   * - bias
     - fast_wcs
     - * bias_startup met: 0.1573274 us (at most 10) at fast_wcs
       * bias_ramp_startup met: 8.330873 us (at most 20) at fast_wcs
   * - bias
     - slow_bcs
     - * bias_startup met: 0.1353949 us (at most 10) at slow_bcs
       * bias_ramp_startup met: 9.077506 us (at most 20) at slow_bcs
   * - bias
     - slow_hot
     - * bias_startup met: 0.1628405 us (at most 10) at slow_hot
       * bias_ramp_startup met: 8.763691 us (at most 20) at slow_hot
   * - clockgen
     - fast_cold
     - * non_overlap met: 3.56732 ns (at least 3) at fast_cold
       * bottom_plate_delay met: 1.65948 ns (at least 1) at fast_cold
       * bottom_plate_delay_2 met: 1.67126 ns (at least 1) at fast_cold
       * phase_width met: 246.405 ns (at least 230) at fast_cold
       * phase_width_2 met: 246.449 ns (at least 230) at fast_cold
   * - clockgen
     - fast_hot_low
     - * non_overlap met: 6.12949 ns (at least 3) at fast_hot_low
       * bottom_plate_delay met: 2.86705 ns (at least 1) at fast_hot_low
       * bottom_plate_delay_2 met: 2.84776 ns (at least 1) at fast_hot_low
       * phase_width met: 243.747 ns (at least 230) at fast_hot_low
       * phase_width_2 met: 243.971 ns (at least 230) at fast_hot_low
   * - clockgen
     - fast_wcs
     - * non_overlap met: 5.4563 ns (at least 3) at fast_wcs
       * bottom_plate_delay met: 2.51667 ns (at least 1) at fast_wcs
       * bottom_plate_delay_2 met: 2.53848 ns (at least 1) at fast_wcs
       * phase_width met: 244.513 ns (at least 230) at fast_wcs
       * phase_width_2 met: 244.55 ns (at least 230) at fast_wcs
   * - clockgen
     - slow_bcs
     - * non_overlap met: 6.90038 ns (at least 3) at slow_bcs
       * bottom_plate_delay met: 3.29967 ns (at least 1) at slow_bcs
       * bottom_plate_delay_2 met: 3.29016 ns (at least 1) at slow_bcs
       * phase_width met: 242.982 ns (at least 230) at slow_bcs
       * phase_width_2 met: 243.194 ns (at least 230) at slow_bcs
   * - clockgen
     - slow_hot
     - * non_overlap met: 9.64058 ns (at least 3) at slow_hot
       * bottom_plate_delay met: 4.50883 ns (at least 1) at slow_hot
       * bottom_plate_delay_2 met: 4.51154 ns (at least 1) at slow_hot
       * phase_width met: 240.268 ns (at least 230) at slow_hot
       * phase_width_2 met: 240.449 ns (at least 230) at slow_hot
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
     - * opamp_dc_gain met: 70.71444 dB (at least 60) at fast_cold
       * phase_margin met: 75.2615 deg (at least 55) at fast_cold
       * cm_phase_margin met: 53.13 deg (at least 45) at fast_cold
       * opamp_gain_budget met: 70.71444 dB (at least 66) at fast_cold
       * load_headroom met: 280.971 mV (at least 100) at fast_cold
       * unity_gain_frequency met: 20.5779 MHz (at least 10) at fast_cold
       * opamp_cm_error met: -0.12525 mV (at least -5, at most 5) at fast_cold
       * driver_headroom met: 55.1616 mV (at least 50) at fast_cold
       * nulling_ratio missed: 2.2625 (at least 1.8, at most 2.2) at fast_cold
       * opamp_supply met: 172.918 uA (at most 200) at fast_cold
   * - ota1_loop
     - fast_hot
     - * opamp_dc_gain met: 66.69011 dB (at least 60) at fast_hot
       * phase_margin met: 72.9226 deg (at least 55) at fast_hot
       * cm_phase_margin met: 56.039 deg (at least 45) at fast_hot
       * opamp_gain_budget met: 66.69011 dB (at least 66) at fast_hot
       * load_headroom met: 174.295 mV (at least 100) at fast_hot
       * unity_gain_frequency met: 19.0447 MHz (at least 10) at fast_hot
       * opamp_cm_error met: -2.04525 mV (at least -5, at most 5) at fast_hot
       * driver_headroom met: 125.156 mV (at least 50) at fast_hot
       * nulling_ratio met: 2.17472 (at least 1.8, at most 2.2) at fast_hot
       * opamp_supply missed: 274.222 uA (at most 200) at fast_hot
   * - ota1_loop
     - fast_hot_low
     - * opamp_dc_gain met: 64.41951 dB (at least 60) at fast_hot_low
       * phase_margin met: 74.1663 deg (at least 55) at fast_hot_low
       * cm_phase_margin met: 56.6857 deg (at least 45) at fast_hot_low
       * opamp_gain_budget missed: 64.41951 dB (at least 66) at fast_hot_low
       * load_headroom met: 163.007 mV (at least 100) at fast_hot_low
       * unity_gain_frequency met: 17.3915 MHz (at least 10) at fast_hot_low
       * opamp_cm_error met: 0.27545 mV (at least -5, at most 5) at fast_hot_low
       * driver_headroom met: 110.655 mV (at least 50) at fast_hot_low
       * nulling_ratio met: 2.17891 (at least 1.8, at most 2.2) at fast_hot_low
       * opamp_supply missed: 241.596 uA (at most 200) at fast_hot_low
   * - ota1_loop
     - fast_wcs
     - * opamp_dc_gain met: 67.28406 dB (at least 60) at fast_wcs
       * phase_margin met: 74.7062 deg (at least 55) at fast_wcs
       * cm_phase_margin met: 61.2451 deg (at least 45) at fast_wcs
       * opamp_gain_budget met: 67.28406 dB (at least 66) at fast_wcs
       * load_headroom met: 158.23 mV (at least 100) at fast_wcs
       * unity_gain_frequency met: 14.1398 MHz (at least 10) at fast_wcs
       * opamp_cm_error met: -1.663 mV (at least -5, at most 5) at fast_wcs
       * driver_headroom met: 104.281 mV (at least 50) at fast_wcs
       * nulling_ratio met: 2.17515 (at least 1.8, at most 2.2) at fast_wcs
       * opamp_supply missed: 225.071 uA (at most 200) at fast_wcs
   * - ota1_loop
     - slow_bcs
     - * opamp_dc_gain met: 69.40664 dB (at least 60) at slow_bcs
       * phase_margin met: 78.5072 deg (at least 55) at slow_bcs
       * cm_phase_margin met: 48.1514 deg (at least 45) at slow_bcs
       * opamp_gain_budget met: 69.40664 dB (at least 66) at slow_bcs
       * load_headroom met: 364.756 mV (at least 100) at slow_bcs
       * unity_gain_frequency met: 15.9793 MHz (at least 10) at slow_bcs
       * opamp_cm_error met: 3.79735 mV (at least -5, at most 5) at slow_bcs
       * driver_headroom met: 103.241 mV (at least 50) at slow_bcs
       * nulling_ratio met: 2.13058 (at least 1.8, at most 2.2) at slow_bcs
       * opamp_supply met: 122.883 uA (at most 200) at slow_bcs
   * - ota1_loop
     - slow_cold
     - * opamp_dc_gain met: 70.2122 dB (at least 60) at slow_cold
       * phase_margin met: 79.2884 deg (at least 55) at slow_cold
       * cm_phase_margin met: 53.355 deg (at least 45) at slow_cold
       * opamp_gain_budget met: 70.2122 dB (at least 66) at slow_cold
       * load_headroom met: 355.734 mV (at least 100) at slow_cold
       * unity_gain_frequency met: 11.5952 MHz (at least 10) at slow_cold
       * opamp_cm_error met: 3.5215 mV (at least -5, at most 5) at slow_cold
       * driver_headroom met: 92.4351 mV (at least 50) at slow_cold
       * nulling_ratio met: 2.11454 (at least 1.8, at most 2.2) at slow_cold
       * opamp_supply met: 99.8216 uA (at most 200) at slow_cold
   * - ota1_loop
     - slow_hot
     - * opamp_dc_gain met: 65.36776 dB (at least 60) at slow_hot
       * phase_margin met: 76.6185 deg (at least 55) at slow_hot
       * cm_phase_margin met: 60.261 deg (at least 45) at slow_hot
       * opamp_gain_budget missed: 65.36776 dB (at least 66) at slow_hot
       * load_headroom met: 241.77 mV (at least 100) at slow_hot
       * unity_gain_frequency met: 11.435 MHz (at least 10) at slow_hot
       * opamp_cm_error met: 2.49005 mV (at least -5, at most 5) at slow_hot
       * driver_headroom met: 146.264 mV (at least 50) at slow_hot
       * nulling_ratio met: 2.10835 (at least 1.8, at most 2.2) at slow_hot
       * opamp_supply met: 173.935 uA (at most 200) at slow_hot
   * - ota1_loop
     - tt
     - * opamp_dc_gain met: 68.77271 dB (at least 60) at tt
       * phase_margin met: 75.8249 deg (at least 55) at tt
       * cm_phase_margin met: 57.1491 deg (at least 45) at tt
       * opamp_gain_budget met: 68.77271 dB (at least 66) at tt
       * load_headroom met: 273.234 mV (at least 100) at tt
       * unity_gain_frequency met: 15.2049 MHz (at least 10) at tt
       * opamp_cm_error met: 1.10865 mV (at least -5, at most 5) at tt
       * driver_headroom met: 91.7611 mV (at least 50) at tt
       * nulling_ratio met: 2.17709 (at least 1.8, at most 2.2) at tt
       * opamp_supply met: 165.985 uA (at most 200) at tt
   * - ota1_loop_fixed_rz
     - fast_cold
     - * opamp_dc_gain met: 70.71547 dB (at least 60) at fast_cold
       * phase_margin met: 80.9255 deg (at least 55) at fast_cold
       * cm_phase_margin met: 54.2365 deg (at least 45) at fast_cold
       * opamp_gain_budget met: 70.71547 dB (at least 66) at fast_cold
       * load_headroom met: 280.971 mV (at least 100) at fast_cold
       * unity_gain_frequency met: 21.8157 MHz (at least 10) at fast_cold
       * opamp_cm_error met: -0.1224 mV (at least -5, at most 5) at fast_cold
       * driver_headroom met: 55.1616 mV (at least 50) at fast_cold
       * nulling_ratio missed: 2.39364 (at least 1.8, at most 2.2) at fast_cold
       * opamp_supply met: 172.919 uA (at most 200) at fast_cold
   * - ota1_loop_fixed_rz
     - fast_hot
     - * opamp_dc_gain met: 66.69271 dB (at least 60) at fast_hot
       * phase_margin met: 77.6034 deg (at least 55) at fast_hot
       * cm_phase_margin met: 56.3715 deg (at least 45) at fast_hot
       * opamp_gain_budget met: 66.69271 dB (at least 66) at fast_hot
       * load_headroom met: 174.295 mV (at least 100) at fast_hot
       * unity_gain_frequency met: 20.2052 MHz (at least 10) at fast_hot
       * opamp_cm_error met: -2.04305 mV (at least -5, at most 5) at fast_hot
       * driver_headroom met: 125.156 mV (at least 50) at fast_hot
       * nulling_ratio missed: 2.20153 (at least 1.8, at most 2.2) at fast_hot
       * opamp_supply missed: 274.223 uA (at most 200) at fast_hot
   * - ota1_loop_fixed_rz
     - fast_hot_low
     - * opamp_dc_gain met: 64.42195 dB (at least 60) at fast_hot_low
       * phase_margin met: 76.4669 deg (at least 55) at fast_hot_low
       * cm_phase_margin met: 55.6667 deg (at least 45) at fast_hot_low
       * opamp_gain_budget missed: 64.42195 dB (at least 66) at fast_hot_low
       * load_headroom met: 163.007 mV (at least 100) at fast_hot_low
       * unity_gain_frequency met: 18.2357 MHz (at least 10) at fast_hot_low
       * opamp_cm_error met: 0.27455 mV (at least -5, at most 5) at fast_hot_low
       * driver_headroom met: 110.655 mV (at least 50) at fast_hot_low
       * nulling_ratio met: 2.01842 (at least 1.8, at most 2.2) at fast_hot_low
       * opamp_supply missed: 241.596 uA (at most 200) at fast_hot_low
   * - ota1_loop_fixed_rz
     - fast_wcs
     - * opamp_dc_gain met: 67.2865 dB (at least 60) at fast_wcs
       * phase_margin met: 80.6431 deg (at least 55) at fast_wcs
       * cm_phase_margin met: 62.8012 deg (at least 45) at fast_wcs
       * opamp_gain_budget met: 67.2865 dB (at least 66) at fast_wcs
       * load_headroom met: 158.23 mV (at least 100) at fast_wcs
       * unity_gain_frequency met: 14.9645 MHz (at least 10) at fast_wcs
       * opamp_cm_error met: -1.6606 mV (at least -5, at most 5) at fast_wcs
       * driver_headroom met: 104.281 mV (at least 50) at fast_wcs
       * nulling_ratio missed: 2.36165 (at least 1.8, at most 2.2) at fast_wcs
       * opamp_supply missed: 225.071 uA (at most 200) at fast_wcs
   * - ota1_loop_fixed_rz
     - slow_bcs
     - * opamp_dc_gain met: 69.40684 dB (at least 60) at slow_bcs
       * phase_margin met: 78.7224 deg (at least 55) at slow_bcs
       * cm_phase_margin met: 46.1129 deg (at least 45) at slow_bcs
       * opamp_gain_budget met: 69.40684 dB (at least 66) at slow_bcs
       * load_headroom met: 364.756 mV (at least 100) at slow_bcs
       * unity_gain_frequency met: 16.5173 MHz (at least 10) at slow_bcs
       * opamp_cm_error met: 3.80285 mV (at least -5, at most 5) at slow_bcs
       * driver_headroom met: 103.241 mV (at least 50) at slow_bcs
       * nulling_ratio met: 1.83854 (at least 1.8, at most 2.2) at slow_bcs
       * opamp_supply met: 122.883 uA (at most 200) at slow_bcs
   * - ota1_loop_fixed_rz
     - slow_cold
     - * opamp_dc_gain met: 70.21242 dB (at least 60) at slow_cold
       * phase_margin met: 80.3545 deg (at least 55) at slow_cold
       * cm_phase_margin met: 52.2095 deg (at least 45) at slow_cold
       * opamp_gain_budget met: 70.21242 dB (at least 66) at slow_cold
       * load_headroom met: 355.734 mV (at least 100) at slow_cold
       * unity_gain_frequency met: 11.9175 MHz (at least 10) at slow_cold
       * opamp_cm_error met: 3.52175 mV (at least -5, at most 5) at slow_cold
       * driver_headroom met: 92.4351 mV (at least 50) at slow_cold
       * nulling_ratio met: 1.94604 (at least 1.8, at most 2.2) at slow_cold
       * opamp_supply met: 99.8216 uA (at most 200) at slow_cold
   * - ota1_loop_fixed_rz
     - slow_hot
     - * opamp_dc_gain met: 65.36809 dB (at least 60) at slow_hot
       * phase_margin met: 78.0184 deg (at least 55) at slow_hot
       * cm_phase_margin met: 59.1522 deg (at least 45) at slow_hot
       * opamp_gain_budget missed: 65.36809 dB (at least 66) at slow_hot
       * load_headroom met: 241.77 mV (at least 100) at slow_hot
       * unity_gain_frequency met: 11.815 MHz (at least 10) at slow_hot
       * opamp_cm_error met: 2.49115 mV (at least -5, at most 5) at slow_hot
       * driver_headroom met: 146.264 mV (at least 50) at slow_hot
       * nulling_ratio met: 1.94438 (at least 1.8, at most 2.2) at slow_hot
       * opamp_supply met: 173.935 uA (at most 200) at slow_hot
   * - ota1_loop_fixed_rz
     - tt
     - * opamp_dc_gain met: 68.77332 dB (at least 60) at tt
       * phase_margin met: 79.5405 deg (at least 55) at tt
       * cm_phase_margin met: 57.2716 deg (at least 45) at tt
       * opamp_gain_budget met: 68.77332 dB (at least 66) at tt
       * load_headroom met: 273.234 mV (at least 100) at tt
       * unity_gain_frequency met: 15.8768 MHz (at least 10) at tt
       * opamp_cm_error met: 1.11245 mV (at least -5, at most 5) at tt
       * driver_headroom met: 91.7612 mV (at least 50) at tt
       * nulling_ratio met: 2.17671 (at least 1.8, at most 2.2) at tt
       * opamp_supply met: 165.985 uA (at most 200) at tt
   * - ota1_noise
     - fast_cold
     - * opamp_thermal_noise missed: 180.4585 uV2 (at most 60) at fast_cold
       * opamp_flicker_noise missed: 118.938 uV2 (at most 30) at fast_cold
   * - ota1_noise
     - fast_hot_low
     - * opamp_thermal_noise missed: 294.4722 uV2 (at most 60) at fast_hot_low
       * opamp_flicker_noise missed: 211.733 uV2 (at most 30) at fast_hot_low
   * - ota1_noise
     - fast_wcs
     - * opamp_thermal_noise missed: 240.2056 uV2 (at most 60) at fast_wcs
       * opamp_flicker_noise missed: 209.5425 uV2 (at most 30) at fast_wcs
   * - ota1_noise
     - slow_bcs
     - * opamp_thermal_noise missed: 177.4085 uV2 (at most 60) at slow_bcs
       * opamp_flicker_noise missed: 132.6574 uV2 (at most 30) at slow_bcs
   * - ota1_noise
     - slow_hot
     - * opamp_thermal_noise missed: 242.0012 uV2 (at most 60) at slow_hot
       * opamp_flicker_noise missed: 236.8495 uV2 (at most 30) at slow_hot
   * - ota2_loop
     - fast_cold
     - * phase_margin_2 met: 102.538 deg (at least 55) at fast_cold
       * cm_phase_margin_2 met: 69.1402 deg (at least 45) at fast_cold
       * load_headroom_2 met: 258.602 mV (at least 100) at fast_cold
       * opamp_cm_error_2 met: -0.4402 mV (at least -5, at most 5) at fast_cold
       * driver_headroom_2 missed: 28.7908 mV (at least 50) at fast_cold
       * nulling_ratio_2 missed: 2.32002 (at least 1.8, at most 2.2) at fast_cold
       * opamp_supply_2 met: 95.1592 uA (at most 120) at fast_cold
   * - ota2_loop
     - fast_hot_low
     - * phase_margin_2 met: 102.701 deg (at least 55) at fast_hot_low
       * cm_phase_margin_2 met: 71.5523 deg (at least 45) at fast_hot_low
       * load_headroom_2 met: 125.98 mV (at least 100) at fast_hot_low
       * opamp_cm_error_2 met: 0.9799 mV (at least -5, at most 5) at fast_hot_low
       * driver_headroom_2 met: 66.8107 mV (at least 50) at fast_hot_low
       * nulling_ratio_2 met: 2.17336 (at least 1.8, at most 2.2) at fast_hot_low
       * opamp_supply_2 missed: 137.176 uA (at most 120) at fast_hot_low
   * - ota2_loop
     - fast_wcs
     - * phase_margin_2 met: 100.263 deg (at least 55) at fast_wcs
       * cm_phase_margin_2 met: 75.7918 deg (at least 45) at fast_wcs
       * load_headroom_2 met: 121.567 mV (at least 100) at fast_wcs
       * opamp_cm_error_2 met: -0.6053 mV (at least -5, at most 5) at fast_wcs
       * driver_headroom_2 met: 61.1899 mV (at least 50) at fast_wcs
       * nulling_ratio_2 met: 2.1784 (at least 1.8, at most 2.2) at fast_wcs
       * opamp_supply_2 missed: 128.492 uA (at most 120) at fast_wcs
   * - ota2_loop
     - slow_bcs
     - * phase_margin_2 met: 110.295 deg (at least 55) at slow_bcs
       * cm_phase_margin_2 met: 63.5592 deg (at least 45) at slow_bcs
       * load_headroom_2 met: 344.152 mV (at least 100) at slow_bcs
       * opamp_cm_error_2 met: 3.1029 mV (at least -5, at most 5) at slow_bcs
       * driver_headroom_2 met: 79.3615 mV (at least 50) at slow_bcs
       * nulling_ratio_2 met: 2.09764 (at least 1.8, at most 2.2) at slow_bcs
       * opamp_supply_2 met: 65.5172 uA (at most 120) at slow_bcs
   * - ota2_loop
     - slow_hot
     - * phase_margin_2 met: 101.968 deg (at least 55) at slow_hot
       * cm_phase_margin_2 met: 74.5831 deg (at least 45) at slow_hot
       * load_headroom_2 met: 207.267 mV (at least 100) at slow_hot
       * opamp_cm_error_2 met: 1.84595 mV (at least -5, at most 5) at slow_hot
       * driver_headroom_2 met: 107.445 mV (at least 50) at slow_hot
       * nulling_ratio_2 met: 2.06157 (at least 1.8, at most 2.2) at slow_hot
       * opamp_supply_2 met: 97.715 uA (at most 120) at slow_hot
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
       * startup_reset_cm_ota1 met: -4.18111 mV (at least -50, at most 50) at fast_cold
       * startup_reset_cm_ota2 met: -4.46684 mV (at least -50, at most 50) at fast_cold
       * startup_release_sum1 met: 1 clocks (at most 2) at fast_cold
       * startup_release_sum2 met: 1 clocks (at most 2) at fast_cold
   * - startup
     - fast_hot_low
     - * startup met: 0.94 us (at most 20) at fast_hot_low
       * startup_reset_cm_ota1 met: -4.08148 mV (at least -50, at most 50) at fast_hot_low
       * startup_reset_cm_ota2 met: -3.23739 mV (at least -50, at most 50) at fast_hot_low
       * startup_release_sum1 met: 1 clocks (at most 2) at fast_hot_low
       * startup_release_sum2 met: 1 clocks (at most 2) at fast_hot_low
   * - startup
     - fast_wcs
     - * startup met: 0.94 us (at most 20) at fast_wcs
       * startup_reset_cm_ota1 met: -5.50885 mV (at least -50, at most 50) at fast_wcs
       * startup_reset_cm_ota2 met: -4.40115 mV (at least -50, at most 50) at fast_wcs
       * startup_release_sum1 met: 1 clocks (at most 2) at fast_wcs
       * startup_release_sum2 met: 1 clocks (at most 2) at fast_wcs
   * - startup
     - slow_bcs
     - * startup met: 0.94 us (at most 20) at slow_bcs
       * startup_reset_cm_ota1 met: -0.695597 mV (at least -50, at most 50) at slow_bcs
       * startup_reset_cm_ota2 met: -1.21505 mV (at least -50, at most 50) at slow_bcs
       * startup_release_sum1 met: 1 clocks (at most 2) at slow_bcs
       * startup_release_sum2 met: 1 clocks (at most 2) at slow_bcs
   * - startup
     - slow_hot
     - * startup met: 0.94 us (at most 20) at slow_hot
       * startup_reset_cm_ota1 met: -2.58445 mV (at least -50, at most 50) at slow_hot
       * startup_reset_cm_ota2 met: -3.08857 mV (at least -50, at most 50) at slow_hot
       * startup_release_sum1 met: 1 clocks (at most 2) at slow_hot
       * startup_release_sum2 met: 1 clocks (at most 2) at slow_hot
   * - swing_negative
     - fast_hot
     - * swing_density_negative met: 0.253906 (at least 0.23, at most 0.27) at fast_hot
       * swing_x1_negative missed: -24.737 mV (at least 80) at fast_hot
       * swing_x2_negative missed: 29.0867 mV (at least 150) at fast_hot
   * - swing_negative
     - tt
     - * swing_density_negative met: 0.25 (at least 0.23, at most 0.27) at tt
       * swing_x1_negative missed: 76.7362 mV (at least 80) at tt
       * swing_x2_negative met: 150.631 mV (at least 150) at tt
   * - swing_positive
     - fast_hot
     - * swing_density_positive met: 0.75 (at least 0.73, at most 0.77) at fast_hot
       * swing_x1_positive missed: 1.5606 mV (at least 80) at fast_hot
       * swing_x2_positive missed: 72.488 mV (at least 150) at fast_hot
   * - swing_positive
     - tt
     - * swing_density_positive met: 0.75 (at least 0.73, at most 0.77) at tt
       * swing_x1_positive met: 112.577 mV (at least 80) at tt
       * swing_x2_positive met: 185.527 mV (at least 150) at tt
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
     - * trim_range_high met: 16.75861 mV (at least 15) at fast_cold
       * trim_range_low met: 17.29559 mV (at least 15) at fast_cold
       * trim_lsb met: 0.5405429 mV (at least 0.5, at most 0.6) at fast_cold
       * trim_spare met: 14.9039 mV (at least 3) at fast_cold sample 4; 20 values from 14.904 to 17.648
       * offset_before_trim met: 0.7846878 mV (at most 2.5) at fast_cold, sigma of 20 samples
   * - trim
     - fast_hot_low
     - * trim_range_high met: 18.43592 mV (at least 15) at fast_hot_low
       * trim_range_low met: 19.02868 mV (at least 15) at fast_hot_low
       * trim_lsb met: 0.5946762 mV (at least 0.5, at most 0.6) at fast_hot_low
       * trim_spare met: 17.2389 mV (at least 3) at fast_hot_low sample 4; 20 values from 17.239 to 19.019
       * offset_before_trim met: 0.6646452 mV (at most 2.5) at fast_hot_low, sigma of 20 samples
   * - trim
     - fast_wcs
     - * trim_range_high met: 15.89134 mV (at least 15) at fast_wcs
       * trim_range_low met: 16.40266 mV (at least 15) at fast_wcs
       * trim_lsb met: 0.5126032 mV (at least 0.5, at most 0.6) at fast_wcs
       * trim_spare met: 14.7224 mV (at least 3) at fast_wcs sample 11; 20 values from 14.722 to 16.371
       * offset_before_trim met: 0.6616505 mV (at most 2.5) at fast_wcs, sigma of 20 samples
   * - trim
     - slow_bcs
     - * trim_range_high met: 21.41942 mV (at least 15) at slow_bcs
       * trim_range_low met: 22.10038 mV (at least 15) at slow_bcs
       * trim_lsb missed: 0.6907905 mV (at least 0.5, at most 0.6) at slow_bcs
       * trim_spare met: 19.1101 mV (at least 3) at slow_bcs sample 4; 20 values from 19.11 to 22.842
       * offset_before_trim met: 0.7966488 mV (at most 2.5) at slow_bcs, sigma of 20 samples
   * - trim
     - slow_hot
     - * trim_range_high met: 19.41416 mV (at least 15) at slow_hot
       * trim_range_low met: 20.03764 mV (at least 15) at slow_hot
       * trim_lsb missed: 0.626219 mV (at least 0.5, at most 0.6) at slow_hot
       * trim_spare met: 18.0717 mV (at least 3) at slow_hot sample 4; 20 values from 18.072 to 20.072
       * offset_before_trim met: 0.6713507 mV (at most 2.5) at slow_hot, sigma of 20 samples
   * - trim_dac
     - fast_cold
     - * trim_dnl met: 1.90219e-05 LSB (at most 0.5) at fast_cold
       * trim_dnl_mismatch missed: 1.06291 LSB (at most 0.5) at fast_cold sample 6; 20 values from 0.066444 to 1.0629, 1 outside
   * - trim_dac
     - fast_hot_low
     - * trim_dnl met: 1.2469e-05 LSB (at most 0.5) at fast_hot_low
       * trim_dnl_mismatch met: 0.203441 LSB (at most 0.5) at fast_hot_low sample 2; 20 values from 0.044223 to 0.20344
   * - trim_dac
     - fast_wcs
     - * trim_dnl met: 8.96306e-06 LSB (at most 0.5) at fast_wcs
       * trim_dnl_mismatch met: 0.21449 LSB (at most 0.5) at fast_wcs sample 2; 20 values from 0.047066 to 0.21449
   * - trim_dac
     - slow_bcs
     - * trim_dnl met: 2.19195e-05 LSB (at most 0.5) at slow_bcs
       * trim_dnl_mismatch met: 0.286658 LSB (at most 0.5) at slow_bcs sample 2; 20 values from 0.065231 to 0.28666
   * - trim_dac
     - slow_hot
     - * trim_dnl met: 5.06378e-05 LSB (at most 0.5) at slow_hot
       * trim_dnl_mismatch met: 0.211027 LSB (at most 0.5) at slow_hot sample 2; 20 values from 0.045804 to 0.21103
   * - trim_direction_code0
     - fast_hot
     - * trim_direction_code0 met: 126 ones (at least 118, at most 138) at fast_hot
   * - trim_direction_code0
     - slow_cold
     - * trim_direction_code0 met: 124 ones (at least 118, at most 138) at slow_cold
   * - trim_direction_code63
     - fast_hot
     - * trim_direction_code63 met: 131 ones (at least 118, at most 138) at fast_hot
   * - trim_direction_code63
     - slow_cold
     - * trim_direction_code63 met: 133 ones (at least 118, at most 138) at slow_cold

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
     - 75.8
     - 79.5
   * - slow_cold
     - 2.11
     - 1.95
     - 79.3
     - 80.4
   * - fast_hot
     - 2.17
     - 2.2
     - 72.9
     - 77.6
   * - slow_hot
     - 2.11
     - 1.94
     - 76.6
     - 78
   * - fast_cold
     - 2.26
     - 2.39
     - 75.3
     - 80.9
   * - fast_hot_low
     - 2.18
     - 2.02
     - 74.2
     - 76.5
   * - slow_bcs
     - 2.13
     - 1.84
     - 78.5
     - 78.7
   * - fast_wcs
     - 2.18
     - 2.36
     - 74.7
     - 80.6
