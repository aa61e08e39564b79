# vl_welatch_1 layout: written by vigillatch.layout.tcl from vigillatch/cells
drc off
units internal
snap internal
load vl_welatch_1 -silent

# paint shapes
box values 153 199 185 369
paint hvndc
box values 153 189 185 379
paint metal1
box values 275 149 365 419
paint poly
box values 387 199 419 369
paint hvndc
box values 387 189 419 379
paint metal1
box values 139 185 433 383
paint hvndiff
box values 221 942 253 1312
paint hvpdc
box values 221 932 253 1322
paint metal1
box values 275 892 365 1362
paint poly
box values 387 942 419 1312
paint hvpdc
box values 387 932 419 1322
paint metal1
box values 207 928 433 1326
paint hvpdiff
box values 489 199 521 369
paint hvndc
box values 489 189 521 379
paint metal1
box values 543 149 633 419
paint poly
box values 655 199 687 369
paint hvndc
box values 655 189 687 379
paint metal1
box values 709 149 799 419
paint poly
box values 821 199 853 369
paint hvndc
box values 821 189 853 379
paint metal1
box values 875 149 965 419
paint poly
box values 987 199 1019 369
paint hvndc
box values 987 189 1019 379
paint metal1
box values 475 185 1033 383
paint hvndiff
box values 489 942 521 1312
paint hvpdc
box values 489 932 521 1322
paint metal1
box values 543 892 633 1362
paint poly
box values 655 942 687 1312
paint hvpdc
box values 655 932 687 1322
paint metal1
box values 709 892 799 1362
paint poly
box values 821 942 853 1312
paint hvpdc
box values 821 932 853 1322
paint metal1
box values 875 892 965 1362
paint poly
box values 987 942 1019 1312
paint hvpdc
box values 987 932 1019 1322
paint metal1
box values 475 928 1033 1326
paint hvpdiff
box values 1261 199 1293 369
paint hvndc
box values 1261 189 1293 379
paint metal1
box values 1383 149 1473 419
paint poly
box values 1495 213 1527 369
paint hvndc
box values 1495 203 1527 379
paint metal1
box values 1247 185 1541 383
paint hvndiff
box values 1329 942 1361 1066
paint hvpdc
box values 1329 932 1361 1076
paint metal1
box values 1383 892 1473 1362
paint poly
box values 1495 942 1527 1066
paint hvpdc
box values 1495 932 1527 1076
paint metal1
box values 1315 928 1541 1326
paint hvpdiff
box values 1597 199 1629 369
paint hvndc
box values 1597 189 1629 379
paint metal1
box values 1651 149 1741 419
paint poly
box values 1763 199 1795 369
paint hvndc
box values 1763 189 1795 379
paint metal1
box values 1817 149 1907 419
paint poly
box values 1929 199 1961 369
paint hvndc
box values 1929 189 1961 379
paint metal1
box values 1983 149 2073 419
paint poly
box values 2095 199 2127 369
paint hvndc
box values 2095 189 2127 379
paint metal1
box values 2149 149 2239 419
paint poly
box values 2261 199 2293 369
paint hvndc
box values 2261 189 2293 379
paint metal1
box values 2315 149 2405 419
paint poly
box values 2427 199 2459 369
paint hvndc
box values 2427 189 2459 379
paint metal1
box values 1583 185 2473 383
paint hvndiff
box values 1597 1190 1629 1312
paint hvpdc
box values 1597 1180 1629 1322
paint metal1
box values 1651 892 1741 1362
paint poly
box values 1763 942 1795 1066
paint hvpdc
box values 1763 932 1795 1076
paint metal1
box values 1817 892 1907 1362
paint poly
box values 1929 942 1961 1066
paint hvpdc
box values 1929 932 1961 1076
paint metal1
box values 1983 892 2073 1362
paint poly
box values 2095 942 2127 1312
paint hvpdc
box values 2095 932 2127 1322
paint metal1
box values 2149 892 2239 1362
paint poly
box values 2261 942 2293 1312
paint hvpdc
box values 2261 932 2293 1322
paint metal1
box values 2315 892 2405 1362
paint poly
box values 2427 942 2459 1312
paint hvpdc
box values 2427 932 2459 1322
paint metal1
box values 1583 928 2473 1326
paint hvpdiff
box values 2529 199 2561 369
paint hvndc
box values 2529 189 2561 379
paint metal1
box values 2583 149 2673 419
paint poly
box values 2695 199 2727 369
paint hvndc
box values 2695 189 2727 379
paint metal1
box values 2515 185 2741 383
paint hvndiff
box values 2529 942 2561 1312
paint hvpdc
box values 2529 932 2561 1322
paint metal1
box values 2583 892 2673 1362
paint poly
box values 2695 942 2727 1312
paint hvpdc
box values 2695 932 2727 1322
paint metal1
box values 2515 928 2741 1326
paint hvpdiff
box values 489 108 521 300
paint metal1
box values 80 108 521 140
paint metal1
box values 80 108 112 1391
paint metal1
box values 80 1359 521 1391
paint metal1
box values 489 1111 521 1391
paint metal1
box values 387 268 419 447
paint metal1
box values 387 415 853 447
paint metal1
box values 821 268 853 447
paint metal1
box values 1495 275 1527 447
paint metal1
box values 1495 415 1795 447
paint metal1
box values 1763 268 1795 447
paint metal1
box values 387 860 419 1143
paint metal1
box values 387 860 853 892
paint metal1
box values 821 860 853 1143
paint metal1
box values 1495 860 1527 1020
paint metal1
box values 1495 860 1795 892
paint metal1
box values 1763 860 1795 1020
paint metal1
box values 987 268 1019 1143
paint metal1
box values 304 485 1019 517
paint metal1
box values 304 415 336 517
paint metal1
box values 275 397 365 457
paint poly
box values 304 411 336 443
paint pc
box values 304 401 336 453
paint metal1
box values 304 790 1019 822
paint metal1
box values 304 790 336 892
paint metal1
box values 275 854 365 914
paint poly
box values 304 868 336 900
paint pc
box values 304 858 336 910
paint metal1
box values 1929 268 1961 1020
paint metal1
box values 1412 485 1961 517
paint metal1
box values 1412 415 1444 517
paint metal1
box values 1383 397 1473 457
paint poly
box values 1412 411 1444 443
paint pc
box values 1412 401 1444 453
paint metal1
box values 1412 790 1961 822
paint metal1
box values 1412 790 1444 892
paint metal1
box values 1383 854 1473 914
paint poly
box values 1412 868 1444 900
paint pc
box values 1412 858 1444 910
paint metal1
box values 153 268 185 826
paint metal1
box values 153 794 185 826
paint hvnsc
box values 153 784 185 836
paint metal1
box values 221 485 253 1143
paint metal1
box values 221 485 253 517
paint hvpsc
box values 221 475 253 527
paint metal1
box values 1261 268 1293 826
paint metal1
box values 1261 794 1293 826
paint hvnsc
box values 1261 784 1293 836
paint metal1
box values 1329 485 1361 1020
paint metal1
box values 1329 485 1361 517
paint hvpsc
box values 1329 475 1361 527
paint metal1
box values 655 -16 687 300
paint metal1
box values 1597 -16 1629 300
paint metal1
box values 2695 -16 2727 300
paint metal1
box values 655 1111 687 1528
paint metal1
box values 1597 1235 1629 1528
paint metal1
box values 2695 1111 2727 1528
paint metal1
box values 2427 268 2459 517
paint metal1
box values 2427 485 2459 517
paint hvpsc
box values 2427 475 2459 527
paint metal1
box values 2427 794 2459 1143
paint metal1
box values 2427 794 2459 826
paint hvnsc
box values 2427 784 2459 836
paint metal1
box values 543 111 633 185
paint poly
box values 709 111 799 185
paint poly
box values 875 111 965 185
paint poly
box values 543 111 965 171
paint poly
box values 875 111 965 171
paint poly
box values 904 125 936 157
paint pc
box values 904 115 936 167
paint metal1
box values 543 1326 633 1401
paint poly
box values 709 1326 799 1401
paint poly
box values 875 1326 965 1401
paint poly
box values 543 1341 965 1401
paint poly
box values 875 1341 965 1401
paint poly
box values 904 1355 936 1387
paint pc
box values 904 1345 936 1397
paint metal1
box values 1651 111 1741 185
paint poly
box values 1817 111 1907 185
paint poly
box values 1651 111 1907 171
paint poly
box values 1515 111 1696 171
paint poly
box values 1529 125 1561 157
paint pc
box values 1529 115 1561 167
paint metal1
box values 1651 1326 1741 1401
paint poly
box values 1817 1326 1907 1401
paint poly
box values 1651 1341 1907 1401
paint poly
box values 1515 1341 1696 1401
paint poly
box values 1529 1355 1561 1387
paint pc
box values 1529 1345 1561 1397
paint metal1
box values 904 108 1093 140
paint metal1
box values 904 1359 1093 1391
paint metal1
box values 1157 108 1561 140
paint metal1
box values 1157 1359 1561 1391
paint metal1
box values 987 964 1189 996
paint metal1
box values 2095 268 2127 1143
paint metal1
box values 1061 1112 2127 1144
paint metal1
box values 1047 872 1107 1088
paint poly
box values 1061 886 1093 918
paint pc
box values 1061 876 1093 928
paint metal1
box values 1061 1042 1093 1074
paint pc
box values 1061 1032 1093 1084
paint metal1
box values 1061 108 1093 918
paint metal1
box values 1061 1042 1093 1391
paint metal1
box values 1143 1020 1203 1236
paint poly
box values 1157 1034 1189 1066
paint pc
box values 1157 1024 1189 1076
paint metal1
box values 1157 1190 1189 1222
paint pc
box values 1157 1180 1189 1232
paint metal1
box values 1157 108 1189 1066
paint metal1
box values 1157 1190 1189 1391
paint metal1
box values 2529 108 2561 1391
paint metal1
box values 1983 111 2073 185
paint poly
box values 2012 125 2044 157
paint pc
box values 2012 115 2044 167
paint metal1
box values 2012 108 2561 140
paint metal1
box values 2149 1326 2239 1401
paint poly
box values 2178 1355 2210 1387
paint pc
box values 2178 1345 2210 1397
paint metal1
box values 2178 1359 2561 1391
paint metal1
box values 2261 268 2293 1143
paint metal1
box values 2315 397 2405 457
paint poly
box values 2344 411 2376 443
paint pc
box values 2344 401 2376 453
paint metal1
box values 2315 854 2405 914
paint poly
box values 2344 868 2376 900
paint pc
box values 2344 858 2376 910
paint metal1
box values 2344 411 2376 900
paint metal1
box values 2583 397 2673 457
paint poly
box values 2612 411 2644 443
paint pc
box values 2612 401 2644 453
paint metal1
box values 2583 854 2673 914
paint poly
box values 2612 868 2644 900
paint pc
box values 2612 858 2644 910
paint metal1
box values 2612 411 2644 900
paint metal1
box values 2149 397 2239 457
paint poly
box values 2178 411 2210 443
paint pc
box values 2178 401 2210 453
paint metal1
box values 2178 411 2210 616
paint metal1
box values 1983 854 2073 914
paint poly
box values 2012 868 2044 900
paint pc
box values 2012 858 2044 910
paint metal1
box values 2012 584 2044 900
paint metal1
box values 1998 570 2658 630
paint poly
box values 2012 584 2044 616
paint pc
box values 2012 574 2044 626
paint metal1
box values 2178 584 2210 616
paint pc
box values 2178 574 2210 626
paint metal1
box values 2612 584 2644 616
paint pc
box values 2612 574 2644 626
paint metal1
box values 2331 643 2469 701
paint metal1
box values 2612 643 2757 701
paint metal1
box values 27 979 165 1121
paint metal1
box values 37 37 2843 97
paint hvpsd
box values 37 471 2843 531
paint hvpsd
box values 37 37 97 531
paint hvpsd
box values 2783 37 2843 531
paint hvpsd
box values 577 51 848 83
paint hvpsc
box values 577 0 848 93
paint metal1
box values 1617 51 1956 83
paint hvpsc
box values 1617 0 1956 93
paint metal1
box values 2617 51 2829 83
paint hvpsc
box values 2617 0 2829 93
paint metal1
box values 37 780 2843 840
paint hvnsd
box values 37 1415 2843 1475
paint hvnsd
box values 37 780 97 1475
paint hvnsd
box values 2783 780 2843 1475
paint hvnsd
box values 577 1429 848 1461
paint hvnsc
box values 577 1419 848 1512
paint metal1
box values 1617 1429 2122 1461
paint hvnsc
box values 1617 1419 2122 1512
paint metal1
box values 2617 1429 2829 1461
paint hvnsc
box values 2617 1419 2829 1512
paint metal1
box values 0 656 2880 1599
paint nwell
box values 0 1468 2880 1556
paint metal1
box values 0 -44 2880 44
paint metal1

# label ports
box values 2331 643 2469 701
label D c metal1
port make 1
port class input
port use signal
box values 2612 643 2757 701
label WE c metal1
port make 2
port class input
port use signal
box values 27 979 165 1121
label Q c metal1
port make 3
port class output
port use signal
box values 0 1468 2880 1556
label VDD c metal1
port make 4
port class inout
port use power
port shape abutment
box values 0 -44 2880 44
label VSS c metal1
port make 5
port class inout
port use ground
port shape abutment

# label inner nets
box values 610 421 630 441
label XA c metal1
box values 1635 421 1655 441
label XB c metal1
box values 610 866 630 886
label YA c metal1
box values 1635 866 1655 886
label YB c metal1
box values 993 662 1013 682
label A c metal1
box values 1935 662 1955 682
label FB c metal1
box values 2101 662 2121 682
label B c metal1
box values 2535 662 2555 682
label WE_N c metal1
box values 2267 662 2287 682
label D_N c metal1

# set abstract
property FIXED_BBOX "0 0 2880 1512"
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
