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
box values 1475 199 1507 369
paint hvndc
box values 1475 189 1507 379
paint metal1
box values 1529 149 1619 419
paint poly
box values 1641 199 1673 369
paint hvndc
box values 1641 189 1673 379
paint metal1
box values 1695 149 1785 419
paint poly
box values 1807 199 1839 369
paint hvndc
box values 1807 189 1839 379
paint metal1
box values 1861 149 1951 419
paint poly
box values 1973 199 2005 369
paint hvndc
box values 1973 189 2005 379
paint metal1
box values 1461 185 2019 383
paint hvndiff
box values 1641 942 1673 1312
paint hvpdc
box values 1641 932 1673 1322
paint metal1
box values 1695 892 1785 1362
paint poly
box values 1807 942 1839 1312
paint hvpdc
box values 1807 932 1839 1322
paint metal1
box values 1861 892 1951 1362
paint poly
box values 1973 942 2005 1312
paint hvpdc
box values 1973 932 2005 1322
paint metal1
box values 1627 928 2019 1326
paint hvpdiff
box values 2075 199 2107 369
paint hvndc
box values 2075 189 2107 379
paint metal1
box values 2129 149 2219 419
paint poly
box values 2309 199 2341 369
paint hvndc
box values 2309 189 2341 379
paint metal1
box values 2061 185 2355 383
paint hvndiff
box values 2075 942 2107 1312
paint hvpdc
box values 2075 932 2107 1322
paint metal1
box values 2129 892 2219 1362
paint poly
box values 2241 942 2273 1312
paint hvpdc
box values 2241 932 2273 1322
paint metal1
box values 2061 928 2287 1326
paint hvpdiff
box values 507 108 539 300
paint metal1
box values 98 108 539 140
paint metal1
box values 98 108 130 1391
paint metal1
box values 98 1359 539 1391
paint metal1
box values 507 1111 539 1391
paint metal1
box values 405 268 437 447
paint metal1
box values 405 415 871 447
paint metal1
box values 839 268 871 447
paint metal1
box values 1807 268 1839 447
paint metal1
box values 1807 415 2107 447
paint metal1
box values 2075 268 2107 447
paint metal1
box values 405 860 437 1143
paint metal1
box values 405 860 871 892
paint metal1
box values 839 860 871 1143
paint metal1
box values 1807 860 1839 1143
paint metal1
box values 1807 860 2107 892
paint metal1
box values 2075 860 2107 1143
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
box values 1641 268 1673 1143
paint metal1
box values 1641 485 2190 517
paint metal1
box values 2158 415 2190 517
paint metal1
box values 2129 397 2219 457
paint poly
box values 2158 411 2190 443
paint pc
box values 2158 401 2190 453
paint metal1
box values 1641 790 2190 822
paint metal1
box values 2158 790 2190 892
paint metal1
box values 2129 854 2219 914
paint poly
box values 2158 868 2190 900
paint pc
box values 2158 858 2190 910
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
box values 2309 268 2341 826
paint metal1
box values 2309 794 2341 826
paint hvnsc
box values 2309 784 2341 836
paint metal1
box values 2241 485 2273 1143
paint metal1
box values 2241 485 2273 517
paint hvpsc
box values 2241 475 2273 527
paint metal1
box values 673 -16 705 300
paint metal1
box values 673 1111 705 1528
paint metal1
box values 1973 -16 2005 300
paint metal1
box values 1973 1111 2005 1528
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
box values 1695 111 1785 185
paint poly
box values 1861 111 1951 185
paint poly
box values 1695 111 1951 171
paint poly
box values 1695 111 1785 171
paint poly
box values 1724 125 1756 157
paint pc
box values 1724 115 1756 167
paint metal1
box values 1695 1326 1785 1401
paint poly
box values 1861 1326 1951 1401
paint poly
box values 1695 1341 1951 1401
paint poly
box values 1695 1341 1785 1401
paint poly
box values 1724 1355 1756 1387
paint pc
box values 1724 1345 1756 1397
paint metal1
box values 922 108 1289 140
paint metal1
box values 922 1359 1289 1391
paint metal1
box values 1325 108 1756 140
paint metal1
box values 1325 1359 1756 1391
paint metal1
box values 1005 964 1357 996
paint metal1
box values 1257 1216 1673 1248
paint metal1
box values 1243 872 1303 1088
paint poly
box values 1257 886 1289 918
paint pc
box values 1257 876 1289 928
paint metal1
box values 1257 1042 1289 1074
paint pc
box values 1257 1032 1289 1084
paint metal1
box values 1257 108 1289 918
paint metal1
box values 1257 1042 1289 1391
paint metal1
box values 1311 1124 1371 1340
paint poly
box values 1325 1138 1357 1170
paint pc
box values 1325 1128 1357 1180
paint metal1
box values 1325 1294 1357 1326
paint pc
box values 1325 1284 1357 1336
paint metal1
box values 1325 108 1357 1170
paint metal1
box values 1325 1294 1357 1391
paint metal1
box values 1059 383 1149 457
paint poly
box values 1529 383 1619 457
paint poly
box values 1059 397 1619 457
paint poly
box values 1059 397 1149 457
paint poly
box values 1088 411 1120 443
paint pc
box values 1088 401 1120 453
paint metal1
box values 1075 399 1133 777
paint metal1
box values 1075 643 1221 777
paint metal1
box values 1083 223 1221 363
paint metal1
box values 1467 223 1605 365
paint metal1
box values 27 559 130 701
paint metal1
box values 507 223 549 281
paint metal1
box values 55 37 2457 97
paint hvpsd
box values 55 471 2457 531
paint hvpsd
box values 55 37 115 531
paint hvpsd
box values 2397 37 2457 531
paint hvpsd
box values 595 51 866 83
paint hvpsc
box values 595 0 866 93
paint metal1
box values 1812 51 2443 83
paint hvpsc
box values 1812 0 2443 93
paint metal1
box values 55 780 2457 840
paint hvnsd
box values 55 1415 2457 1475
paint hvnsd
box values 55 780 115 1475
paint hvnsd
box values 2397 780 2457 1475
paint hvnsd
box values 595 1429 866 1461
paint hvnsc
box values 595 1419 866 1512
paint metal1
box values 1812 1429 2443 1461
paint hvnsc
box values 1812 1419 2443 1512
paint metal1
box values 0 656 2496 1599
paint nwell
box values 0 1468 2496 1556
paint metal1
box values 0 -44 2496 44
paint metal1

# label ports
box values 1075 643 1221 777
label WL c metal1
port make 1
port class input
port use signal
box values 1083 223 1221 363
label BL c metal1
port make 2
port class input
port use signal
box values 1467 223 1605 365
label BL_N c metal1
port make 3
port class input
port use signal
box values 27 559 130 701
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
box values 1947 421 1967 441
label XB c metal1
box values 628 866 648 886
label YA c metal1
box values 1947 866 1967 886
label YB c metal1
box values 1011 662 1031 682
label A c metal1
box values 1647 662 1667 682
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
