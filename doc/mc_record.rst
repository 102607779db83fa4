.. Written by scripts/record_mc.tcl from a signoff sim sweep; do not edit.

60 values, 0 above their limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Unit
     - Status
   * - offset
     - tt vcm=2.5 sample 60001
     - 0.985042
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60002
     - 2.18149
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60003
     - 2.25645
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60004
     - 6.07524
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60005
     - 0.310834
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60006
     - 1.43153
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60007
     - 3.30728
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60008
     - 1.26405
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60009
     - 1.58275
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60010
     - 1.87274
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60011
     - 3.10756
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60012
     - 1.06304
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60013
     - 0.173972
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60014
     - 1.8933
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60015
     - 3.55164
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60016
     - 0.163046
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60017
     - 0.0844233
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60018
     - 4.64168
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60019
     - 0.19342
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60020
     - 0.943115
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60021
     - 1.63416
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60022
     - 2.52134
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60023
     - 2.43939
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60024
     - 1.06342
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60025
     - 0.803451
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60026
     - 1.62132
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60027
     - 5.27497
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60028
     - 4.42204
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60029
     - 1.55183
     - uV
     - met
   * - offset
     - tt vcm=2.5 sample 60030
     - 0.247552
     - uV
     - met
   * - gain_error
     - tt vcm=2.5 sample 60001
     - 0.0223112
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60002
     - 0.0418792
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60003
     - 0.0440916
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60004
     - 0.0623427
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60005
     - 0.0339535
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60006
     - 0.0435514
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60007
     - 0.0650764
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60008
     - 0.0614346
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60009
     - 0.129313
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60010
     - 0.0211377
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60011
     - 0.0472322
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60012
     - 0.0867288
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60013
     - 0.0769196
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60014
     - 0.0488864
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60015
     - 0.0470863
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60016
     - 0.0400056
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60017
     - 0.122766
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60018
     - 0.0551798
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60019
     - 0.00960235
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60020
     - 0.0762208
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60021
     - 0.0507523
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60022
     - 0.0737945
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60023
     - 0.0271976
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60024
     - 0.0132742
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60025
     - 0.0402755
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60026
     - 0.0967691
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60027
     - 0.115559
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60028
     - 0.0452276
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60029
     - 0.0711948
     - %
     - met
   * - gain_error
     - tt vcm=2.5 sample 60030
     - 0.0804367
     - %
     - met
