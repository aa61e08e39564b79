# vl_fill_1 layout: written by vigillatch.layout.tcl from vigillatch/cells
drc off
units internal
snap internal
load vl_fill_1 -silent

# paint shapes
box values 0 656 96 1599
paint nwell
box values 0 1468 96 1556
paint metal1
box values 0 -44 96 44
paint metal1

# label ports
box values 0 1468 96 1556
label VDD c metal1
port make 1
port class inout
port use power
port shape abutment
box values 0 -44 96 44
label VSS c metal1
port make 2
port class inout
port use ground
port shape abutment

# set abstract
property FIXED_BBOX "0 0 96 1512"
property LEFclass CORE
property LEFsite HvCoreSite
property LEFsymmetry "X Y"

# write views
cd mag
save vl_fill_1
cd ..
gds write gds/vl_fill_1.gds
lef write lef/vl_fill_1.lef -toplayer
quit -noprompt
