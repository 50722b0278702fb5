Q across the trim range
=======================

The AC bench runs at tt at every code. Code 0 gives the lowest capacitance and code 63 the highest, and codes 16 to 31 reach the same capacitance as codes 32 to 47. With the balance of the compensation switched with the code, Q must stay within 1% of its value at the typical code at both ends of the range. Bits 1 and 0 have no leg of R_3, so Q rises a little within each group of four codes.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim signoff/novif.toml ac --corner tt --samples 0 --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15,16,17,18,19,20,21,22,23,24,25,26,27,28,29,30,31,32,33,34,35,36,37,38,39,40,41,42,43,44,45,46,47,48,49,50,51,52,53,54,55,56,57,58,59,60,61,62,63``, run at commit d50b374. The run simulated novif_bias, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

Every deck of the run was rerun in plain ngspice with its model checks on (64 of 64 decks run in plain ngspice).

ac bench
--------

.. list-table::
   :header-rows: 1

   * - Corner
     - f0_mhz
     - q
     - gain_db
   * - tt code=0.0
     - 7.0436
     - 14.003
     - 22.732
   * - tt code=1.0
     - 6.869
     - 14.281
     - 22.901
   * - tt code=2.0
     - 6.7143
     - 14.471
     - 23.019
   * - tt code=3.0
     - 6.5606
     - 14.73
     - 23.174
   * - tt code=4.0
     - 6.4274
     - 14.363
     - 22.965
   * - tt code=5.0
     - 6.2834
     - 14.588
     - 23.099
   * - tt code=6.0
     - 6.1579
     - 14.745
     - 23.196
   * - tt code=7.0
     - 6.0299
     - 14.956
     - 23.322
   * - tt code=8.0
     - 5.9243
     - 14.305
     - 22.945
   * - tt code=9.0
     - 5.8014
     - 14.49
     - 23.057
   * - tt code=10.0
     - 5.6912
     - 14.612
     - 23.132
   * - tt code=11.0
     - 5.5813
     - 14.786
     - 23.237
   * - tt code=12.0
     - 5.4867
     - 14.457
     - 23.05
   * - tt code=13.0
     - 5.3823
     - 14.612
     - 23.143
   * - tt code=14.0
     - 5.2903
     - 14.716
     - 23.208
   * - tt code=15.0
     - 5.1964
     - 14.863
     - 23.296
   * - tt code=16.0
     - 5.1232
     - 14.248
     - 22.934
   * - tt code=17.0
     - 5.0314
     - 14.387
     - 23.017
   * - tt code=18.0
     - 4.9485
     - 14.478
     - 23.074
   * - tt code=19.0
     - 4.8656
     - 14.609
     - 23.154
   * - tt code=20.0
     - 4.7908
     - 14.319
     - 22.986
   * - tt code=21.0
     - 4.7113
     - 14.438
     - 23.058
   * - tt code=22.0
     - 4.6409
     - 14.52
     - 23.11
   * - tt code=23.0
     - 4.5687
     - 14.633
     - 23.18
   * - tt code=24.0
     - 4.5089
     - 14.225
     - 22.94
   * - tt code=25.0
     - 4.4382
     - 14.329
     - 23.004
   * - tt code=26.0
     - 4.3738
     - 14.396
     - 23.046
   * - tt code=27.0
     - 4.3093
     - 14.496
     - 23.108
   * - tt code=28.0
     - 4.2517
     - 14.248
     - 22.964
   * - tt code=29.0
     - 4.1895
     - 14.34
     - 23.021
   * - tt code=30.0
     - 4.1339
     - 14.403
     - 23.06
   * - tt code=31.0
     - 4.0769
     - 14.491
     - 23.116
   * - tt code=32.0
     - 5.1233
     - 13.771
     - 22.647
   * - tt code=33.0
     - 5.0312
     - 13.908
     - 22.732
   * - tt code=34.0
     - 4.948
     - 13.999
     - 22.791
   * - tt code=35.0
     - 4.8649
     - 14.128
     - 22.872
   * - tt code=36.0
     - 4.7905
     - 13.868
     - 22.716
   * - tt code=37.0
     - 4.7108
     - 13.986
     - 22.79
   * - tt code=38.0
     - 4.6401
     - 14.069
     - 22.843
   * - tt code=39.0
     - 4.5677
     - 14.182
     - 22.915
   * - tt code=40.0
     - 4.5061
     - 13.798
     - 22.683
   * - tt code=41.0
     - 4.4353
     - 13.903
     - 22.749
   * - tt code=42.0
     - 4.3707
     - 13.972
     - 22.793
   * - tt code=43.0
     - 4.3062
     - 14.072
     - 22.857
   * - tt code=44.0
     - 4.2489
     - 13.85
     - 22.724
   * - tt code=45.0
     - 4.1866
     - 13.944
     - 22.784
   * - tt code=46.0
     - 4.1309
     - 14.009
     - 22.826
   * - tt code=47.0
     - 4.0738
     - 14.099
     - 22.884
   * - tt code=48.0
     - 4.0281
     - 13.771
     - 22.681
   * - tt code=49.0
     - 3.9716
     - 13.858
     - 22.735
   * - tt code=50.0
     - 3.9199
     - 13.915
     - 22.772
   * - tt code=51.0
     - 3.868
     - 13.998
     - 22.825
   * - tt code=52.0
     - 3.8201
     - 13.808
     - 22.71
   * - tt code=53.0
     - 3.7697
     - 13.887
     - 22.76
   * - tt code=54.0
     - 3.7246
     - 13.942
     - 22.796
   * - tt code=55.0
     - 3.6783
     - 14.018
     - 22.846
   * - tt code=56.0
     - 3.639
     - 13.763
     - 22.689
   * - tt code=57.0
     - 3.5931
     - 13.835
     - 22.735
   * - tt code=58.0
     - 3.5508
     - 13.884
     - 22.767
   * - tt code=59.0
     - 3.5085
     - 13.954
     - 22.812
   * - tt code=60.0
     - 3.4698
     - 13.797
     - 22.717
   * - tt code=61.0
     - 3.4285
     - 13.864
     - 22.761
   * - tt code=62.0
     - 3.3912
     - 13.912
     - 22.791
   * - tt code=63.0
     - 3.3531
     - 13.977
     - 22.835

Rows
----

- row q_typ, met on the schematic: 14.956 (at least 13, at most 15) at tt code=7.0; 64 values from 13.763 to 14.956

