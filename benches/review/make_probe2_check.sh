#!/bin/sh
# write perturbed starts for stuck cases
mkdir -p probe2_check
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" probe2_check/
write() {
  sed -e "s/CORNER/$2/" -e "s/TEMPERATURE/$3/" -e "s/SUPPLY/$4/" \
      -e "s/STRENGTH/1/" -e "s/^.ic START/.ic $5/" \
      -e "s/tran 0.01n 200n 0 0.1n/tran 0.01n 1000n 0 0.1n/" -e "s/at=200n/at=1000n/" \
      probe2_template.sp > "probe2_check/$1.sp"
}
write k10_tt_stuck_plus tt 25 3.3 "v(A)=0.6035 v(B)=0.6535 v(ZA)=3.297 v(ZB)=3.297"
write k10_tt_stuck_minus tt 25 3.3 "v(A)=0.6535 v(B)=0.6035 v(ZA)=3.297 v(ZB)=3.297"
write k10_fs_stuck_plus fs 125 3.0 "v(A)=0.5255 v(B)=0.5755 v(ZA)=2.995 v(ZB)=2.995"
write k10_sf_stuck_plus sf -40 3.6 "v(A)=2.769 v(B)=2.719 v(ZA)=0.0069 v(ZB)=0.0069"
write k10_tt_low_skew tt 25 3.3 "v(A)=0 v(B)=0.1 v(ZA)=3.3 v(ZB)=3.3"
write k10_tt_stuck_long tt 25 3.3 "v(A)=0.6035 v(B)=0.6035 v(ZA)=3.297 v(ZB)=3.297"
