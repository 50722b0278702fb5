Q across the trim range
=======================

The AC bench runs at tt at every code. Code 0 gives the lowest capacitance and code 63 the highest, and codes 16 to 31 reach the same capacitance as codes 32 to 47. With the balance of the compensation switched with the code, Q must stay within 1% of its value at the typical code at both ends of the range. Bits 1 and 0 have no leg of R_3, so Q rises a little within each group of four codes.

Written by ``novif/record.py`` on 2026-12-24 from ``signoff sim signoff/novif.toml ac --corner tt --samples 0 --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15,16,17,18,19,20,21,22,23,24,25,26,27,28,29,30,31,32,33,34,35,36,37,38,39,40,41,42,43,44,45,46,47,48,49,50,51,52,53,54,55,56,57,58,59,60,61,62,63``, run at commit 7303c6f. The run simulated novif_bias, novif_vref on their schematics, and the resonator loop, with its op-amps and trim banks, extracted from its layout.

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
     - 7.0424
     - 14.002
     - 22.731
   * - tt code=1.0
     - 6.8679
     - 14.281
     - 22.901
   * - tt code=2.0
     - 6.7132
     - 14.472
     - 23.02
   * - tt code=3.0
     - 6.5595
     - 14.732
     - 23.175
   * - tt code=4.0
     - 6.4263
     - 14.366
     - 22.966
   * - tt code=5.0
     - 6.2824
     - 14.592
     - 23.101
   * - tt code=6.0
     - 6.157
     - 14.75
     - 23.198
   * - tt code=7.0
     - 6.029
     - 14.961
     - 23.324
   * - tt code=8.0
     - 5.9234
     - 14.31
     - 22.949
   * - tt code=9.0
     - 5.8006
     - 14.497
     - 23.061
   * - tt code=10.0
     - 5.6904
     - 14.619
     - 23.136
   * - tt code=11.0
     - 5.5805
     - 14.794
     - 23.241
   * - tt code=12.0
     - 5.4859
     - 14.464
     - 23.054
   * - tt code=13.0
     - 5.3816
     - 14.619
     - 23.147
   * - tt code=14.0
     - 5.2896
     - 14.725
     - 23.212
   * - tt code=15.0
     - 5.1957
     - 14.871
     - 23.301
   * - tt code=16.0
     - 5.1226
     - 14.256
     - 22.938
   * - tt code=17.0
     - 5.0308
     - 14.395
     - 23.022
   * - tt code=18.0
     - 4.9479
     - 14.487
     - 23.079
   * - tt code=19.0
     - 4.865
     - 14.618
     - 23.159
   * - tt code=20.0
     - 4.7902
     - 14.327
     - 22.991
   * - tt code=21.0
     - 4.7108
     - 14.447
     - 23.063
   * - tt code=22.0
     - 4.6404
     - 14.529
     - 23.115
   * - tt code=23.0
     - 4.5682
     - 14.643
     - 23.185
   * - tt code=24.0
     - 4.5084
     - 14.234
     - 22.946
   * - tt code=25.0
     - 4.4377
     - 14.339
     - 23.01
   * - tt code=26.0
     - 4.3733
     - 14.406
     - 23.052
   * - tt code=27.0
     - 4.3089
     - 14.506
     - 23.114
   * - tt code=28.0
     - 4.2513
     - 14.257
     - 22.969
   * - tt code=29.0
     - 4.189
     - 14.35
     - 23.027
   * - tt code=30.0
     - 4.1334
     - 14.413
     - 23.066
   * - tt code=31.0
     - 4.0765
     - 14.501
     - 23.122
   * - tt code=32.0
     - 5.1226
     - 13.779
     - 22.652
   * - tt code=33.0
     - 5.0306
     - 13.916
     - 22.737
   * - tt code=34.0
     - 4.9474
     - 14.008
     - 22.796
   * - tt code=35.0
     - 4.8643
     - 14.138
     - 22.878
   * - tt code=36.0
     - 4.7899
     - 13.876
     - 22.721
   * - tt code=37.0
     - 4.7102
     - 13.995
     - 22.796
   * - tt code=38.0
     - 4.6396
     - 14.078
     - 22.849
   * - tt code=39.0
     - 4.5672
     - 14.191
     - 22.921
   * - tt code=40.0
     - 4.5056
     - 13.808
     - 22.689
   * - tt code=41.0
     - 4.4348
     - 13.913
     - 22.755
   * - tt code=42.0
     - 4.3702
     - 13.982
     - 22.799
   * - tt code=43.0
     - 4.3057
     - 14.083
     - 22.863
   * - tt code=44.0
     - 4.2485
     - 13.86
     - 22.73
   * - tt code=45.0
     - 4.1861
     - 13.954
     - 22.79
   * - tt code=46.0
     - 4.1304
     - 14.019
     - 22.832
   * - tt code=47.0
     - 4.0734
     - 14.109
     - 22.89
   * - tt code=48.0
     - 4.0277
     - 13.78
     - 22.687
   * - tt code=49.0
     - 3.9712
     - 13.867
     - 22.741
   * - tt code=50.0
     - 3.9195
     - 13.925
     - 22.778
   * - tt code=51.0
     - 3.8677
     - 14.008
     - 22.832
   * - tt code=52.0
     - 3.8197
     - 13.817
     - 22.716
   * - tt code=53.0
     - 3.7694
     - 13.896
     - 22.766
   * - tt code=54.0
     - 3.7242
     - 13.952
     - 22.802
   * - tt code=55.0
     - 3.678
     - 14.028
     - 22.852
   * - tt code=56.0
     - 3.6386
     - 13.772
     - 22.695
   * - tt code=57.0
     - 3.5928
     - 13.845
     - 22.742
   * - tt code=58.0
     - 3.5505
     - 13.894
     - 22.773
   * - tt code=59.0
     - 3.5082
     - 13.964
     - 22.818
   * - tt code=60.0
     - 3.4695
     - 13.806
     - 22.723
   * - tt code=61.0
     - 3.4282
     - 13.874
     - 22.767
   * - tt code=62.0
     - 3.3909
     - 13.922
     - 22.797
   * - tt code=63.0
     - 3.3528
     - 13.987
     - 22.841

Rows
----

- row q_typ, met on the schematic: 14.961 (at least 13, at most 15) at tt code=7.0; 64 values from 13.772 to 14.961

