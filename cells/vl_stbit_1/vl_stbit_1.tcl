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
box values 1411 199 1443 369
paint hvndc
box values 1411 189 1443 379
paint metal1
box values 1465 149 1555 419
paint poly
box values 1577 199 1609 369
paint hvndc
box values 1577 189 1609 379
paint metal1
box values 1631 149 1721 419
paint poly
box values 1743 199 1775 369
paint hvndc
box values 1743 189 1775 379
paint metal1
box values 1797 149 1887 419
paint poly
box values 1909 199 1941 369
paint hvndc
box values 1909 189 1941 379
paint metal1
box values 1397 185 1955 383
paint hvndiff
box values 1577 942 1609 1312
paint hvpdc
box values 1577 932 1609 1322
paint metal1
box values 1631 892 1721 1362
paint poly
box values 1743 942 1775 1312
paint hvpdc
box values 1743 932 1775 1322
paint metal1
box values 1797 892 1887 1362
paint poly
box values 1909 942 1941 1312
paint hvpdc
box values 1909 932 1941 1322
paint metal1
box values 1563 928 1955 1326
paint hvpdiff
box values 2011 199 2043 369
paint hvndc
box values 2011 189 2043 379
paint metal1
box values 2065 149 2155 419
paint poly
box values 2245 199 2277 369
paint hvndc
box values 2245 189 2277 379
paint metal1
box values 1997 185 2291 383
paint hvndiff
box values 2011 942 2043 1312
paint hvpdc
box values 2011 932 2043 1322
paint metal1
box values 2065 892 2155 1362
paint poly
box values 2177 942 2209 1312
paint hvpdc
box values 2177 932 2209 1322
paint metal1
box values 1997 928 2223 1326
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
box values 1743 268 1775 447
paint metal1
box values 1743 415 2043 447
paint metal1
box values 2011 268 2043 447
paint metal1
box values 405 860 437 1143
paint metal1
box values 405 860 871 892
paint metal1
box values 839 860 871 1143
paint metal1
box values 1743 860 1775 1143
paint metal1
box values 1743 860 2043 892
paint metal1
box values 2011 860 2043 1143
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
box values 1577 268 1609 1143
paint metal1
box values 1577 485 2126 517
paint metal1
box values 2094 415 2126 517
paint metal1
box values 2065 397 2155 457
paint poly
box values 2094 411 2126 443
paint pc
box values 2094 401 2126 453
paint metal1
box values 1577 790 2126 822
paint metal1
box values 2094 790 2126 892
paint metal1
box values 2065 854 2155 914
paint poly
box values 2094 868 2126 900
paint pc
box values 2094 858 2126 910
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
box values 2245 268 2277 826
paint metal1
box values 2245 794 2277 826
paint hvnsc
box values 2245 784 2277 836
paint metal1
box values 2177 485 2209 1143
paint metal1
box values 2177 485 2209 517
paint hvpsc
box values 2177 475 2209 527
paint metal1
box values 673 -16 705 300
paint metal1
box values 673 1111 705 1528
paint metal1
box values 1909 -16 1941 300
paint metal1
box values 1909 1111 1941 1528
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
box values 1631 111 1721 185
paint poly
box values 1797 111 1887 185
paint poly
box values 1631 111 1887 171
paint poly
box values 1631 111 1721 171
paint poly
box values 1660 125 1692 157
paint pc
box values 1660 115 1692 167
paint metal1
box values 1631 1326 1721 1401
paint poly
box values 1797 1326 1887 1401
paint poly
box values 1631 1341 1887 1401
paint poly
box values 1631 1341 1721 1401
paint poly
box values 1660 1355 1692 1387
paint pc
box values 1660 1345 1692 1397
paint metal1
box values 922 108 1289 140
paint metal1
box values 922 1359 1289 1391
paint metal1
box values 1325 108 1692 140
paint metal1
box values 1325 1359 1692 1391
paint metal1
box values 1005 964 1357 996
paint metal1
box values 1257 1216 1609 1248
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
box values 1465 383 1555 457
paint poly
box values 1059 397 1555 457
paint poly
box values 1059 397 1149 457
paint poly
box values 1088 411 1120 443
paint pc
box values 1088 401 1120 453
paint metal1
box values 1075 399 1133 777
paint metal1
box values 1171 223 1221 365
paint metal1
box values 1411 223 1509 365
paint metal1
box values 27 559 130 701
paint metal1
box values 55 37 2393 97
paint hvpsd
box values 55 471 2393 531
paint hvpsd
box values 55 37 115 531
paint hvpsd
box values 2333 37 2393 531
paint hvpsd
box values 595 51 866 83
paint hvpsc
box values 595 0 866 93
paint metal1
box values 1748 51 2379 83
paint hvpsc
box values 1748 0 2379 93
paint metal1
box values 55 780 2393 840
paint hvnsd
box values 55 1415 2393 1475
paint hvnsd
box values 55 780 115 1475
paint hvnsd
box values 2333 780 2393 1475
paint hvnsd
box values 595 1429 866 1461
paint hvnsc
box values 595 1419 866 1512
paint metal1
box values 1748 1429 2379 1461
paint hvnsc
box values 1748 1419 2379 1512
paint metal1
box values 0 656 2496 1599
paint nwell
box values 0 1468 2496 1556
paint metal1
box values 0 -44 2496 44
paint metal1

# label ports
box values 1075 399 1133 777
label WL c metal1
port make 1
port class input
port use signal
box values 1171 223 1221 365
label BL c metal1
port make 2
port class input
port use signal
box values 1411 223 1509 365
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
box values 1883 421 1903 441
label XB c metal1
box values 628 866 648 886
label YA c metal1
box values 1883 866 1903 886
label YB c metal1
box values 1011 662 1031 682
label A c metal1
box values 1583 662 1603 682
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
