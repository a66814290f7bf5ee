Crossings
=========

The corner ranges allow three crossings beyond the five corners of the specification. Each block's shortest bench was run once at each of them by ``make crossings``, which runs ``tools/crossings.sh`` on the configuration ``crossings/kulm_clock_crossings.toml``. The drawn blocks (charge pump, buffer, Rp, mode switch) ran on their extracted netlists, the others on their schematics. The figures below are from the run of 2026-12-23 on commit d7fa14c, except those of the vco bench, which are from a rerun on the ring with standard pull-ups, commit 9dab767 (see below).

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10

   * - Crossing
     - Process
     - Supply, temperature
     - res, cap
   * - ff_hot_lv
     - ff
     - 1.62 V, 125 C
     - low
   * - ss_cold_lowrc
     - ss
     - 1.62 V, -40 C
     - low
   * - ff_cold_highrc
     - ff
     - 1.98 V, -40 C
     - high

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 12 12

   * - Figure
     - Limit
     - ff_hot_lv
     - ss_cold_lowrc
     - ff_cold_highrc
   * - VCO at Vc = 0.5 V (MHz)
     - at most 480
     - 412
     - 297
     - 301
   * - VCO at Vc = 1.1 V (MHz)
     - at least 480
     - 697.5
     - 528.9
     - 655.1
   * - f_top (MHz)
     - 530 to 660
     - 700.8 (missed)
     - 532.9
     - 659.5
   * - V480 (V)
     - 0.65 to 0.95
     - 0.591 (missed)
     - 0.833
     - 0.780
   * - Kvco at V480 (MHz/V)
     - near 800
     - 876
     - 883
     - 990
   * - Divider ratio at f_top
     - 23.9 to 24.1
     - 24.00
     - 24.00
     - 24.00
   * - Frequency spread over 1.62 to 1.98 V at V480 (%)
     - at most 5
     - 4.74
     - 15.07 (missed)
     - 8.79 (missed)
   * - PFD reset pulse (ps)
     - 150 to 600
     - 358
     - 481
     - 270
   * - CP mismatch, nominal, normal / hardened (%)
     - at most 3
     - 0.27 / 0.31
     - 0.40 / 0.40
     - 0.19 / 0.19
   * - Buffer phase margin, Vc 0.5 / 0.8 / 1.1 V (deg)
     - at least 60
     - 84.2 / 78.6 / 74.3
     - 86.7 / 78.8 / 78.3
     - 86.5 / 81.0 / 80.3
   * - Buffer tracking (mV)
     - at most 20
     - 1.93
     - 1.44
     - 0.79
   * - Buffer alone, phase margin, Vc 0.5 / 0.8 / 1.1 V (deg)
     - at least 60
     - 84.4 / 81.8 / 83.0
     - 87.4 / 82.2 / 81.7
     - 87.5 / 82.5 / 83.0
   * - Charge pump alone, mismatch, normal / hardened (%)
     - at most 3
     - 0.27 / 0.34
     - 0.40 / 0.40
     - 0.19 / 0.19
   * - Rp tap ratio
     - 0.475 to 0.525
     - 0.500
     - 0.500
     - 0.500
   * - Mode switch on-resistance, m at -50 / +50 mV (Ohm)
     - at most 140
     - 32.7 / 33.8
     - 23.3 / 24.3
     - 13.2 / 13.4

Every figure of the other blocks is met. The VCO's rows were rerun on the ring with standard pull-ups (design review DR30), commit 9dab767 (``signoff sim crossings/kulm_clock_crossings.toml vco --corner ff_hot_lv,ss_cold_lowrc,ff_cold_highrc``), and three of its figures are missed. At ff_hot_lv, fast and hot at 1.62 V, f_top reads 700.8 MHz against 660 and V480 0.591 V against 0.65: the clamp was centred on the five corners, where f_top spans 532.9 to 659.5 MHz, and this crossing runs faster than any of them. The spread over the supply is missed at ss_cold_lowrc (480, 522 and 552 MHz at 1.62, 1.8 and 1.98 V, 15.1 %) and ff_cold_highrc (438, 466 and 480 MHz, 8.8 %), the cold crossings, as at the cold corners (pending row ``kulm_clock:spec:vco_supply``); at ff_hot_lv it falls with the supply (480, 473 and 457 MHz). The previous figures, on the low-vt pull-ups, were met at every crossing (commit ee42fa8). The crossings are not part of CI and no row of the specification is judged there.

In the first run the vco bench printed no frequency at Vc = 0.5 V at ff_cold_highrc. The ring, left to start from its operating point, took 31 ns to build up at that current, so its sixth period ended after the 50 ns step. The bench now starts the ring from one stage at ground, as the lock bench does. The mismatch figures here are nominal; the rows with 30 samples run only at the five corners.
