# vl_fill_2 layout: written by vigillatch.layout.tcl from vigillatch/cells
drc off
units internal
snap internal
load vl_fill_2 -silent

# paint shapes
box values 0 656 192 1599
paint nwell
box values 0 1468 192 1556
paint metal1
box values 0 -44 192 44
paint metal1

# label ports
box values 0 1468 192 1556
label VDD c metal1
port make 1
port class inout
port use power
port shape abutment
box values 0 -44 192 44
label VSS c metal1
port make 2
port class inout
port use ground
port shape abutment

# set abstract
property FIXED_BBOX "0 0 192 1512"
property LEFclass CORE
property LEFsite HvCoreSite
property LEFsymmetry "X Y"

# write views
cd mag
save vl_fill_2
cd ..
gds write gds/vl_fill_2.gds
lef write lef/vl_fill_2.lef -toplayer
quit -noprompt
