TDC step figures
================

Written by doc/tdc_step_cost.py from tests/cases/fit_C.json and tests/cases/noise_C.json; estimate, Python model only.

.. list-table:: Jitter 10 kHz to 125 MHz at the worst N (estimate, ps, with quantization and limit cycles in fs)
   :header-rows: 1

   * - Case
     - Corner
     - Delta
     - N
     - Quantization
     - Limit cycles
     - Linear loop
     - Edge by edge
     - Row figure
     - Margin to 5 ps
     - Margin to 4 ps
   * - as measured
     - tt
     - 6.90
     - 12
     - 444
     - 1448
     - 3.144
     - 2.510
     - 3.144
     - 1.86
     - 0.86
   * - as measured
     - ss_hot
     - 9.99
     - 18
     - 629
     - 1697
     - 2.804
     - 2.464
     - 2.804
     - 2.20
     - 1.20
   * - as measured
     - ff_cold
     - 5.15
     - 12
     - 331
     - 894
     - 3.432
     - 3.191
     - 3.432
     - 1.57
     - 0.57
   * - same line, faster
     - tt
     - 6.22
     - 12
     - 402
     - 1259
     - 3.033
     - 2.483
     - 3.033
     - 1.97
     - 0.97
   * - same line, faster
     - ss_hot
     - 9.00
     - 18
     - 570
     - 1519
     - 2.675
     - 2.288
     - 2.675
     - 2.32
     - 1.32
   * - same line, faster
     - ff_cold
     - 4.64
     - 12
     - 298
     - 769
     - 3.406
     - 3.205
     - 3.406
     - 1.59
     - 0.59
   * - spread 1.8
     - tt
     - 6.48
     - 12
     - 414
     - 1220
     - 3.063
     - 2.436
     - 3.063
     - 1.94
     - 0.94
   * - spread 1.8
     - ss_hot
     - 9.00
     - 18
     - 570
     - 1519
     - 2.675
     - 2.288
     - 2.675
     - 2.32
     - 1.32
   * - spread 1.8
     - ff_cold
     - 5.00
     - 12
     - 320
     - 848
     - 3.447
     - 3.297
     - 3.447
     - 1.55
     - 0.55

.. list-table:: Each lock point (estimate)
   :header-rows: 1

   * - Case
     - Corner
     - N
     - Kp and Ki
     - G_P
     - Quantization (fs)
     - Limit cycles (fs)
     - Linear loop (ps)
     - Edge by edge (ps)
   * - as measured
     - tt
     - 12
     - 183 and 309
     - 0.0726
     - 444
     - 1448
     - 3.144
     - 2.510
   * - as measured
     - tt
     - 18
     - 126 and 324
     - 0.0715
     - 441
     - 1146
     - 2.930
     - 2.401
   * - as measured
     - tt
     - 24
     - 101 and 343
     - 0.0721
     - 443
     - 1112
     - 2.889
     - 2.457
   * - as measured
     - ss_hot
     - 12
     - 215 and 495
     - 0.0704
     - 634
     - 1672
     - 2.762
     - 2.467
   * - as measured
     - ss_hot
     - 18
     - 159 and 532
     - 0.0693
     - 629
     - 1697
     - 2.804
     - 2.464
   * - as measured
     - ss_hot
     - 24
     - 120 and 524
     - 0.0696
     - 631
     - 1661
     - 2.737
     - 2.391
   * - as measured
     - ff_cold
     - 12
     - 188 and 248
     - 0.0724
     - 331
     - 894
     - 3.432
     - 3.191
   * - as measured
     - ff_cold
     - 18
     - 140 and 278
     - 0.0727
     - 332
     - 958
     - 3.293
     - 3.083
   * - as measured
     - ff_cold
     - 24
     - 103 and 274
     - 0.0711
     - 329
     - 938
     - 3.319
     - 3.171
   * - same line, faster
     - tt
     - 12
     - 167 and 282
     - 0.0735
     - 402
     - 1259
     - 3.033
     - 2.483
   * - same line, faster
     - tt
     - 18
     - 114 and 293
     - 0.0718
     - 398
     - 1016
     - 2.868
     - 2.388
   * - same line, faster
     - tt
     - 24
     - 92 and 318
     - 0.0729
     - 402
     - 950
     - 2.795
     - 2.294
   * - same line, faster
     - ss_hot
     - 12
     - 192 and 447
     - 0.0698
     - 569
     - 1472
     - 2.638
     - 2.283
   * - same line, faster
     - ss_hot
     - 18
     - 145 and 482
     - 0.0701
     - 570
     - 1519
     - 2.675
     - 2.288
   * - same line, faster
     - ss_hot
     - 24
     - 109 and 473
     - 0.0702
     - 570
     - 1476
     - 2.609
     - 2.235
   * - same line, faster
     - ff_cold
     - 12
     - 169 and 223
     - 0.0722
     - 298
     - 769
     - 3.406
     - 3.205
   * - same line, faster
     - ff_cold
     - 18
     - 124 and 250
     - 0.0714
     - 297
     - 820
     - 3.281
     - 3.123
   * - same line, faster
     - ff_cold
     - 24
     - 94 and 245
     - 0.0721
     - 298
     - 828
     - 3.276
     - 3.062
   * - spread 1.8
     - tt
     - 12
     - 169 and 290
     - 0.0714
     - 414
     - 1220
     - 3.063
     - 2.436
   * - spread 1.8
     - tt
     - 18
     - 120 and 308
     - 0.0725
     - 416
     - 1071
     - 2.873
     - 2.324
   * - spread 1.8
     - tt
     - 24
     - 94 and 323
     - 0.0714
     - 414
     - 1056
     - 2.873
     - 2.350
   * - spread 1.8
     - ss_hot
     - 12
     - 192 and 447
     - 0.0698
     - 569
     - 1472
     - 2.638
     - 2.283
   * - spread 1.8
     - ss_hot
     - 18
     - 145 and 482
     - 0.0701
     - 570
     - 1519
     - 2.675
     - 2.288
   * - spread 1.8
     - ss_hot
     - 24
     - 109 and 473
     - 0.0702
     - 570
     - 1476
     - 2.609
     - 2.235
   * - spread 1.8
     - ff_cold
     - 12
     - 181 and 238
     - 0.0718
     - 320
     - 848
     - 3.447
     - 3.297
   * - spread 1.8
     - ff_cold
     - 18
     - 136 and 269
     - 0.0727
     - 322
     - 902
     - 3.278
     - 3.046
   * - spread 1.8
     - ff_cold
     - 24
     - 102 and 266
     - 0.0726
     - 322
     - 904
     - 3.278
     - 3.140

.. list-table:: Range and lock detection, locked with the estimate's noise over 50,500 cycles at each N (ps)
   :header-rows: 1

   * - Case
     - Corner
     - Delta
     - Range +-8 Delta
     - Range less 38 ps
     - Lock window +-2 Delta
     - Phase error rms
     - Phase error peak
     - Largest abs(e)
     - Samples outside the window (%)
     - Samples at an end code
   * - as measured
     - tt
     - 6.90
     - 55.2
     - +17.2
     - 13.8
     - 2.55
     - 12.0
     - 2
     - 0.000
     - 0
   * - as measured
     - ss_hot
     - 9.99
     - 79.9
     - +41.9
     - 20.0
     - 2.51
     - 7.9
     - 1
     - 0.000
     - 0
   * - as measured
     - ff_cold
     - 5.15
     - 41.2
     - +3.2
     - 10.3
     - 3.22
     - 14.5
     - 3
     - 0.026
     - 0
   * - same line, faster
     - tt
     - 6.22
     - 49.8
     - +11.8
     - 12.4
     - 2.53
     - 11.5
     - 2
     - 0.000
     - 0
   * - same line, faster
     - ss_hot
     - 9.00
     - 72.0
     - +34.0
     - 18.0
     - 2.34
     - 8.9
     - 1
     - 0.000
     - 0
   * - same line, faster
     - ff_cold
     - 4.64
     - 37.1
     - -0.9
     - 9.3
     - 3.23
     - 14.1
     - 3
     - 0.050
     - 0
   * - spread 1.8
     - tt
     - 6.48
     - 51.9
     - +13.9
     - 13.0
     - 2.49
     - 12.1
     - 2
     - 0.000
     - 0
   * - spread 1.8
     - ss_hot
     - 9.00
     - 72.0
     - +34.0
     - 18.0
     - 2.34
     - 8.9
     - 1
     - 0.000
     - 0
   * - spread 1.8
     - ff_cold
     - 5.00
     - 40.0
     - +2.0
     - 10.0
     - 3.32
     - 14.4
     - 3
     - 0.026
     - 0

.. list-table:: Seeded cold starts with the estimate's noise: the worst start's figures and the slips of all starts (track's largest phase error in ps, in codes in parentheses)
   :header-rows: 1

   * - Case
     - Corner
     - Starts
     - Second attempts
     - Slowest lock (us)
     - Acquire cycles
     - Acquire at an end code
     - Acquire slips
     - Track peak
     - Track at an end code
     - Track slips
   * - as measured
     - tt
     - 96
     - 0
     - 7.32
     - 325
     - 273
     - 0
     - 98.1 (14.2)
     - 21
     - 0
   * - as measured
     - ss_hot
     - 96
     - 1
     - 9.98
     - 383
     - 319
     - 2
     - 104.6 (10.5)
     - 14
     - 0
   * - as measured
     - ff_cold
     - 96
     - 4
     - 16.38
     - 474
     - 396
     - 7
     - 69.5 (13.5)
     - 32
     - 0
   * - same line, faster
     - tt
     - 96
     - 0
     - 7.35
     - 323
     - 275
     - 0
     - 81.5 (13.1)
     - 20
     - 0
   * - same line, faster
     - ss_hot
     - 96
     - 0
     - 6.74
     - 380
     - 318
     - 1
     - 92.0 (10.2)
     - 16
     - 0
   * - same line, faster
     - ff_cold
     - 96
     - 0
     - 7.33
     - 444
     - 396
     - 2
     - 63.7 (13.7)
     - 26
     - 0
   * - spread 1.8
     - tt
     - 96
     - 0
     - 7.14
     - 322
     - 275
     - 0
     - 79.0 (12.2)
     - 22
     - 0
   * - spread 1.8
     - ss_hot
     - 96
     - 0
     - 6.74
     - 380
     - 318
     - 1
     - 92.0 (10.2)
     - 16
     - 0
   * - spread 1.8
     - ff_cold
     - 96
     - 4
     - 11.80
     - 560
     - 489
     - 6
     - 69.4 (13.9)
     - 27
     - 0
