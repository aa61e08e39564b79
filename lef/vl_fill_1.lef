# vl_fill_1: written by Magic lef write from cells/vl_fill_1/vl_fill_1.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO vl_fill_1
  CLASS CORE ;
  FOREIGN vl_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 7.560 ;
  SYMMETRY X Y ;
  SITE HvCoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 0.480 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
END vl_fill_1
END LIBRARY

