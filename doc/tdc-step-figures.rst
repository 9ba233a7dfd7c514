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
     - 442
     - 1448
     - 3.155
     - 2.508
     - 3.155
     - 1.84
     - 0.84
   * - as measured
     - ss_hot
     - 9.99
     - 18
     - 634
     - 1705
     - 2.793
     - 2.466
     - 2.793
     - 2.21
     - 1.21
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
     - 399
     - 1217
     - 3.045
     - 2.500
     - 3.045
     - 1.95
     - 0.95
   * - same line, faster
     - ss_hot
     - 9.00
     - 18
     - 571
     - 1519
     - 2.670
     - 2.288
     - 2.670
     - 2.33
     - 1.33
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
     - 415
     - 1220
     - 3.053
     - 2.429
     - 3.053
     - 1.95
     - 0.95
   * - spread 1.8
     - ss_hot
     - 9.00
     - 18
     - 571
     - 1519
     - 2.670
     - 2.288
     - 2.670
     - 2.33
     - 1.33
   * - spread 1.8
     - ff_cold
     - 5.00
     - 12
     - 321
     - 848
     - 3.429
     - 3.297
     - 3.429
     - 1.57
     - 0.57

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
     - 181 and 310
     - 0.0718
     - 442
     - 1448
     - 3.155
     - 2.508
   * - as measured
     - tt
     - 18
     - 127 and 324
     - 0.0721
     - 442
     - 1146
     - 2.921
     - 2.401
   * - as measured
     - tt
     - 24
     - 101 and 343
     - 0.0721
     - 443
     - 1117
     - 2.892
     - 2.437
   * - as measured
     - ss_hot
     - 12
     - 214 and 495
     - 0.0701
     - 633
     - 1672
     - 2.766
     - 2.467
   * - as measured
     - ss_hot
     - 18
     - 162 and 534
     - 0.0706
     - 634
     - 1705
     - 2.793
     - 2.466
   * - as measured
     - ss_hot
     - 24
     - 121 and 524
     - 0.0702
     - 633
     - 1661
     - 2.731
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
     - 139 and 277
     - 0.0721
     - 331
     - 936
     - 3.298
     - 3.092
   * - as measured
     - ff_cold
     - 24
     - 104 and 275
     - 0.0718
     - 330
     - 955
     - 3.305
     - 2.959
   * - same line, faster
     - tt
     - 12
     - 163 and 282
     - 0.0718
     - 399
     - 1217
     - 3.045
     - 2.500
   * - same line, faster
     - tt
     - 18
     - 116 and 295
     - 0.0731
     - 401
     - 982
     - 2.832
     - 2.394
   * - same line, faster
     - tt
     - 24
     - 91 and 315
     - 0.0721
     - 400
     - 963
     - 2.819
     - 2.290
   * - same line, faster
     - ss_hot
     - 12
     - 195 and 446
     - 0.0709
     - 572
     - 1472
     - 2.626
     - 2.275
   * - same line, faster
     - ss_hot
     - 18
     - 146 and 482
     - 0.0706
     - 571
     - 1519
     - 2.670
     - 2.288
   * - same line, faster
     - ss_hot
     - 24
     - 108 and 473
     - 0.0696
     - 568
     - 1476
     - 2.616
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
     - 126 and 250
     - 0.0726
     - 299
     - 820
     - 3.258
     - 3.130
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
     - 170 and 291
     - 0.0718
     - 415
     - 1220
     - 3.053
     - 2.429
   * - spread 1.8
     - tt
     - 18
     - 120 and 307
     - 0.0725
     - 416
     - 1049
     - 2.867
     - 2.316
   * - spread 1.8
     - tt
     - 24
     - 95 and 324
     - 0.0722
     - 416
     - 1001
     - 2.840
     - 2.341
   * - spread 1.8
     - ss_hot
     - 12
     - 195 and 446
     - 0.0709
     - 572
     - 1472
     - 2.626
     - 2.275
   * - spread 1.8
     - ss_hot
     - 18
     - 146 and 482
     - 0.0706
     - 571
     - 1519
     - 2.670
     - 2.288
   * - spread 1.8
     - ss_hot
     - 24
     - 108 and 473
     - 0.0696
     - 568
     - 1476
     - 2.616
     - 2.235
   * - spread 1.8
     - ff_cold
     - 12
     - 183 and 238
     - 0.0726
     - 321
     - 848
     - 3.429
     - 3.297
   * - spread 1.8
     - ff_cold
     - 18
     - 136 and 269
     - 0.0727
     - 322
     - 902
     - 3.280
     - 3.047
   * - spread 1.8
     - ff_cold
     - 24
     - 101 and 267
     - 0.0719
     - 321
     - 905
     - 3.289
     - 3.144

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
     - 2.56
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
     - 8.4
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
     - 15.1
     - 3
     - 0.024
     - 0
   * - same line, faster
     - tt
     - 6.22
     - 49.8
     - +11.8
     - 12.4
     - 2.55
     - 11.6
     - 2
     - 0.000
     - 0
   * - same line, faster
     - ss_hot
     - 9.00
     - 72.0
     - +34.0
     - 18.0
     - 2.33
     - 8.3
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
     - 11.8
     - 2
     - 0.000
     - 0
   * - spread 1.8
     - ss_hot
     - 9.00
     - 72.0
     - +34.0
     - 18.0
     - 2.33
     - 8.3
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
     - 14.6
     - 3
     - 0.024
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
     - 7.68
     - 325
     - 273
     - 0
     - 101.0 (14.6)
     - 39
     - 0
   * - as measured
     - ss_hot
     - 96
     - 0
     - 7.45
     - 383
     - 319
     - 1
     - 110.3 (11.0)
     - 17
     - 0
   * - as measured
     - ff_cold
     - 96
     - 1
     - 10.51
     - 439
     - 396
     - 3
     - 78.2 (15.2)
     - 44
     - 0
   * - same line, faster
     - tt
     - 96
     - 0
     - 7.19
     - 323
     - 275
     - 0
     - 96.2 (15.5)
     - 39
     - 0
   * - same line, faster
     - ss_hot
     - 96
     - 0
     - 7.40
     - 380
     - 318
     - 1
     - 94.6 (10.5)
     - 16
     - 0
   * - same line, faster
     - ff_cold
     - 96
     - 1
     - 13.46
     - 444
     - 396
     - 3
     - 73.3 (15.8)
     - 47
     - 0
   * - spread 1.8
     - tt
     - 96
     - 0
     - 7.33
     - 322
     - 275
     - 0
     - 92.1 (14.2)
     - 33
     - 0
   * - spread 1.8
     - ss_hot
     - 96
     - 0
     - 7.40
     - 380
     - 318
     - 1
     - 94.6 (10.5)
     - 16
     - 0
   * - spread 1.8
     - ff_cold
     - 96
     - 2
     - 17.10
     - 473
     - 394
     - 5
     - 79.7 (15.9)
     - 35
     - 0
