# vl_welatch_1 layout: written by vigillatch.layout.tcl from vigillatch/cells
drc off
units internal
snap internal
load vl_welatch_1 -silent

# paint shapes
box values 198 199 230 369
paint hvndc
box values 198 189 230 379
paint metal1
box values 320 149 410 419
paint poly
box values 432 199 464 369
paint hvndc
box values 432 189 464 379
paint metal1
box values 184 185 478 383
paint hvndiff
box values 266 942 298 1312
paint hvpdc
box values 266 932 298 1322
paint metal1
box values 320 892 410 1362
paint poly
box values 432 942 464 1312
paint hvpdc
box values 432 932 464 1322
paint metal1
box values 252 928 478 1326
paint hvpdiff
box values 534 199 566 369
paint hvndc
box values 534 189 566 379
paint metal1
box values 588 149 678 419
paint poly
box values 700 199 732 369
paint hvndc
box values 700 189 732 379
paint metal1
box values 754 149 844 419
paint poly
box values 866 199 898 369
paint hvndc
box values 866 189 898 379
paint metal1
box values 920 149 1010 419
paint poly
box values 1032 199 1064 369
paint hvndc
box values 1032 189 1064 379
paint metal1
box values 520 185 1078 383
paint hvndiff
box values 534 942 566 1312
paint hvpdc
box values 534 932 566 1322
paint metal1
box values 588 892 678 1362
paint poly
box values 700 942 732 1312
paint hvpdc
box values 700 932 732 1322
paint metal1
box values 754 892 844 1362
paint poly
box values 866 942 898 1312
paint hvpdc
box values 866 932 898 1322
paint metal1
box values 920 892 1010 1362
paint poly
box values 1032 942 1064 1312
paint hvpdc
box values 1032 932 1064 1322
paint metal1
box values 520 928 1078 1326
paint hvpdiff
box values 1306 199 1338 369
paint hvndc
box values 1306 189 1338 379
paint metal1
box values 1428 149 1518 419
paint poly
box values 1540 199 1572 369
paint hvndc
box values 1540 189 1572 379
paint metal1
box values 1292 185 1586 383
paint hvndiff
box values 1374 942 1406 1058
paint hvpdc
box values 1374 932 1406 1068
paint metal1
box values 1428 892 1518 1362
paint poly
box values 1540 942 1572 1058
paint hvpdc
box values 1540 932 1572 1068
paint metal1
box values 1360 928 1586 1326
paint hvpdiff
box values 1669 199 1701 369
paint hvndc
box values 1669 189 1701 379
paint metal1
box values 1723 149 1813 419
paint poly
box values 1835 199 1867 369
paint hvndc
box values 1835 189 1867 379
paint metal1
box values 1889 149 1979 419
paint poly
box values 2001 199 2033 369
paint hvndc
box values 2001 189 2033 379
paint metal1
box values 2055 149 2145 419
paint poly
box values 2167 199 2199 369
paint hvndc
box values 2167 189 2199 379
paint metal1
box values 2221 149 2311 419
paint poly
box values 2333 199 2365 369
paint hvndc
box values 2333 189 2365 379
paint metal1
box values 2387 149 2477 419
paint poly
box values 2499 199 2531 369
paint hvndc
box values 2499 189 2531 379
paint metal1
box values 1655 185 2545 383
paint hvndiff
box values 1669 1198 1701 1312
paint hvpdc
box values 1669 1188 1701 1322
paint metal1
box values 1723 892 1813 1362
paint poly
box values 1835 942 1867 1058
paint hvpdc
box values 1835 932 1867 1068
paint metal1
box values 1889 892 1979 1362
paint poly
box values 2001 942 2033 1058
paint hvpdc
box values 2001 932 2033 1068
paint metal1
box values 2055 892 2145 1362
paint poly
box values 2167 942 2199 1312
paint hvpdc
box values 2167 932 2199 1322
paint metal1
box values 2221 892 2311 1362
paint poly
box values 2333 942 2365 1312
paint hvpdc
box values 2333 932 2365 1322
paint metal1
box values 2387 892 2477 1362
paint poly
box values 2499 942 2531 1312
paint hvpdc
box values 2499 932 2531 1322
paint metal1
box values 1655 928 2545 1326
paint hvpdiff
box values 2601 199 2633 369
paint hvndc
box values 2601 189 2633 379
paint metal1
box values 2655 149 2745 419
paint poly
box values 2767 199 2799 369
paint hvndc
box values 2767 189 2799 379
paint metal1
box values 2587 185 2813 383
paint hvndiff
box values 2601 942 2633 1312
paint hvpdc
box values 2601 932 2633 1322
paint metal1
box values 2655 892 2745 1362
paint poly
box values 2767 942 2799 1312
paint hvpdc
box values 2767 932 2799 1322
paint metal1
box values 2587 928 2813 1326
paint hvpdiff
box values 534 108 566 300
paint metal1
box values 125 108 566 140
paint metal1
box values 125 108 157 1391
paint metal1
box values 125 1359 566 1391
paint metal1
box values 534 1111 566 1391
paint metal1
box values 432 268 464 447
paint metal1
box values 432 415 898 447
paint metal1
box values 866 268 898 447
paint metal1
box values 1540 268 1572 447
paint metal1
box values 1540 415 1867 447
paint metal1
box values 1835 268 1867 447
paint metal1
box values 432 860 464 1143
paint metal1
box values 432 860 898 892
paint metal1
box values 866 860 898 1143
paint metal1
box values 1540 860 1572 1016
paint metal1
box values 1540 860 1867 892
paint metal1
box values 1835 860 1867 1016
paint metal1
box values 1032 268 1064 1143
paint metal1
box values 349 485 1064 517
paint metal1
box values 349 415 381 517
paint metal1
box values 320 397 410 457
paint poly
box values 349 411 381 443
paint pc
box values 349 401 381 453
paint metal1
box values 349 790 1064 822
paint metal1
box values 349 790 381 892
paint metal1
box values 320 854 410 914
paint poly
box values 349 868 381 900
paint pc
box values 349 858 381 910
paint metal1
box values 2001 268 2033 1016
paint metal1
box values 1457 485 2033 517
paint metal1
box values 1457 415 1489 517
paint metal1
box values 1428 397 1518 457
paint poly
box values 1457 411 1489 443
paint pc
box values 1457 401 1489 453
paint metal1
box values 1457 790 2033 822
paint metal1
box values 1457 790 1489 892
paint metal1
box values 1428 854 1518 914
paint poly
box values 1457 868 1489 900
paint pc
box values 1457 858 1489 910
paint metal1
box values 198 268 230 826
paint metal1
box values 198 794 230 826
paint hvnsc
box values 198 784 230 836
paint metal1
box values 266 485 298 1143
paint metal1
box values 266 485 298 517
paint hvpsc
box values 266 475 298 527
paint metal1
box values 1306 268 1338 826
paint metal1
box values 1306 794 1338 826
paint hvnsc
box values 1306 784 1338 836
paint metal1
box values 1374 485 1406 1016
paint metal1
box values 1374 485 1406 517
paint hvpsc
box values 1374 475 1406 527
paint metal1
box values 700 -16 732 300
paint metal1
box values 1669 -16 1701 300
paint metal1
box values 2767 -16 2799 300
paint metal1
box values 700 1111 732 1528
paint metal1
box values 1669 1239 1701 1528
paint metal1
box values 2767 1111 2799 1528
paint metal1
box values 2499 268 2531 517
paint metal1
box values 2499 485 2531 517
paint hvpsc
box values 2499 475 2531 527
paint metal1
box values 2499 794 2531 1143
paint metal1
box values 2499 794 2531 826
paint hvnsc
box values 2499 784 2531 836
paint metal1
box values 588 111 678 185
paint poly
box values 754 111 844 185
paint poly
box values 920 111 1010 185
paint poly
box values 588 111 1010 171
paint poly
box values 920 111 1010 171
paint poly
box values 949 125 981 157
paint pc
box values 949 115 981 167
paint metal1
box values 588 1326 678 1401
paint poly
box values 754 1326 844 1401
paint poly
box values 920 1326 1010 1401
paint poly
box values 588 1341 1010 1401
paint poly
box values 920 1341 1010 1401
paint poly
box values 949 1355 981 1387
paint pc
box values 949 1345 981 1397
paint metal1
box values 1723 111 1813 185
paint poly
box values 1889 111 1979 185
paint poly
box values 1723 111 1979 171
paint poly
box values 1587 111 1768 171
paint poly
box values 1601 125 1633 157
paint pc
box values 1601 115 1633 167
paint metal1
box values 1723 1326 1813 1401
paint poly
box values 1889 1326 1979 1401
paint poly
box values 1723 1341 1979 1401
paint poly
box values 1587 1341 1768 1401
paint poly
box values 1601 1355 1633 1387
paint pc
box values 1601 1345 1633 1397
paint metal1
box values 949 108 1138 140
paint metal1
box values 949 1359 1138 1391
paint metal1
box values 1202 108 1633 140
paint metal1
box values 1202 1359 1633 1391
paint metal1
box values 1032 964 1234 996
paint metal1
box values 2167 268 2199 1143
paint metal1
box values 1106 1112 2199 1144
paint metal1
box values 1092 872 1152 1088
paint poly
box values 1106 886 1138 918
paint pc
box values 1106 876 1138 928
paint metal1
box values 1106 1042 1138 1074
paint pc
box values 1106 1032 1138 1084
paint metal1
box values 1106 108 1138 918
paint metal1
box values 1106 1042 1138 1391
paint metal1
box values 1188 1020 1248 1236
paint poly
box values 1202 1034 1234 1066
paint pc
box values 1202 1024 1234 1076
paint metal1
box values 1202 1190 1234 1222
paint pc
box values 1202 1180 1234 1232
paint metal1
box values 1202 108 1234 1066
paint metal1
box values 1202 1190 1234 1391
paint metal1
box values 2601 108 2633 1391
paint metal1
box values 2055 111 2145 185
paint poly
box values 2084 125 2116 157
paint pc
box values 2084 115 2116 167
paint metal1
box values 2084 108 2633 140
paint metal1
box values 2221 1326 2311 1401
paint poly
box values 2250 1355 2282 1387
paint pc
box values 2250 1345 2282 1397
paint metal1
box values 2250 1359 2633 1391
paint metal1
box values 2333 268 2365 1143
paint metal1
box values 2387 397 2477 457
paint poly
box values 2416 411 2448 443
paint pc
box values 2416 401 2448 453
paint metal1
box values 2387 854 2477 914
paint poly
box values 2416 868 2448 900
paint pc
box values 2416 858 2448 910
paint metal1
box values 2416 411 2448 900
paint metal1
box values 2655 397 2745 457
paint poly
box values 2684 411 2716 443
paint pc
box values 2684 401 2716 453
paint metal1
box values 2655 854 2745 914
paint poly
box values 2684 868 2716 900
paint pc
box values 2684 858 2716 910
paint metal1
box values 2684 411 2716 900
paint metal1
box values 2221 397 2311 457
paint poly
box values 2250 411 2282 443
paint pc
box values 2250 401 2282 453
paint metal1
box values 2250 411 2282 616
paint metal1
box values 2055 854 2145 914
paint poly
box values 2084 868 2116 900
paint pc
box values 2084 858 2116 910
paint metal1
box values 2084 584 2116 900
paint metal1
box values 2070 570 2730 630
paint poly
box values 2084 584 2116 616
paint pc
box values 2084 574 2116 626
paint metal1
box values 2250 584 2282 616
paint pc
box values 2250 574 2282 626
paint metal1
box values 2684 584 2716 616
paint pc
box values 2684 574 2716 626
paint metal1
box values 2416 643 2565 701
paint metal1
box values 2684 643 2853 701
paint metal1
box values 27 979 165 1121
paint metal1
box values 82 37 2915 97
paint hvpsd
box values 82 471 2915 531
paint hvpsd
box values 82 37 142 531
paint hvpsd
box values 2855 37 2915 531
paint hvpsd
box values 622 51 893 83
paint hvpsc
box values 622 0 893 93
paint metal1
box values 1689 51 2028 83
paint hvpsc
box values 1689 0 2028 93
paint metal1
box values 2689 51 2901 83
paint hvpsc
box values 2689 0 2901 93
paint metal1
box values 82 780 2915 840
paint hvnsd
box values 82 1415 2915 1475
paint hvnsd
box values 82 780 142 1475
paint hvnsd
box values 2855 780 2915 1475
paint hvnsd
box values 622 1429 893 1461
paint hvnsc
box values 622 1419 893 1512
paint metal1
box values 1689 1429 2194 1461
paint hvnsc
box values 1689 1419 2194 1512
paint metal1
box values 2689 1429 2901 1461
paint hvnsc
box values 2689 1419 2901 1512
paint metal1
box values 0 656 2976 1599
paint nwell
box values 0 1468 2976 1556
paint metal1
box values 0 -44 2976 44
paint metal1

# label ports
box values 2416 643 2565 701
label D c metal1
port make 1
port class input
port use signal
box values 2684 643 2853 701
label WE c metal1
port make 2
port class input
port use signal
box values 27 979 165 1121
label Q c metal1
port make 3
port class output
port use signal
box values 0 1468 2976 1556
label VDD c metal1
port make 4
port class inout
port use power
port shape abutment
box values 0 -44 2976 44
label VSS c metal1
port make 5
port class inout
port use ground
port shape abutment

# label inner nets
box values 655 421 675 441
label XA c metal1
box values 1693 421 1713 441
label XB c metal1
box values 655 866 675 886
label YA c metal1
box values 1693 866 1713 886
label YB c metal1
box values 1038 662 1058 682
label A c metal1
box values 2007 662 2027 682
label FB c metal1
box values 2173 662 2193 682
label B c metal1
box values 2607 662 2627 682
label WE_N c metal1
box values 2339 662 2359 682
label D_N c metal1

# set abstract
property FIXED_BBOX "0 0 2976 1512"
property LEFclass CORE
property LEFsite HvCoreSite
property LEFsymmetry "X Y"

# write views
cd mag
save vl_welatch_1
cd ..
gds write gds/vl_welatch_1.gds
lef write lef/vl_welatch_1.lef -toplayer
quit -noprompt
