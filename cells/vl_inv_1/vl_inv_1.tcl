# vl_inv_1 layout: written by vigillatch.layout.tcl from vigillatch/cells
drc off
units internal
snap internal
load vl_inv_1 -silent

# paint shapes
box values 31 120 257 320
paint hvndiff
box values 99 84 189 356
paint poly
box values 45 134 77 306
paint hvndc
box values 211 134 243 306
paint hvndc
box values 31 900 257 1300
paint hvpdiff
box values 99 864 189 1336
paint poly
box values 45 914 77 1286
paint hvpdc
box values 211 914 243 1286
paint hvpdc
box values 99 356 189 864
paint poly
box values 0 656 288 1599
paint nwell
box values 0 1468 288 1556
paint metal1
box values 0 -44 288 44
paint metal1
box values 45 0 77 316
paint metal1
box values 45 904 77 1512
paint metal1
box values 114 474 174 534
paint poly
box values 128 488 160 520
paint pc
box values 20 462 165 546
paint metal1
box values 211 124 261 1296
paint metal1
box values 123 643 261 701
paint metal1

# label ports
box values 20 462 165 546
label A c metal1
port make 1
port class input
port use signal
box values 211 124 261 1296
label Y c metal1
port make 2
port class output
port use signal
box values 0 1468 288 1556
label VDD c metal1
port make 3
port class inout
port use power
port shape abutment
box values 0 -44 288 44
label VSS c metal1
port make 4
port class inout
port use ground
port shape abutment

# set abstract
property FIXED_BBOX "0 0 288 1512"
property LEFclass CORE
property LEFsite HvCoreSite
property LEFsymmetry "X Y"

# write views
cd mag
save vl_inv_1
cd ..
gds write gds/vl_inv_1.gds
lef write lef/vl_inv_1.lef -toplayer
quit -noprompt
