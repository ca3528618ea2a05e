.. Written by python -m koltap.drift record (make drift) from the runs in build/drift; not edited by hand.

Bench ``drift`` ran on commit a685dfb at tt, ss_cold, ff_cold, on the schematic, outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_cold
   * - ``drift_ui``
     - -0.04812
     - -0.09797
     - -0.06434
   * - ``instant_cold_ui``
     - 0.02012
     - 0.2274
     - -0.1785
   * - ``instant_hot_ui``
     - -0.028
     - 0.1294
     - -0.2429
   * - ``path_delay_cold_ps``
     - 605.3
     - 716.3
     - 516.3
   * - ``path_delay_hot_ps``
     - 621.4
     - 714.7
     - 460.8
   * - ``converter_cold_ps``
     - 302.5
     - 395.2
     - 206.3
   * - ``converter_hot_ps``
     - 254.8
     - 309.5
     - 204.5
   * - ``aperture_cold_ps``
     - 3.171
     - 12.34
     - -2.966
   * - ``aperture_hot_ps``
     - 9.053
     - 18.14
     - 2.963
   * - ``eye_centre_cold_ps``
     - 98.4
     - 115
     - 102.6
   * - ``eye_centre_hot_ps``
     - 144.4
     - 168.1
     - 85.23
   * - ``vctrl_cold_v``
     - 1.436
     - 1.441
     - 1.373
   * - ``vctrl_hot_v``
     - 0.9807
     - 1.011
     - 0.9719
   * - ``cpu_s``
     - 192
     - 217.7
     - 214.4

Every run gave its figures.
