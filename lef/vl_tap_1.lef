# vl_tap_1: written by Magic lef write from cells/vl_tap_1/vl_tap_1.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO vl_tap_1
  CLASS CORE ;
  FOREIGN vl_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE HvCoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.920 7.780 ;
        RECT 0.690 7.095 1.230 7.340 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.690 0.220 1.230 0.465 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END vl_tap_1
END LIBRARY

