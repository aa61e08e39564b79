# vl_stbit_1 layout: written by vigillatch.layout.tcl from vigillatch/cells
drc off
units internal
snap internal
load vl_stbit_1 -silent

# paint shapes
box values 171 199 203 369
paint hvndc
box values 171 189 203 379
paint metal1
box values 293 149 383 419
paint poly
box values 405 199 437 369
paint hvndc
box values 405 189 437 379
paint metal1
box values 157 185 451 383
paint hvndiff
box values 239 942 271 1312
paint hvpdc
box values 239 932 271 1322
paint metal1
box values 293 892 383 1362
paint poly
box values 405 942 437 1312
paint hvpdc
box values 405 932 437 1322
paint metal1
box values 225 928 451 1326
paint hvpdiff
box values 507 199 539 369
paint hvndc
box values 507 189 539 379
paint metal1
box values 561 149 651 419
paint poly
box values 673 199 705 369
paint hvndc
box values 673 189 705 379
paint metal1
box values 727 149 817 419
paint poly
box values 839 199 871 369
paint hvndc
box values 839 189 871 379
paint metal1
box values 893 149 983 419
paint poly
box values 1005 199 1037 369
paint hvndc
box values 1005 189 1037 379
paint metal1
box values 1059 149 1149 419
paint poly
box values 1171 199 1203 369
paint hvndc
box values 1171 189 1203 379
paint metal1
box values 493 185 1217 383
paint hvndiff
box values 507 942 539 1312
paint hvpdc
box values 507 932 539 1322
paint metal1
box values 561 892 651 1362
paint poly
box values 673 942 705 1312
paint hvpdc
box values 673 932 705 1322
paint metal1
box values 727 892 817 1362
paint poly
box values 839 942 871 1312
paint hvpdc
box values 839 932 871 1322
paint metal1
box values 893 892 983 1362
paint poly
box values 1005 942 1037 1312
paint hvpdc
box values 1005 932 1037 1322
paint metal1
box values 493 928 1051 1326
paint hvpdiff
box values 1395 199 1427 369
paint hvndc
box values 1395 189 1427 379
paint metal1
box values 1449 149 1539 419
paint poly
box values 1561 199 1593 369
paint hvndc
box values 1561 189 1593 379
paint metal1
box values 1615 149 1705 419
paint poly
box values 1727 199 1759 369
paint hvndc
box values 1727 189 1759 379
paint metal1
box values 1781 149 1871 419
paint poly
box values 1893 199 1925 369
paint hvndc
box values 1893 189 1925 379
paint metal1
box values 1381 185 1939 383
paint hvndiff
box values 1561 942 1593 1312
paint hvpdc
box values 1561 932 1593 1322
paint metal1
box values 1615 892 1705 1362
paint poly
box values 1727 942 1759 1312
paint hvpdc
box values 1727 932 1759 1322
paint metal1
box values 1781 892 1871 1362
paint poly
box values 1893 942 1925 1312
paint hvpdc
box values 1893 932 1925 1322
paint metal1
box values 1547 928 1939 1326
paint hvpdiff
box values 1995 199 2027 369
paint hvndc
box values 1995 189 2027 379
paint metal1
box values 2049 149 2139 419
paint poly
box values 2229 199 2261 369
paint hvndc
box values 2229 189 2261 379
paint metal1
box values 1981 185 2275 383
paint hvndiff
box values 1995 942 2027 1312
paint hvpdc
box values 1995 932 2027 1322
paint metal1
box values 2049 892 2139 1362
paint poly
box values 2161 942 2193 1312
paint hvpdc
box values 2161 932 2193 1322
paint metal1
box values 1981 928 2207 1326
paint hvpdiff
box values 507 108 539 300
paint metal1
box values 103 108 539 140
paint metal1
box values 103 108 135 1391
paint metal1
box values 103 1359 539 1391
paint metal1
box values 507 1111 539 1391
paint metal1
box values 405 268 437 447
paint metal1
box values 405 415 871 447
paint metal1
box values 839 268 871 447
paint metal1
box values 1727 268 1759 447
paint metal1
box values 1727 415 2027 447
paint metal1
box values 1995 268 2027 447
paint metal1
box values 405 860 437 1143
paint metal1
box values 405 860 871 892
paint metal1
box values 839 860 871 1143
paint metal1
box values 1727 860 1759 1143
paint metal1
box values 1727 860 2027 892
paint metal1
box values 1995 860 2027 1143
paint metal1
box values 1005 268 1037 1143
paint metal1
box values 322 485 1037 517
paint metal1
box values 322 415 354 517
paint metal1
box values 293 397 383 457
paint poly
box values 322 411 354 443
paint pc
box values 322 401 354 453
paint metal1
box values 322 790 1037 822
paint metal1
box values 322 790 354 892
paint metal1
box values 293 854 383 914
paint poly
box values 322 868 354 900
paint pc
box values 322 858 354 910
paint metal1
box values 1561 268 1593 1143
paint metal1
box values 1561 485 2110 517
paint metal1
box values 2078 415 2110 517
paint metal1
box values 2049 397 2139 457
paint poly
box values 2078 411 2110 443
paint pc
box values 2078 401 2110 453
paint metal1
box values 1561 790 2110 822
paint metal1
box values 2078 790 2110 892
paint metal1
box values 2049 854 2139 914
paint poly
box values 2078 868 2110 900
paint pc
box values 2078 858 2110 910
paint metal1
box values 171 268 203 826
paint metal1
box values 171 794 203 826
paint hvnsc
box values 171 784 203 836
paint metal1
box values 239 485 271 1143
paint metal1
box values 239 485 271 517
paint hvpsc
box values 239 475 271 527
paint metal1
box values 2229 268 2261 826
paint metal1
box values 2229 794 2261 826
paint hvnsc
box values 2229 784 2261 836
paint metal1
box values 2161 485 2193 1143
paint metal1
box values 2161 485 2193 517
paint hvpsc
box values 2161 475 2193 527
paint metal1
box values 673 -16 705 300
paint metal1
box values 673 1111 705 1528
paint metal1
box values 1893 -16 1925 300
paint metal1
box values 1893 1111 1925 1528
paint metal1
box values 561 111 651 185
paint poly
box values 727 111 817 185
paint poly
box values 893 111 983 185
paint poly
box values 561 111 983 171
paint poly
box values 893 111 983 171
paint poly
box values 922 125 954 157
paint pc
box values 922 115 954 167
paint metal1
box values 561 1326 651 1401
paint poly
box values 727 1326 817 1401
paint poly
box values 893 1326 983 1401
paint poly
box values 561 1341 983 1401
paint poly
box values 893 1341 983 1401
paint poly
box values 922 1355 954 1387
paint pc
box values 922 1345 954 1397
paint metal1
box values 1615 111 1705 185
paint poly
box values 1781 111 1871 185
paint poly
box values 1615 111 1871 171
paint poly
box values 1615 111 1705 171
paint poly
box values 1644 125 1676 157
paint pc
box values 1644 115 1676 167
paint metal1
box values 1615 1326 1705 1401
paint poly
box values 1781 1326 1871 1401
paint poly
box values 1615 1341 1871 1401
paint poly
box values 1615 1341 1705 1401
paint poly
box values 1644 1355 1676 1387
paint pc
box values 1644 1345 1676 1397
paint metal1
box values 922 108 1281 140
paint metal1
box values 922 1359 1281 1391
paint metal1
box values 1317 108 1676 140
paint metal1
box values 1317 1359 1676 1391
paint metal1
box values 1005 964 1349 996
paint metal1
box values 1249 1216 1593 1248
paint metal1
box values 1235 872 1295 1088
paint poly
box values 1249 886 1281 918
paint pc
box values 1249 876 1281 928
paint metal1
box values 1249 1042 1281 1074
paint pc
box values 1249 1032 1281 1084
paint metal1
box values 1249 108 1281 918
paint metal1
box values 1249 1042 1281 1391
paint metal1
box values 1303 1124 1363 1340
paint poly
box values 1317 1138 1349 1170
paint pc
box values 1317 1128 1349 1180
paint metal1
box values 1317 1294 1349 1326
paint pc
box values 1317 1284 1349 1336
paint metal1
box values 1317 108 1349 1170
paint metal1
box values 1317 1294 1349 1391
paint metal1
box values 1059 383 1149 457
paint poly
box values 1449 383 1539 457
paint poly
box values 1059 397 1539 457
paint poly
box values 1059 397 1149 457
paint poly
box values 1088 411 1120 443
paint pc
box values 1088 401 1120 453
paint metal1
box values 1075 399 1133 467
paint metal1
box values 1083 223 1203 281
paint metal1
box values 1395 223 1509 281
paint metal1
box values 27 643 135 701
paint metal1
box values 55 37 2377 97
paint hvpsd
box values 55 471 2377 531
paint hvpsd
box values 55 37 115 531
paint hvpsd
box values 2317 37 2377 531
paint hvpsd
box values 595 51 866 83
paint hvpsc
box values 595 0 866 93
paint metal1
box values 1732 51 2363 83
paint hvpsc
box values 1732 0 2363 93
paint metal1
box values 55 780 2377 840
paint hvnsd
box values 55 1415 2377 1475
paint hvnsd
box values 55 780 115 1475
paint hvnsd
box values 2317 780 2377 1475
paint hvnsd
box values 595 1429 866 1461
paint hvnsc
box values 595 1419 866 1512
paint metal1
box values 1732 1429 2363 1461
paint hvnsc
box values 1732 1419 2363 1512
paint metal1
box values 0 656 2496 1599
paint nwell
box values 0 1468 2496 1556
paint metal1
box values 0 -44 2496 44
paint metal1

# label ports
box values 1075 399 1133 467
label WL c metal1
port make 1
port class input
port use signal
box values 1083 223 1203 281
label BL c metal1
port make 2
port class input
port use signal
box values 1395 223 1509 281
label BL_N c metal1
port make 3
port class input
port use signal
box values 27 643 135 701
label Q c metal1
port make 4
port class output
port use signal
box values 0 1468 2496 1556
label VDD c metal1
port make 5
port class inout
port use power
port shape abutment
box values 0 -44 2496 44
label VSS c metal1
port make 6
port class inout
port use ground
port shape abutment

# label inner nets
box values 628 421 648 441
label XA c metal1
box values 1867 421 1887 441
label XB c metal1
box values 628 866 648 886
label YA c metal1
box values 1867 866 1887 886
label YB c metal1
box values 1011 662 1031 682
label A c metal1
box values 1567 662 1587 682
label B c metal1

# set abstract
property FIXED_BBOX "0 0 2496 1512"
property LEFclass CORE
property LEFsite HvCoreSite
property LEFsymmetry "X Y"

# write views
cd mag
save vl_stbit_1
cd ..
gds write gds/vl_stbit_1.gds
lef write lef/vl_stbit_1.lef -toplayer
quit -noprompt
