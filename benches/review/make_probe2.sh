#!/bin/sh
# write one probe 2 deck per case
mkdir -p probe2
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" probe2/
for strength in 0.5 1; do
  label=k$(echo $strength | tr -d .)
  [ "$label" = k1 ] && label=k10
  for corner in "tt 25 3.3" "sf -40 3.6" "fs 125 3.0"; do
    set -- $corner
    for start in low high near; do
      case $start in
        low) nodes="v(A)=0 v(B)=0 v(ZA)=$3 v(ZB)=$3" ;;
        high) nodes="v(A)=$3 v(B)=$3 v(ZA)=0 v(ZB)=0" ;;
        near) nodes="v(A)=1.65 v(B)=1.66" ;;
      esac
      sed -e "s/CORNER/$1/" -e "s/TEMPERATURE/$2/" -e "s/SUPPLY/$3/" \
          -e "s/STRENGTH/$strength/" -e "s/^.ic START/.ic $nodes/" \
          probe2_template.sp > "probe2/${label}_$1_$start.sp"
    done
  done
done
