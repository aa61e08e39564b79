# vl_tap_1 layout: written by vigillatch.layout.tcl from vigillatch/cells
drc off
units internal
snap internal
load vl_tap_1 -silent

# paint shapes
box values 0 656 384 1599
paint nwell
box values 0 1468 384 1556
paint metal1
box values 0 -44 384 44
paint metal1
box values 124 37 260 97
paint hvpsd
box values 138 51 246 83
paint hvpsc
box values 138 0 246 93
paint metal1
box values 124 1415 260 1475
paint hvnsd
box values 138 1429 246 1461
paint hvnsc
box values 138 1419 246 1512
paint metal1

# label ports
box values 0 1468 384 1556
label VDD c metal1
port make 1
port class inout
port use power
port shape abutment
box values 0 -44 384 44
label VSS c metal1
port make 2
port class inout
port use ground
port shape abutment

# set abstract
property FIXED_BBOX "0 0 384 1512"
property LEFclass CORE
property LEFsite HvCoreSite
property LEFsymmetry "X Y"

# write views
cd mag
save vl_tap_1
cd ..
gds write gds/vl_tap_1.gds
lef write lef/vl_tap_1.lef -toplayer
quit -noprompt
