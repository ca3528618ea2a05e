Sizing tables
=============

We size the transistors of the bit from gm/ID tables that ``koltap/sizing.py`` sweeps from the
kit at each corner of the sign-off (tt, ss_hot, ss_cold, ff_cold). The sweep runs under
``signoff sim tables/sizing.toml sizing``, so every table uses exactly the models, temperature
and supply of its corner. ``make tables`` rewrites all of them in about 8 CPU seconds, and the
tables are committed.

Transistor tables
-----------------

``tables/gmid_<device>_<corner>.csv`` holds one device type at one corner. Each device is a single
finger 5 um wide with its source tied to the body, swept in DC from -0.6 to 1.9 V on the gate in
5 mV steps at two drain voltages (0.6 and 0.3 V). The rows sit at gm/ID from 5 to 25 /V in steps of
2.5. A pfet is swept with negative voltages and tabulated in magnitudes. Every table begins with
one comment line (``#``) that names the device, the corner and the conditions.

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - ``l_um``, ``vds_v``
     - drawn length and drain-source voltage
   * - ``gm_id``
     - gm/ID in 1/V
   * - ``id_w_ua_um``
     - drain current density in uA/um
   * - ``vgs_v``
     - gate-source voltage at that gm/ID
   * - ``vth_v``, ``vdsat_v``
     - the kit's own threshold and saturation voltage (positive for an enhancement pfet)
   * - ``ft_ghz``
     - gm / (2 pi Cgg)
   * - ``cgg_gm_ps``
     - intrinsic delay Cgg/gm
   * - ``gm_gds``
     - intrinsic gain
   * - ``cgg_ff_um``
     - gate capacitance per um of width

.. list-table::
   :header-rows: 1

   * - device
     - lengths (um)
   * - ``nfet_01v8``, ``pfet_01v8``, ``nfet_01v8_lvt``
     - 0.15, 0.3, 0.5, 1.0
   * - ``pfet_01v8_lvt``
     - 0.35, 0.5, 1.0 (the kit models it from 0.35 um)
   * - ``nfet_03v3_nvt`` (native)
     - 0.5 (its least modelled length)

To size a device, pick gm/ID for the job, divide the bias current by ``id_w_ua_um`` for the width,
and read ``vgs_v`` at every corner for headroom. ``ft_ghz`` and ``cgg_ff_um`` give the speed and the
load that the device puts on the stage before it. Width scales linearly above about 1 um. The tables
leave out junction capacitance, which comes from ``ad``, ``as``, ``pd`` and ``ps`` in the netlist.

Some details matter when reading the numbers:

- gm is the slope of the drain terminal current, so it includes the kit's source and drain
  resistance.
- Cgg is the kit's ``cgg`` plus ``cgso``, ``cgdo`` and ``cgbo``. The kit's ``cgg`` alone leaves
  out the overlap capacitance, about 40 % of the total at L = 0.15 um. We checked the sum against
  an AC run at one bias and found it within 1 %.
- Each row is taken at the crossing nearest strong inversion. ``pfet_01v8`` has a flat gm/ID of
  about 14 to 15 in moderate inversion, so its rows above that jump to weak inversion, at a
  current density tens of times lower.
- A row is missing where the device does not reach that gm/ID above 0.01 uA/um. Junction
  leakage distorts gm/ID below that density. At ss_hot most devices stop near gm/ID 17.5.

Varactor tables
---------------

``tables/cv_cap_var_lvt_<corner>.csv`` and ``tables/cv_cap_var_hvt_<corner>.csv`` give the
small-signal capacitance of one kit varactor (W = 5 um, L = 0.5 um) seen at its gate (``c0``), with
the well (``c1``) and the substrate at AC ground, over V(gate) - V(well) from -1.8 to 1.8 V. It is
read from the current of a 1 V/us ramp.

.. list-table::
   :header-rows: 1

   * - varactor
     - C at -1 V, tt (fF)
     - C at 1 V, tt (fF)
     - ratio over the table
   * - ``cap_var_lvt``
     - 4.3
     - 22.1
     - 5.2 at every corner
   * - ``cap_var_hvt``
     - 6.0
     - 22.1
     - 3.6 to 4.0

Most of the change lies between -0.1 and 0.6 V. The slow corner moves the curve about 0.1 V up
and the fast corner about 0.1 V down. The ``cap_var_lvt`` model has no temperature term in its
capacitance, so its ss_hot and ss_cold tables are equal. The ``cap_var_hvt`` model has one only
in depletion.
