Entropy latch trim study
========================

This page is written by ``study/grrng_trim_study.tcl`` (``make trim-study``) from the
schematic in ``cells/grrng_mlatch_x1.cdl`` and the rival netlist in
``study/grrng_mlatch_skew.cdl``. Every offset is a bisection of 16 steps over plus and
minus 130 mV, so it is known to 4 uV.

Node capacitance and noise
--------------------------

Capacitance of each node with RESET high at the middle code, and the differential kT/C
noise sigma that follows, at the corner's temperature and at -40 C.

.. list-table::
   :header-rows: 1

   * - corner
     - a (fF)
     - b (fF)
     - sigma at corner (mV)
     - sigma at -40 C (mV)
   * - typ_1p20V_25C
     - 23.15
     - 23.15
     - 0.596
     - 0.527
   * - slow_1p08V_125C
     - 23.08
     - 23.08
     - 0.690
     - 0.528
   * - fast_1p32V_m40C
     - 23.40
     - 23.40
     - 0.525
     - 0.525

Offset of the chosen design
---------------------------

Every code from 0 to 1023 at each corner. A step is the rise in offset from one code to
the next, and a trim is monotonic when no step falls.

The last column takes only the codes whose offset lies within four sigmas of the
mismatch run below (4 x 12.86 mV) of the offset at code 512, where
instances balance.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (mV)
     - code 512 (mV)
     - code 1023 (mV)
     - step 512 to 513 (mV)
     - least step (mV)
     - greatest step (mV)
     - falling steps
     - greatest step within four sigmas (mV)
   * - typ_1p20V_25C
     - -64.78
     - 0.609
     - 96.95
     - 0.0476
     - 0.0355 (code 65)
     - 1.0791 (code 992)
     - 0
     - 0.7856 (code 800)
   * - slow_1p08V_125C
     - -54.26
     - 0.466
     - 79.04
     - 0.0357
     - 0.0276 (code 98)
     - 1.5158 (code 992)
     - 0
     - 1.2734 (code 864)
   * - fast_1p32V_m40C
     - -77.76
     - 0.831
     - 118.48
     - 0.0635
     - 0.0476 (code 1)
     - 0.7570 (code 1023)
     - 0
     - 0.5873 (code 767)

Coarse codes, with the fine bits at 0.

.. list-table::
   :header-rows: 1

   * - code
     - typ_1p20V_25C (mV)
     - slow_1p08V_125C (mV)
     - fast_1p32V_m40C (mV)
   * - 0
     - -64.78
     - -54.26
     - -77.76
   * - 32
     - -61.24
     - -51.29
     - -73.53
   * - 64
     - -57.65
     - -48.28
     - -69.23
   * - 96
     - -54.00
     - -45.21
     - -64.85
   * - 128
     - -50.28
     - -42.08
     - -60.39
   * - 160
     - -46.49
     - -38.90
     - -55.85
   * - 192
     - -42.63
     - -35.66
     - -51.21
   * - 224
     - -38.69
     - -32.36
     - -46.49
   * - 256
     - -34.68
     - -29.00
     - -41.67
   * - 288
     - -30.59
     - -25.57
     - -36.75
   * - 320
     - -26.42
     - -22.08
     - -31.73
   * - 352
     - -22.16
     - -18.52
     - -26.60
   * - 384
     - -17.80
     - -14.88
     - -21.36
   * - 416
     - -13.35
     - -11.17
     - -16.00
   * - 448
     - -8.81
     - -7.37
     - -10.52
   * - 480
     - -4.15
     - -3.50
     - -4.91
   * - 512
     - 0.61
     - 0.47
     - 0.83
   * - 544
     - 5.48
     - 4.52
     - 6.72
   * - 576
     - 10.48
     - 8.67
     - 12.76
   * - 608
     - 15.61
     - 12.93
     - 18.95
   * - 640
     - 20.86
     - 17.28
     - 25.31
   * - 672
     - 26.26
     - 21.75
     - 31.85
   * - 704
     - 31.81
     - 26.34
     - 38.58
   * - 736
     - 37.52
     - 31.06
     - 45.49
   * - 768
     - 43.39
     - 35.91
     - 52.63
   * - 800
     - 49.45
     - 40.89
     - 59.98
   * - 832
     - 55.70
     - 46.03
     - 67.58
   * - 864
     - 62.15
     - 51.32
     - 75.42
   * - 896
     - 68.83
     - 56.79
     - 83.55
   * - 928
     - 75.74
     - 62.44
     - 91.97
   * - 960
     - 82.91
     - 68.28
     - 100.70
   * - 992
     - 90.35
     - 74.34
     - 109.78

Fine mechanisms
---------------

Offset above code 512 for the fine codes 512 to 543, with the coarse bits at the middle
code: the divider of the chosen design and the rival release skew.

.. list-table::
   :header-rows: 1

   * - fine code
     - divider typ_1p20V_25C (mV)
     - divider slow_1p08V_125C (mV)
     - divider fast_1p32V_m40C (mV)
     - skew typ_1p20V_25C (mV)
     - skew slow_1p08V_125C (mV)
     - skew fast_1p32V_m40C (mV)
   * - 1
     - 0.048
     - 0.036
     - 0.063
     - 0.488
     - 0.286
     - 0.790
   * - 2
     - 0.103
     - 0.075
     - 0.131
     - 0.952
     - 0.547
     - 1.555
   * - 3
     - 0.155
     - 0.119
     - 0.202
     - 1.389
     - 0.786
     - 2.293
   * - 4
     - 0.214
     - 0.163
     - 0.278
     - 1.801
     - 1.000
     - 3.003
   * - 5
     - 0.274
     - 0.206
     - 0.353
     - 2.178
     - 1.190
     - 3.686
   * - 6
     - 0.337
     - 0.254
     - 0.432
     - 2.527
     - 1.353
     - 4.332
   * - 7
     - 0.401
     - 0.302
     - 0.520
     - 2.841
     - 1.488
     - 4.943
   * - 8
     - 0.472
     - 0.353
     - 0.607
     - 3.122
     - 1.599
     - 5.519
   * - 9
     - 0.544
     - 0.409
     - 0.702
     - 3.368
     - 1.682
     - 6.054
   * - 10
     - 0.623
     - 0.464
     - 0.797
     - 3.578
     - 1.742
     - 6.546
   * - 11
     - 0.702
     - 0.528
     - 0.905
     - 3.749
     - 1.773
     - 6.998
   * - 12
     - 0.786
     - 0.591
     - 1.012
     - 3.884
     - 1.777
     - 7.399
   * - 13
     - 0.877
     - 0.659
     - 1.131
     - 3.979
     - 1.758
     - 7.752
   * - 14
     - 0.972
     - 0.730
     - 1.254
     - 4.035
     - 1.714
     - 8.058
   * - 15
     - 1.075
     - 0.801
     - 1.385
     - 4.055
     - 1.642
     - 8.307
   * - 16
     - 1.182
     - 0.885
     - 1.523
     - 4.035
     - 1.551
     - 8.506
   * - 17
     - 1.297
     - 0.968
     - 1.670
     - 3.979
     - 1.436
     - 8.649
   * - 18
     - 1.420
     - 1.059
     - 1.829
     - 3.884
     - 1.301
     - 8.732
   * - 19
     - 1.551
     - 1.154
     - 2.000
     - 3.757
     - 1.143
     - 8.768
   * - 20
     - 1.690
     - 1.258
     - 2.182
     - 3.594
     - 0.968
     - 8.748
   * - 21
     - 1.841
     - 1.369
     - 2.376
     - 3.404
     - 0.774
     - 8.680
   * - 22
     - 2.003
     - 1.488
     - 2.591
     - 3.182
     - 0.559
     - 8.569
   * - 23
     - 2.178
     - 1.615
     - 2.817
     - 2.928
     - 0.333
     - 8.407
   * - 24
     - 2.368
     - 1.754
     - 3.067
     - 2.650
     - 0.087
     - 8.192
   * - 25
     - 2.575
     - 1.904
     - 3.336
     - 2.345
     - -0.175
     - 7.935
   * - 26
     - 2.801
     - 2.067
     - 3.630
     - 2.015
     - -0.448
     - 7.637
   * - 27
     - 3.047
     - 2.245
     - 3.955
     - 1.666
     - -0.738
     - 7.300
   * - 28
     - 3.317
     - 2.440
     - 4.308
     - 1.293
     - -1.043
     - 6.931
   * - 29
     - 3.618
     - 2.654
     - 4.705
     - 0.905
     - -1.357
     - 6.534
   * - 30
     - 3.951
     - 2.892
     - 5.146
     - 0.492
     - -1.686
     - 6.106
   * - 31
     - 4.324
     - 3.154
     - 5.638
     - 0.063
     - -2.023
     - 5.657

.. list-table::
   :header-rows: 1

   * - mechanism
     - corner
     - least step (mV)
     - greatest step (mV)
     - range (mV)
     - falling steps
   * - divider
     - typ_1p20V_25C
     - 0.0476
     - 0.3729
     - 4.324
     - 0
   * - divider
     - slow_1p08V_125C
     - 0.0357
     - 0.2618
     - 3.154
     - 0
   * - divider
     - fast_1p32V_m40C
     - 0.0635
     - 0.4920
     - 5.638
     - 0
   * - skew
     - typ_1p20V_25C
     - -0.4285
     - 0.4880
     - 0.063
     - 16
   * - skew
     - slow_1p08V_125C
     - -0.3372
     - 0.2856
     - -2.023
     - 19
   * - skew
     - fast_1p32V_m40C
     - -0.4483
     - 0.7895
     - 5.657
     - 12

Mismatch run
------------

Offset at code 512 of 20 mismatch samples at typ_1p20V_25C (seeds 1 to 20).

.. list-table::
   :header-rows: 1

   * - mean (mV)
     - sigma (mV)
     - least (mV)
     - greatest (mV)
   * - 3.12
     - 12.86
     - -24.48
     - 32.97

.. list-table::
   :header-rows: 1

   * - seed
     - offset (mV)
   * - 1
     - 4.54
   * - 2
     - 3.91
   * - 3
     - -24.48
   * - 4
     - 10.46
   * - 5
     - 12.65
   * - 6
     - -0.44
   * - 7
     - 29.99
   * - 8
     - -10.27
   * - 9
     - 1.27
   * - 10
     - -10.94
   * - 11
     - 1.57
   * - 12
     - 1.19
   * - 13
     - 5.75
   * - 14
     - -1.36
   * - 15
     - -3.52
   * - 16
     - 6.87
   * - 17
     - 9.63
   * - 18
     - -2.71
   * - 19
     - -4.68
   * - 20
     - 32.97

Offset on the extracted netlist
-------------------------------

The layout adds wiring capacitance to every net and gives each device its drawn drain and
source areas. Both move the fine step, which is set by the coupling device and by the
junction and wiring capacitance of the fine island. We bisected every code at
typ_1p20V_25C on the schematic as it now stands, and on the extracted netlist, which
simulates several times slower, the first and last fine code of every coarse code and every
code from 512 to 543 (94 codes). Both columns below take only those codes, so
their steps are the steps where the fine bits roll over and the steps of the fine field at
512. The sections above are the three-corner study of the earlier schematic.

The extracted netlist is ``build/extracted/grrng_mlatch_x1.spice``, written by
``signoff extract signoff/grlib.toml grrng_mlatch_x1``.
The schematic sweep was run by ``tclsh study/grrng_trim_study.tcl doc/trim_study.rst build/trim_study --extracted --only schematic --jobs 3`` and the extracted one
by ``tclsh study/grrng_trim_study.tcl doc/trim_study.rst build/trim_study --extracted --only extracted --jobs 6``, both on the schematic and layout of commit 760be4e, and the section was then written by the same command with ``--read-only`` in place of ``--only``.

As in the schematic's table above, steps within four sigmas take only the codes whose
offset lies within four sigmas of the mismatch run (4 x 12.86 mV) of the offset at code
512. A coarse code's fine field is the rise over its 31 fine codes, and the last row names
the coarse code whose fine field covers the least of its coarse step.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
   * - code 0 (mV)
     - -64.39
     - -45.38
   * - code 512 (mV)
     - 0.978
     - 1.041
   * - code 1023 (mV)
     - 97.22
     - 66.35
   * - range, code 0 to 1023 (mV)
     - 161.61
     - 111.73
   * - falling steps
     - 0
     - 12
   * - falling coarse steps (code to code + 32)
     - 0
     - 7
   * - least step (mV)
     - 0.0516 (code 513)
     - -6.0065 (code 512)
   * - greatest step (mV)
     - 1.1109 (code 992)
     - 7.4704 (code 992)
   * - greatest step within four sigmas (mV)
     - 0.8093 (code 800)
     - 6.9545 (code 864)
   * - step 512 to 513 (mV)
     - 0.0516
     - -0.0079
   * - fine field, 512 to 543 (mV)
     - 4.316
     - 0.774
   * - coarse step, 512 to 544 (mV)
     - 4.888
     - 6.685
   * - fine field over coarse step at 512
     - 0.883
     - 0.116
   * - least fine field over coarse step
     - 0.8511 (code 960)
     - 0.1084 (code 960)

The layout moves the step at 512 to 513 from 0.0516 mV to -0.0079 mV (-0.15 times the
schematic's) and the fine field at code 512 from 4.316 mV to 0.774 mV (0.18 times). A
fine field covers 0.116 of a coarse step there, against 0.883 on the schematic.
Over the coarse codes the extracted fine field is 0.142 (code 992) to 0.212 (code 32) times
the schematic's.

Wiring capacitance and drain and source area of the nets around the coupling device, from
the extracted netlist. The schematic has no wiring, and its devices take their areas from the
kit model's default for their width.

.. list-table::
   :header-rows: 1

   * - net
     - wiring capacitance (fF)
     - drain and source area (um2)
   * - a
     - 17.08
     - 2.878
   * - b
     - 17.43
     - 2.878
   * - fine_a
     - 9.38
     - 4.977
   * - fine_b
     - 9.35
     - 4.977

Coarse codes, with the fine bits at 0, and the fine field of each.

.. list-table::
   :header-rows: 1

   * - code
     - schematic (mV)
     - extracted (mV)
     - schematic fine field (mV)
     - extracted fine field (mV)
   * - 0
     - -64.39
     - -45.38
     - 3.210
     - 0.674
   * - 32
     - -60.85
     - -39.88
     - 3.261
     - 0.690
   * - 64
     - -57.27
     - -38.29
     - 3.317
     - 0.690
   * - 96
     - -53.61
     - -32.61
     - 3.372
     - 0.706
   * - 128
     - -49.90
     - -33.10
     - 3.432
     - 0.702
   * - 160
     - -46.10
     - -27.31
     - 3.487
     - 0.718
   * - 192
     - -42.25
     - -25.61
     - 3.551
     - 0.722
   * - 224
     - -38.30
     - -19.61
     - 3.610
     - 0.734
   * - 256
     - -34.30
     - -22.36
     - 3.682
     - 0.726
   * - 288
     - -30.20
     - -16.29
     - 3.745
     - 0.742
   * - 320
     - -26.04
     - -14.52
     - 3.820
     - 0.746
   * - 352
     - -21.76
     - -8.24
     - 3.892
     - 0.762
   * - 384
     - -17.42
     - -8.74
     - 3.971
     - 0.758
   * - 416
     - -12.96
     - -2.32
     - 4.054
     - 0.774
   * - 448
     - -8.43
     - -0.41
     - 4.134
     - 0.778
   * - 480
     - -3.77
     - 6.25
     - 4.225
     - 0.797
   * - 512
     - 0.98
     - 1.04
     - 4.316
     - 0.774
   * - 544
     - 5.87
     - 7.73
     - 4.415
     - 0.797
   * - 576
     - 10.84
     - 9.71
     - 4.519
     - 0.797
   * - 608
     - 15.98
     - 16.65
     - 4.626
     - 0.817
   * - 640
     - 21.22
     - 16.11
     - 4.737
     - 0.813
   * - 672
     - 26.63
     - 23.22
     - 4.856
     - 0.829
   * - 704
     - 32.15
     - 25.36
     - 4.987
     - 0.837
   * - 736
     - 37.87
     - 32.76
     - 5.122
     - 0.853
   * - 768
     - 43.73
     - 29.48
     - 5.261
     - 0.845
   * - 800
     - 49.80
     - 36.98
     - 5.415
     - 0.865
   * - 832
     - 56.01
     - 39.25
     - 5.574
     - 0.869
   * - 864
     - 62.48
     - 47.07
     - 5.753
     - 0.889
   * - 896
     - 69.12
     - 46.54
     - 5.935
     - 0.885
   * - 928
     - 76.05
     - 54.56
     - 6.137
     - 0.904
   * - 960
     - 83.18
     - 57.04
     - 6.347
     - 0.909
   * - 992
     - 90.63
     - 65.42
     - 6.586
     - 0.932

Offset above code 512 for the fine codes 512 to 543.

.. list-table::
   :header-rows: 1

   * - fine code
     - schematic (mV)
     - extracted (mV)
   * - 1
     - 0.052
     - -0.008
   * - 2
     - 0.103
     - 0.032
   * - 3
     - 0.159
     - 0.028
   * - 4
     - 0.214
     - 0.060
   * - 5
     - 0.278
     - 0.056
   * - 6
     - 0.341
     - 0.099
   * - 7
     - 0.405
     - 0.099
   * - 8
     - 0.476
     - 0.119
   * - 9
     - 0.547
     - 0.123
   * - 10
     - 0.627
     - 0.167
   * - 11
     - 0.706
     - 0.171
   * - 12
     - 0.789
     - 0.202
   * - 13
     - 0.885
     - 0.206
   * - 14
     - 0.976
     - 0.254
   * - 15
     - 1.079
     - 0.266
   * - 16
     - 1.186
     - 0.226
   * - 17
     - 1.301
     - 0.234
   * - 18
     - 1.424
     - 0.286
   * - 19
     - 1.559
     - 0.298
   * - 20
     - 1.694
     - 0.333
   * - 21
     - 1.849
     - 0.353
   * - 22
     - 2.007
     - 0.409
   * - 23
     - 2.186
     - 0.432
   * - 24
     - 2.372
     - 0.444
   * - 25
     - 2.579
     - 0.472
   * - 26
     - 2.801
     - 0.532
   * - 27
     - 3.051
     - 0.567
   * - 28
     - 3.317
     - 0.607
   * - 29
     - 3.618
     - 0.647
   * - 30
     - 3.943
     - 0.722
   * - 31
     - 4.316
     - 0.774

